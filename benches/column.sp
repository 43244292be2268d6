CHORAL column: 2 nA beam over 2 nA of memorized ambient, against a dark memorize and a half beam
* Three frames on the full column at the recorded typical trim code:
*   1: 2 nA ambient memorized, 2 nA beam    2: dark memorize, 2 nA beam    3: dark memorize, 1 nA beam

.include $ROOT/spice/column.spice
.include $ROOT/spice/trim_codes.spice
.include $ROOT/benches/phases.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/idle_column.inc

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

* COLUMN
xcolumn vdda 0 iref pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh trim0 trim1 trim2 trim3 out
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 x25
+ x26 x27 x28 x29 x30 x31 x32 x33 x34 x35 x36 x37 x38 x39 x40 x41 x42 x43 x44 x45 x46 x47 x48 x49
+ x50 x51 x52 x53 x54 x55 x56 x57 x58 x59 x60 x61 x62 x63 column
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
save v(out) v(x63) v(xcolumn.xpixel63.int) v(xcolumn.col) v(xcolumn.hold) i(vdda)
run
wrdata column.dat v(out) v(x63) v(xcolumn.xpixel63.int) v(xcolumn.col) v(xcolumn.hold) i(vdda)
.endc
.end
