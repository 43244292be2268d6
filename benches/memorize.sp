CHORAL memorize: memorization of 0.5 nA in one pixel of the tile, timed from the start of memorize in a frame from power-down, and the gate droop over 255 cycles
* The operating point is taken in power-down. Wake and precharge follow with the phase inputs of
* the frame, then memorize 0.5 nA for 150 us and 0.5 nA plus 0.5% for 100 us more. The gate's
* move for that 0.5% step is the settling band, and the settling time counts from t_mem, when SUB
* opens, 8 us after PD falls. Then the switch opens and the gate holds for 255 cycles with X at
* VRST.

.include $ROOT/benches/reference.inc
.param t_wake=1u t_pre=7u t_mem=9u t_step=159u t_samp=259u t_conn=260u t_end=517u t_edge=5n
.param ambient=0.5n

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}

* COLUMN BLOCKS
xbias vdda 0 iref pd ib vbc vcn vrst vtrim vbn ibuf vrst column_bias
xdriver vdda 0 vtrim vbn pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh 0 0 0 0
+ rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel sh phase_driver
xload vdda 0 col vbn pd column_load
xbuffer vdda 0 col out out pd ibuf buffer
cload out 0 1p
* J into the selected pixel
vj ib ib_pixel 0

* ONE TILE, PIXEL 10 SELECTED
* The other three pixels idle with reset and SUB on; the neighbour column's J line is parked at
* VDDA and its COL has a load of its own.
xtile vdda 0 vrst vbc vcn col ib_pixel coln vdda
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

* POWER-DOWN AND PHASE INPUTS
vpd pd_source 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+t_edge} 0)
vph_rst ph_rst_source 0 {vdd}
vph_sub ph_sub_source 0 pwl(0 {vdd} {t_mem} {vdd} {t_mem+t_edge} 0 {t_conn} 0 {t_conn+t_edge} {vdd})
vph_samp ph_samp_source 0 pwl(0 0 {t_pre} 0 {t_pre+t_edge} {vdd} {t_samp} {vdd} {t_samp+t_edge} 0)
vph_selj ph_selj_source 0 pwl(0 0 {t_pre} 0 {t_pre+t_edge} {vdd})
vph_sel ph_sel_source 0 0
vph_sh ph_sh_source 0 0
rpd pd_source pd 1k
rph_rst ph_rst_source ph_rst 1k
rph_sub ph_sub_source ph_sub 1k
rph_samp ph_samp_source ph_samp 1k
rph_selj ph_selj_source ph_selj 1k
rph_sel ph_sel_source ph_sel 1k
rph_sh ph_sh_source ph_sh 1k

* PHOTODIODE
cphoto x vdda 50f
iphoto vphoto x pwl(0 {ambient} {t_step} {ambient} {t_step+t_edge} {1.005*ambient})

.tran 0.1u {t_end}

.control
set wr_singlescale
set wr_vecnames
save v(xtile.xpixel_10_g) v(x) i(vj)
run
wrdata memorize.dat v(xtile.xpixel_10_g) v(x) i(vj)
.endc
.end
