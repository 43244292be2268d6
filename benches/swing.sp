CHORAL swing: a full-scale beam after a dark memorize, against both ends of the buffer's tracked input range
* One frame with a 2 nA beam (full scale) shows X and INT together up to the top of the swing.
* A second follower, biased like the column's buffer, climbs a staircase of 10 mV stairs up to 1.6 V, each
* long enough to settle, for the highest input that it tracks within 1 mV of its offset at 0.4 V.
* A DC sweep of the whole deck would need gmin stepping at every point.

.include $ROOT/benches/phases.inc
.include $ROOT/benches/reference.inc
.param beam=2n

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}

* COLUMN BLOCKS
xbias vdda 0 iref pd ib vbc vcn vrst vtrim vbn ibuf vrst column_bias
xdriver vdda 0 vtrim vbn pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh 0 0 0 0
+ rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel sh phase_driver
xload vdda 0 col vbn pd column_load
xhold vdda 0 col hold sh sample_hold
xbuffer vdda 0 hold out out pd ibuf buffer
cload out 0 1p

* ONE TILE, PIXEL 10 SELECTED
* The other three pixels idle with reset and SUB on; the neighbour column's J line is parked at
* VDDA and its COL has a load of its own.
xtile vdda 0 vrst vbc vcn col ib coln vdda
+ x00 vdda 0 0 0 0 0 0 0 vdda 0
+ x rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel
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

* PHOTODIODE
cphoto x vdda 50f
ibeam vphoto x pwl(0 0 {t_int} 0 {t_int+t_edge} {beam} {t_hold} {beam} {t_hold+t_edge} 0)

* FOLLOWER ON A STAIRCASE
.param t_stair_start=5u t_stair=1.1u v_stair_start=0.6 v_stair=10m
bsweep sweep_source 0 v = time < t_stair_start ? 0.4 :
+ v_stair_start + v_stair*floor((time - t_stair_start)/t_stair)
rsweep sweep_source sweep_in 1k
* Each follower's bias is a copy of the column bias's 8/4 IBUF sink on VBN, as the column's buffer has.
xsweepsink sweep_ibuf vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfloorsink floor_ibuf vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsweepbuffer vdda 0 sweep_in sweep_out sweep_out pd sweep_ibuf buffer
csweep sweep_out 0 1p

* FOLLOWER ON A FALLING STAIRCASE
* A third follower of the same kind, from 0.4 V down to 0 V, for the lowest input that it tracks.
bfloor floor_source 0 v = time < t_stair_start ? 0.4 :
+ max(0, 0.4 - v_stair*(1 + floor((time - t_stair_start)/t_stair)))
rfloor floor_source floor_in 1k
xfloorbuffer vdda 0 floor_in floor_out floor_out pd floor_ibuf buffer
cfloor floor_out 0 1p

.tran 0.1u {t_frame}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(col) v(x) v(xtile.xpixel_10_int) v(hold) v(sweep_in) v(sweep_out) v(floor_in) v(floor_out)
run
wrdata swing.dat v(out) v(col) v(x) v(xtile.xpixel_10_int) v(hold) v(sweep_in) v(sweep_out) v(floor_in) v(floor_out)
.endc
.end
