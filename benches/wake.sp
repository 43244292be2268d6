CHORAL wake: 1 ms of power-down with a held sample, then wake-up of the buffered output and the bias lines
* Two samples are held in turn, each over 1 ms of power-down. The first is the reset level: pixel
* 10 drives COL in reset while SH is on. The second is COL's top: after the first wake the pixel
* runs a frame that memorizes it dark and integrates a full-scale beam, and SH holds COL at the
* end of integrate. After each wake the output must come back within 1% of the sample it held
* before. The pixel's J switch opens with SEL, as at the end of a frame, and closes six cycles
* after wake, where the frame's precharge begins.

.include $ROOT/benches/reference.inc
* reset level
.param t_shoff=20u t_seloff=22u t_down=25u t_wake=1025u t_pre=1031u t_end=1065u t_edge=5n
* COL's top, from a frame of the standard timing whose precharge starts at t_frame_pre
.param t_frame_pre=1070u t_frame_mem=1072u t_frame_samp=1132u t_frame_conn=1133u t_frame_int=1134u
+ t_frame_hold=1174u t_shoff_top=1175u t_seloff_top=1177u t_down_top=1180u t_wake_top=2180u
+ t_pre_top=2186u t_end_top=2200u
.param ambient=2n beam=2n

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

* ONE TILE, PIXEL 10 DRIVING COL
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
* lit while it sits in reset, dark for the frame's memorize, then the full-scale beam
cphoto x vdda 50f
iphoto vphoto x pwl(0 {ambient} {t_frame_pre} {ambient} {t_frame_pre+t_edge} 0
+ {t_frame_int} 0 {t_frame_int+t_edge} {beam} {t_frame_hold} {beam} {t_frame_hold+t_edge} 0)

* POWER-DOWN AND PHASE INPUTS
* The column is awake when the frame starts, so the frame begins at its precharge.
vpd pd_source 0 pwl(0 0 {t_down} 0 {t_down+t_edge} {vdd} {t_wake} {vdd} {t_wake+t_edge} 0
+ {t_down_top} 0 {t_down_top+t_edge} {vdd} {t_wake_top} {vdd} {t_wake_top+t_edge} 0)
vph_rst ph_rst_source 0 pwl(0 {vdd} {t_frame_int} {vdd} {t_frame_int+t_edge} 0
+ {t_seloff_top} 0 {t_seloff_top+t_edge} {vdd})
vph_sub ph_sub_source 0 pwl(0 {vdd} {t_frame_mem} {vdd} {t_frame_mem+t_edge} 0
+ {t_frame_conn} 0 {t_frame_conn+t_edge} {vdd} {t_frame_hold} {vdd} {t_frame_hold+t_edge} 0
+ {t_seloff_top} 0 {t_seloff_top+t_edge} {vdd})
vph_samp ph_samp_source 0 pwl(0 0 {t_frame_pre} 0 {t_frame_pre+t_edge} {vdd}
+ {t_frame_samp} {vdd} {t_frame_samp+t_edge} 0)
vph_selj ph_selj_source 0 pwl(0 {vdd} {t_seloff} {vdd} {t_seloff+t_edge} 0 {t_pre} 0 {t_pre+t_edge} {vdd}
+ {t_seloff_top} {vdd} {t_seloff_top+t_edge} 0 {t_pre_top} 0 {t_pre_top+t_edge} {vdd})
vph_sel ph_sel_source 0 pwl(0 {vdd} {t_seloff} {vdd} {t_seloff+t_edge} 0
+ {t_frame_int} 0 {t_frame_int+t_edge} {vdd} {t_seloff_top} {vdd} {t_seloff_top+t_edge} 0)
vph_sh ph_sh_source 0 pwl(0 {vdd} {t_shoff} {vdd} {t_shoff+t_edge} 0
+ {t_frame_int} 0 {t_frame_int+t_edge} {vdd} {t_shoff_top} {vdd} {t_shoff_top+t_edge} 0)
rpd pd_source pd 1k
rph_rst ph_rst_source ph_rst 1k
rph_sub ph_sub_source ph_sub 1k
rph_samp ph_samp_source ph_samp 1k
rph_selj ph_selj_source ph_selj 1k
rph_sel ph_sel_source ph_sel 1k
rph_sh ph_sh_source ph_sh 1k

* The step is capped at 1 us rather than at the 0.1 us print step, because the two power-downs
* would otherwise take 20,000 points where nothing moves. At tt every figure stays within 0.02 us
* and 0.02 mV of a run capped at 0.1 us, which takes 2.4 times as long.
.tran 0.1u {t_end_top} 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(hold) v(col) i(vdda) v(xbias.vbp) v(ib) v(vbc) v(vcn) v(vtrim) v(vrst)
run
wrdata wake.dat v(out) v(hold) v(col) i(vdda) v(xbias.vbp) v(ib) v(vbc) v(vcn) v(vtrim) v(vrst)
.endc
.end
