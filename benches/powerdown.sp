CHORAL powerdown: the full column powered down, reference on VDDA, every photodiode lit
* Active for 10 us, then power-down. Currents are averaged over the last 10 us of a transient,
* not taken from an operating point.

* KLU, and gmin stepping after 300 Newton iterations, as in the frame bench's full-column decks
.option klu
.option itl1=300
.include $ROOT/spice/column.spice
.include $ROOT/benches/reference.inc
.include $ROOT/benches/idle_column.inc
.include $ROOT/benches/column_instance.inc
.param idle_ambient=5n t_down=10u t_end=60u t_edge=5n

* SUPPLIES
vdda vdda 0 {vdd}
vphoto vphoto 0 {vdd}
viref iref_pin iref 0

* POWER-DOWN AND IDLE PHASES
vpd pd_source 0 pwl(0 0 {t_down} 0 {t_down+t_edge} {vdd})
rpd pd_source pd 1k
vph_rst ph_rst 0 {vdd}
vph_sub ph_sub 0 {vdd}
vph_samp ph_samp 0 0
vph_selj ph_selj 0 0
vph_sel ph_sel 0 0
vph_sh ph_sh 0 0
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

cload out 0 1p
cphoto63 x63 vdda 50f
iphoto63 vphoto x63 {idle_ambient}

.tran 0.1u {t_end}

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(viref) i(vreference_supply)
run
wrdata powerdown.dat i(vdda) i(viref) i(vreference_supply)
.endc
.end
