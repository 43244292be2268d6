CHORAL memorize: memorization of 0.5 nA from power-down, and the gate droop over 255 cycles
* The operating point is taken in power-down. Wake and precharge follow with the phase inputs of
* the frame, then memorize 0.5 nA for 150 us and 0.5 nA plus 0.5% for 100 us more. The gate's
* move for that 0.5% step is the settling band. Then the switch opens and the gate holds for
* 255 cycles with X at VRST.

.include $ROOT/benches/reference.inc
.param t_wake=1u t_pre=3u t_mem=5u t_step=155u t_samp=255u t_conn=256u t_end=513u t_edge=5n
.param ambient=0.5n

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}

* COLUMN BLOCKS
xbias vdda 0 iref pd ib vbc vcn vrst vtrim vbn ibuf vrst column_bias
xdriver vdda 0 vtrim ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh 0 0 0 0
+ rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel sh phase_driver
xload vdda 0 col vbn pd column_load
xpixel vdda 0 x ib_pixel vbc vcn vrst rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel col pixel
xbuffer vdda 0 col out out pd ibuf buffer
cload out 0 1p
cwire_vrst vrst 0 150f
* the column's 63 idle rows (INT and X, 235 fF each) load VRST
cidle_rows vrst 0 14.8p
cwire_ib ib 0 150f
cwire_col col 0 150f
* J into the selected pixel
vj ib ib_pixel 0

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
save v(xpixel.g) v(x) i(vj)
run
wrdata memorize.dat v(xpixel.g) v(x) i(vj)
.endc
.end
