CHORAL buffer: follower into 1 pF, loop broken for AC, at the bottom, middle and top of the held range
* The held sample spans COL's range, 0.29 to 0.71 V over the corners and crossings, so the
* loop is opened at 0.25, 0.5 and 0.75 V.

.include $ROOT/benches/reference.inc

* SUPPLIES
vdda vdda 0 {vdd}
vpd pd 0 0

* BUFFER, ITS BIAS AND LOAD
xbias vdda 0 iref pd ib vbc vcn vrst vtrim vbn ibuf vrst column_bias
* the column's idle rows load VRST
cidle_rows vrst 0 14.8p
xbuffer vdda 0 inp inn out pd ibuf buffer
cload out 0 1p
vinp inp_source 0 0.5
rinp inp_source inp 1k

* LOOP BREAK
* The inductor closes the follower at DC only, and the AC test signal enters
* INN through the large capacitor.
lbreak out inn 1G
cinject inn drive 1
vdrive drive 0 0 ac 1

.control
alter vinp dc = 0.25
op
ac dec 50 1 1g
let loop_db = db(-v(out)/v(inn))
let loop_phase = cph(-v(out)/v(inn))*180/pi
meas ac unity_bottom when loop_db=0
meas ac phase_bottom find loop_phase when loop_db=0
let phase_margin_bottom_deg = 180 + phase_bottom
echo "phase_margin_bottom_deg = $&phase_margin_bottom_deg"

alter vinp dc = 0.5
op
let supply_ua = (-i(vdda) - i(vreference_supply))*1e6
echo "supply_ua = $&supply_ua"
ac dec 50 1 1g
let loop_db = db(-v(out)/v(inn))
let loop_phase = cph(-v(out)/v(inn))*180/pi
meas ac unity_middle when loop_db=0
meas ac phase_middle find loop_phase when loop_db=0
let phase_margin_middle_deg = 180 + phase_middle
let unity_gain_mhz = unity_middle/1e6
echo "phase_margin_middle_deg = $&phase_margin_middle_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
* loop gain at the middle of the range, for the datasheet's plot
let loop_mag_db = loop_db
let loop_phase_deg = loop_phase
wrdata buffer_loop.dat loop_mag_db loop_phase_deg

alter vinp dc = 0.75
op
ac dec 50 1 1g
let loop_db = db(-v(out)/v(inn))
let loop_phase = cph(-v(out)/v(inn))*180/pi
meas ac unity_top when loop_db=0
meas ac phase_top find loop_phase when loop_db=0
let phase_margin_top_deg = 180 + phase_top
echo "phase_margin_top_deg = $&phase_margin_top_deg"
.endc

.end
