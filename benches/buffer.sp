CHORAL buffer: follower into 1 pF, loop broken for AC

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
vinp inp 0 0.5

* LOOP BREAK
* The inductor closes the follower at DC only, and the AC test signal enters
* INN through the large capacitor.
lbreak out inn 1G
cinject inn drive 1
vdrive drive 0 0 ac 1

.control
op
let supply_ua = -i(vdda)*1e6
echo "supply_ua = $&supply_ua"

ac dec 50 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac unity_gain when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_gain/1e6

echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc

.end
