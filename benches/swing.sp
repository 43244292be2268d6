CHORAL swing: a full-scale beam after a dark memorize, against the buffer's tracked input range
* One frame with a 2 nA beam (full scale) shows X and INT together up to the top of the swing.
* A second follower, biased by its own column_bias, climbs a staircase of 10 mV stairs up to 1.6 V, each
* long enough to settle, for the highest input that it tracks within 1 mV of its offset at 0.4 V.
* A DC sweep of the whole deck would need gmin stepping at every point.

.include $ROOT/benches/phases.inc
.include $ROOT/benches/reference.inc
.param beam=2n

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}
vpd pd 0 0

* COLUMN BLOCKS AND ONE PIXEL
xbias vdda 0 iref pd ib vbc vcn vrst vtrim vbn ibuf vrst column_bias
xdriver vdda 0 vtrim ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh 0 0 0 0
+ rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel sh phase_driver
xpixel vdda 0 x ib vbc vcn vrst rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel col pixel
xload vdda 0 col vbn pd column_load
xhold vdda 0 col hold sh sample_hold
xbuffer vdda 0 hold out out pd ibuf buffer
cload out 0 1p
cwire_vrst vrst 0 150f
* the column's 63 idle rows (INT and X, 235 fF each) load VRST
cidle_rows vrst 0 14.8p
cwire_ib ib 0 150f
cwire_col col 0 150f

* PHOTODIODE
cphoto x vdda 50f
ibeam vphoto x pwl(0 0 {t_int} 0 {t_int+t_edge} {beam} {t_hold} {beam} {t_hold+t_edge} 0)

* FOLLOWER ON A STAIRCASE
.param t_stair_start=5u t_stair=1.1u v_stair_start=0.6 v_stair=10m
bsweep sweep_source 0 v = time < t_stair_start ? 0.4 :
+ v_stair_start + v_stair*floor((time - t_stair_start)/t_stair)
rsweep sweep_source sweep_in 1k
xsweepbias vdda 0 sweep_iref pd sweep_ib sweep_vbc sweep_vcn sweep_vrst sweep_vtrim sweep_vbn
+ sweep_ibuf sweep_vrst column_bias
csweep_vrst sweep_vrst 0 14.8p
vsweep_reference sweep_iref_source 0 {vdd}
xsweep_reference sweep_iref reference_gate sweep_iref_source sweep_iref_source sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsweepbuffer vdda 0 sweep_in sweep_out sweep_out pd sweep_ibuf buffer
csweep sweep_out 0 1p

.tran 0.1u {t_frame}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(col) v(x) v(xpixel.int) v(hold) v(sweep_in) v(sweep_out)
run
wrdata swing.dat v(out) v(col) v(x) v(xpixel.int) v(hold) v(sweep_in) v(sweep_out)
.endc
.end
