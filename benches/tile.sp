CHORAL tile: memorization of 0.5 nA in each pixel of the tile, timed from the start of memorize in a frame from power-down
* PD is high at the operating point and falls at t_wake. Wake holds every phase input idle for
* six cycles, precharge raises SAMP and SELJ for two, and memorize starts at t_mem. The gate's
* move for a 0.5% step of the ambient at t_step is the settling band. Rows share their column's
* J line, so row 0 memorizes in the first run and row 1 in the second.

* KLU: with MLC's wells on VCN, Sparse found no operating point in power-down at ss (gmin and
* source stepping failed, and ngspice fell back to a transient one); KLU converges in dynamic
* gmin stepping at every corner
.option klu
.include $ROOT/build/netlist/column_bias.spice
.include $ROOT/build/netlist/phase_driver.spice
.include $ROOT/build/netlist/column_load.spice
.param t_wake=1u t_pre=7u t_mem=9u t_step=159u t_end=259u t_edge=5n
.param ambient=0.5n row=0
.param active0={1-row} active1={row}

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+t_edge} 0)
rpd pd_source pd 1k

* REFERENCE
* a pfet mirror from VDDA into each column's IREF, as in the column benches
vreference_supply vdda reference_supply 0
ireference reference_gate 0 1u
xreference_in reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out0 iref0 reference_gate vdda vdda sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out1 iref1 reference_gate vdda vdda sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COLUMN BLOCKS
* column 0 drives the lines that the tile shares, column 1 only its own J line
xbias0 vdda 0 iref0 pd ib0 vbc vcn vrst vtrim vbn0 ibuf0 vrst column_bias
xbias1 vdda 0 iref1 pd ib1 vbc1 vcn1 vrst1 vtrim1 vbn1 ibuf1 vrst1 column_bias
xload0 vdda 0 col0 vbn0 pd column_load
xload1 vdda 0 col1 vbn1 pd column_load
cbuffer0 col0 0 20f
cbuffer1 col1 0 20f
cwire_vrst vrst 0 150f
* the rest of the column's idle rows load VRST
cidle_rows vrst 0 14.8p
cwire_ib0 ib0 0 150f
cwire_ib1 ib1 0 150f
cwire_vbc vbc 0 150f
cwire_vcn vcn 0 150f
cwire_col0 col0 0 150f
cwire_col1 col1 0 150f
* column 1's own bias lines carry the same loads; its VRST loop rings with a light load
cwire_vbc1 vbc1 0 150f
cwire_vcn1 vcn1 0 150f
cwire_vrst1 vrst1 0 150f
cidle_rows1 vrst1 0 14.8p

* TILE
xtile vdda 0 vrst vbc vcn col0 ib0 col1 ib1
+ x_00 rst_00 sub_n_00 samp_00 dumf_00 dum0_00 dum1_00 dum2_00 dum3_00 selj_n_00 sel_00
+ x_10 rst_10 sub_n_10 samp_10 dumf_10 dum0_10 dum1_10 dum2_10 dum3_10 selj_n_10 sel_10
+ x_01 rst_01 sub_n_01 samp_01 dumf_01 dum0_01 dum1_01 dum2_01 dum3_01 selj_n_01 sel_01
+ x_11 rst_11 sub_n_11 samp_11 dumf_11 dum0_11 dum1_11 dum2_11 dum3_11 selj_n_11 sel_11
+ pixel_tile

* PHASE DRIVERS, one a pixel
* the selected row runs precharge and memorize, the other stays idle (reset and SUB on)
.subckt tile_phases vdda vtrim vbn pd rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel
+ active=1 t_pre=7u t_mem=9u t_edge=5n
vph_rst ph_rst_source 0 {vdd}
vph_sub ph_sub_source 0 pwl(0 {vdd} {t_mem} {vdd} {t_mem+t_edge} {vdd*(1-active)})
vph_samp ph_samp_source 0 pwl(0 0 {t_pre} 0 {t_pre+t_edge} {vdd*active})
vph_selj ph_selj_source 0 pwl(0 0 {t_pre} 0 {t_pre+t_edge} {vdd*active})
vph_sel ph_sel_source 0 0
vph_sh ph_sh_source 0 0
rph_rst ph_rst_source ph_rst 1k
rph_sub ph_sub_source ph_sub 1k
rph_samp ph_samp_source ph_samp 1k
rph_selj ph_selj_source ph_selj 1k
rph_sel ph_sel_source ph_sel 1k
rph_sh ph_sh_source ph_sh 1k
xdriver vdda 0 vtrim vbn pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh 0 0 0 0
+ rst sub_n samp dumf dum0 dum1 dum2 dum3 selj_n sel sh phase_driver
.ends tile_phases

xphases_00 vdda vtrim vbn0 pd rst_00 sub_n_00 samp_00 dumf_00 dum0_00 dum1_00 dum2_00 dum3_00 selj_n_00 sel_00 tile_phases
+ active={active0} t_pre={t_pre} t_mem={t_mem} t_edge={t_edge}
xphases_01 vdda vtrim vbn0 pd rst_01 sub_n_01 samp_01 dumf_01 dum0_01 dum1_01 dum2_01 dum3_01 selj_n_01 sel_01 tile_phases
+ active={active0} t_pre={t_pre} t_mem={t_mem} t_edge={t_edge}
xphases_10 vdda vtrim vbn0 pd rst_10 sub_n_10 samp_10 dumf_10 dum0_10 dum1_10 dum2_10 dum3_10 selj_n_10 sel_10 tile_phases
+ active={active1} t_pre={t_pre} t_mem={t_mem} t_edge={t_edge}
xphases_11 vdda vtrim vbn0 pd rst_11 sub_n_11 samp_11 dumf_11 dum0_11 dum1_11 dum2_11 dum3_11 selj_n_11 sel_11 tile_phases
+ active={active1} t_pre={t_pre} t_mem={t_mem} t_edge={t_edge}

* PHOTODIODES
cphoto_00 x_00 vdda 50f
cphoto_01 x_01 vdda 50f
cphoto_10 x_10 vdda 50f
cphoto_11 x_11 vdda 50f
iphoto_00 vphoto x_00 pwl(0 {ambient} {t_step} {ambient} {t_step+t_edge} {1.005*ambient})
iphoto_01 vphoto x_01 pwl(0 {ambient} {t_step} {ambient} {t_step+t_edge} {1.005*ambient})
iphoto_10 vphoto x_10 pwl(0 {ambient} {t_step} {ambient} {t_step+t_edge} {1.005*ambient})
iphoto_11 vphoto x_11 pwl(0 {ambient} {t_step} {ambient} {t_step+t_edge} {1.005*ambient})

.tran 0.1u {t_end}

.control
set wr_singlescale
set wr_vecnames
save v(xtile.xpixel_00.g) v(xtile.xpixel_01.g) v(xtile.xpixel_10.g) v(xtile.xpixel_11.g)
run
wrdata tile_row0.dat v(xtile.xpixel_00.g) v(xtile.xpixel_01.g)
alterparam row=1
reset
run
wrdata tile_row1.dat v(xtile.xpixel_10.g) v(xtile.xpixel_11.g)
.endc
.end
