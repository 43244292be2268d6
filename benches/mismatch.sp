CHORAL mismatch: residual at 2 nA after trim, on the short column (one tile) at the recorded typical code
* Frame 1 memorizes 2 nA and integrates with the beam off; frame 2 integrates a 2 nA beam after
* a dark memorize, which scales the residual.

.include $ROOT/spice/column_short.spice
.include $ROOT/spice/trim_codes.spice
.include $ROOT/benches/phases.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/idle_short.inc

.param ambient=2n beam=2n idle_ambient=2n
.param code={trim_code_tt}

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}

* TRIM CODE
* each bit behind 1 kohm, as the phase inputs are
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*floor(code/8)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* SHORT COLUMN
xcolumn vdda 0 iref pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh trim0 trim1 trim2 trim3 out
+ x0 x1 xn0 xn1 vrst column_short
cload out 0 1p

* SELECTED ROW'S PHOTODIODE
cphoto1 x1 vdda 50f
iambient1 vphoto x1 pwl(0 {ambient} {t_frame} {ambient} {t_frame+t_edge} 0)
ibeam1 vphoto x1 pwl(0 0 {t_frame+t_int} 0 {t_frame+t_int+t_edge} {beam} {t_frame+t_hold} {beam}
+ {t_frame+t_hold+t_edge} 0)

.tran 0.1u {2*t_frame}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xcolumn.xtile0.xpixel_10_int)
run
wrdata mismatch.dat v(out) v(xcolumn.xtile0.xpixel_10_int)
.endc
.end
