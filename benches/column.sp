CHORAL column: 2 nA beam over 2 nA of memorized ambient, against a dark memorize and a half beam
* Three frames on the full column (32 tiles) at the recorded typical trim code, each from power-down:
*   1: 2 nA ambient memorized, 2 nA beam    2: dark memorize, 2 nA beam    3: dark memorize, 1 nA beam

.include $ROOT/spice/column.spice
.include $ROOT/spice/trim_codes.spice
.include $ROOT/benches/phases.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/idle_column.inc
.include $ROOT/benches/column_instance.inc

.param ambient=2n beam=2n idle_ambient=2n
.param code={trim_code_tt}

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}

* TRIM CODE
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}

* REFERENCE INTO THE COLUMN
viref iref_pin iref 0
cload out 0 1p

* SELECTED ROW'S PHOTODIODE
cphoto63 x63 vdda 50f
iambient63 vphoto x63 pwl(0 {ambient} {t_frame} {ambient} {t_frame+t_edge} 0)
ibeam63 vphoto x63 pwl(0 0
+ {t_int} 0 {t_int+t_edge} {beam} {t_hold} {beam} {t_hold+t_edge} 0
+ {t_frame+t_int} 0 {t_frame+t_int+t_edge} {beam} {t_frame+t_hold} {beam} {t_frame+t_hold+t_edge} 0
+ {2*t_frame+t_int} 0 {2*t_frame+t_int+t_edge} {beam/2} {2*t_frame+t_hold} {beam/2}
+ {2*t_frame+t_hold+t_edge} 0)

.tran 0.1u {3*t_frame}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(x63) v(xcolumn.xtile31.xpixel_10_int) v(xcolumn.col) v(xcolumn.hold) i(vdda)
run
wrdata column.dat v(out) v(x63) v(xcolumn.xtile31.xpixel_10_int) v(xcolumn.col) v(xcolumn.hold) i(vdda)
.endc
.end
