CHORAL wake: 1 ms of power-down with a held sample, then wake-up of the buffered output and the bias lines
* A pixel in reset drives COL while SH is on. The sample is held, the column powers down for
* 1 ms, and the output must come back within 1% of the sample it held before. The pixel's J
* switch opens with SEL, as at the end of a frame, and closes six cycles after wake, where the
* frame's precharge begins.

.include $ROOT/benches/reference.inc
.param t_shoff=20u t_seloff=22u t_down=25u t_wake=1025u t_pre=1031u t_end=1065u t_edge=5n

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}

* COLUMN BLOCKS
xbias vdda 0 iref pd ib vbc vcn vrst vtrim vbn ibuf vrst column_bias
xload vdda 0 col vbn pd column_load
xhold vdda 0 col hold sh sample_hold
xbuffer vdda 0 hold out out pd ibuf buffer
cload out 0 1p

* ONE TILE, PIXEL 10 DRIVING COL, IN RESET
* The other three pixels idle with reset and SUB on; the neighbour column's J line is parked at
* VDDA and its COL has a load of its own.
xtile vdda 0 vrst vbc vcn col ib coln vdda
+ x00 vdda 0 0 0 0 0 0 0 vdda 0
+ x vdda 0 0 0 0 0 0 0 selj_n sel
+ x01 vdda 0 0 0 0 0 0 0 vdda 0
+ x11 vdda 0 0 0 0 0 0 0 vdda 0
+ pixel_tile
xload_neighbour vdda 0 coln vbn pd column_load
.include $ROOT/benches/standin.inc
.param idle_ambient=2n
iphoto00 vphoto x00 {idle_ambient}
iphoto01 vphoto x01 {idle_ambient}
iphoto11 vphoto x11 {idle_ambient}
cphoto00 x00 vdda 50f
cphoto01 x01 vdda 50f
cphoto11 x11 vdda 50f

cphoto x vdda 50f
iphoto vphoto x 2n

* CONTROLS
vpd pd_source 0 pwl(0 0 {t_down} 0 {t_down+t_edge} {vdd} {t_wake} {vdd} {t_wake+t_edge} 0)
vselj selj_source 0 pwl(0 0 {t_seloff} 0 {t_seloff+t_edge} {vdd} {t_pre} {vdd} {t_pre+t_edge} 0)
vsh sh_source 0 pwl(0 {vdd} {t_shoff} {vdd} {t_shoff+t_edge} 0)
vsel sel_source 0 pwl(0 {vdd} {t_seloff} {vdd} {t_seloff+t_edge} 0)
rpd pd_source pd 1k
rselj selj_source selj_n 1k
rsh sh_source sh 1k
rsel sel_source sel 1k

.tran 0.1u {t_end}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(hold) v(col) i(vdda) v(xbias.vbp) v(ib) v(vbc) v(vcn) v(vtrim) v(vrst)
run
wrdata wake.dat v(out) v(hold) v(col) i(vdda) v(xbias.vbp) v(ib) v(vbc) v(vcn) v(vtrim) v(vrst)
.endc
.end
