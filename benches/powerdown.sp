CHORAL powerdown: the full column powered down, reference on VDDA, every photodiode lit
* Active for 10 us, then power-down. Currents are averaged over the last 10 us of a transient,
* not taken from an operating point.

.include $ROOT/spice/column.spice
.include $ROOT/benches/reference.inc
.include $ROOT/benches/idle_column.inc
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

* COLUMN
xcolumn vdda 0 iref_pin pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh 0 0 0 0 out
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 x25
+ x26 x27 x28 x29 x30 x31 x32 x33 x34 x35 x36 x37 x38 x39 x40 x41 x42 x43 x44 x45 x46 x47 x48 x49
+ x50 x51 x52 x53 x54 x55 x56 x57 x58 x59 x60 x61 x62 x63 column
cload out 0 1p
cphoto63 x63 vdda 50f
iphoto63 vphoto x63 {idle_ambient}

.tran 0.1u {t_end}

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(viref)
run
wrdata powerdown.dat i(vdda) i(viref)
.endc
.end
