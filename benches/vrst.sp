CHORAL vrst: loop gain of the VRST generator, broken at its sense input, for each load of the column
* Three generators run side by side, each with its own load. The selected row is in precharge, where
* the generator also sources the memory's current. Each loop runs with the photodiodes dark and lit
* at 5 nA a pixel.

.include $ROOT/benches/reference.inc

* IDLE ROW
* The devices of an idle pixel on INT and X, with RST and SUB closed, and its photodiode. X also
* carries the drains of the sampling switch, the memory cascode and the J cascode (kit junction
* diodes of their areas). G stays off VRST behind the open sampling switch, and the follower's
* gate (about 2% of INT) is left out.
.subckt idle_row vdd vss vrst light
xrst int vdd vrst vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint int vss sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2 MF=1
xsub x vss int vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjunction vss x sky130_fd_pr__diode_pw2nd_05v5 area=0.899 perim=7.36
xpjunction x vdd sky130_fd_pr__diode_pd2nw_05v5 area=0.29 perim=2.58
cphoto x vdd 50f
gphoto vdd x light vss 1e-9
.ends idle_row

* SUPPLIES AND LIGHT
* LIGHT sets the photocurrent of every pixel, 1 nA a volt.
vdda vdda 0 {vdd}
vlight light 0 0
vpd pd 0 0
vdrive drive 0 0 ac 1

* FULL COLUMN OF THE TILED ARRAY: THE SELECTED TILE, AND 124 IDLE PIXELS OF BOTH COLUMNS
xbias_full vdda 0 iref pd ib_full vbc_full vcn_full vrst_full vtrim_full vbn_full vdda sense_full column_bias
lbreak_full vrst_full sense_full 1G
cinject_full sense_full drive 1
cwire_full vrst_full 0 307f
xload_full vdda 0 col_full vbn_full pd column_load
xtile_full vdda 0 vrst_full vbc_full vcn_full col_full ib_full coln_full vdda
+ x00_full vdda 0 0 0 0 0 0 0 vdda 0
+ x_full vdda 0 vdda 0 0 0 0 0 0 0
+ x01_full vdda 0 0 0 0 0 0 0 vdda 0
+ x11_full vdda 0 0 0 0 0 0 0 vdda 0
+ pixel_tile
xloadn_full vdda 0 coln_full vbn_full pd column_load
cphoto00_full x00_full vdda 50f
gphoto00_full vdda x00_full light 0 1e-9
cphoto01_full x01_full vdda 50f
gphoto01_full vdda x01_full light 0 1e-9
cphoto11_full x11_full vdda 50f
gphoto11_full vdda x11_full light 0 1e-9
cphoto_full x_full vdda 50f
gphoto_full vdda x_full light 0 1e-9
xidle_full0 vdda 0 vrst_full light idle_row
xidle_full1 vdda 0 vrst_full light idle_row
xidle_full2 vdda 0 vrst_full light idle_row
xidle_full3 vdda 0 vrst_full light idle_row
xidle_full4 vdda 0 vrst_full light idle_row
xidle_full5 vdda 0 vrst_full light idle_row
xidle_full6 vdda 0 vrst_full light idle_row
xidle_full7 vdda 0 vrst_full light idle_row
xidle_full8 vdda 0 vrst_full light idle_row
xidle_full9 vdda 0 vrst_full light idle_row
xidle_full10 vdda 0 vrst_full light idle_row
xidle_full11 vdda 0 vrst_full light idle_row
xidle_full12 vdda 0 vrst_full light idle_row
xidle_full13 vdda 0 vrst_full light idle_row
xidle_full14 vdda 0 vrst_full light idle_row
xidle_full15 vdda 0 vrst_full light idle_row
xidle_full16 vdda 0 vrst_full light idle_row
xidle_full17 vdda 0 vrst_full light idle_row
xidle_full18 vdda 0 vrst_full light idle_row
xidle_full19 vdda 0 vrst_full light idle_row
xidle_full20 vdda 0 vrst_full light idle_row
xidle_full21 vdda 0 vrst_full light idle_row
xidle_full22 vdda 0 vrst_full light idle_row
xidle_full23 vdda 0 vrst_full light idle_row
xidle_full24 vdda 0 vrst_full light idle_row
xidle_full25 vdda 0 vrst_full light idle_row
xidle_full26 vdda 0 vrst_full light idle_row
xidle_full27 vdda 0 vrst_full light idle_row
xidle_full28 vdda 0 vrst_full light idle_row
xidle_full29 vdda 0 vrst_full light idle_row
xidle_full30 vdda 0 vrst_full light idle_row
xidle_full31 vdda 0 vrst_full light idle_row
xidle_full32 vdda 0 vrst_full light idle_row
xidle_full33 vdda 0 vrst_full light idle_row
xidle_full34 vdda 0 vrst_full light idle_row
xidle_full35 vdda 0 vrst_full light idle_row
xidle_full36 vdda 0 vrst_full light idle_row
xidle_full37 vdda 0 vrst_full light idle_row
xidle_full38 vdda 0 vrst_full light idle_row
xidle_full39 vdda 0 vrst_full light idle_row
xidle_full40 vdda 0 vrst_full light idle_row
xidle_full41 vdda 0 vrst_full light idle_row
xidle_full42 vdda 0 vrst_full light idle_row
xidle_full43 vdda 0 vrst_full light idle_row
xidle_full44 vdda 0 vrst_full light idle_row
xidle_full45 vdda 0 vrst_full light idle_row
xidle_full46 vdda 0 vrst_full light idle_row
xidle_full47 vdda 0 vrst_full light idle_row
xidle_full48 vdda 0 vrst_full light idle_row
xidle_full49 vdda 0 vrst_full light idle_row
xidle_full50 vdda 0 vrst_full light idle_row
xidle_full51 vdda 0 vrst_full light idle_row
xidle_full52 vdda 0 vrst_full light idle_row
xidle_full53 vdda 0 vrst_full light idle_row
xidle_full54 vdda 0 vrst_full light idle_row
xidle_full55 vdda 0 vrst_full light idle_row
xidle_full56 vdda 0 vrst_full light idle_row
xidle_full57 vdda 0 vrst_full light idle_row
xidle_full58 vdda 0 vrst_full light idle_row
xidle_full59 vdda 0 vrst_full light idle_row
xidle_full60 vdda 0 vrst_full light idle_row
xidle_full61 vdda 0 vrst_full light idle_row
xidle_full62 vdda 0 vrst_full light idle_row
xidle_full63 vdda 0 vrst_full light idle_row
xidle_full64 vdda 0 vrst_full light idle_row
xidle_full65 vdda 0 vrst_full light idle_row
xidle_full66 vdda 0 vrst_full light idle_row
xidle_full67 vdda 0 vrst_full light idle_row
xidle_full68 vdda 0 vrst_full light idle_row
xidle_full69 vdda 0 vrst_full light idle_row
xidle_full70 vdda 0 vrst_full light idle_row
xidle_full71 vdda 0 vrst_full light idle_row
xidle_full72 vdda 0 vrst_full light idle_row
xidle_full73 vdda 0 vrst_full light idle_row
xidle_full74 vdda 0 vrst_full light idle_row
xidle_full75 vdda 0 vrst_full light idle_row
xidle_full76 vdda 0 vrst_full light idle_row
xidle_full77 vdda 0 vrst_full light idle_row
xidle_full78 vdda 0 vrst_full light idle_row
xidle_full79 vdda 0 vrst_full light idle_row
xidle_full80 vdda 0 vrst_full light idle_row
xidle_full81 vdda 0 vrst_full light idle_row
xidle_full82 vdda 0 vrst_full light idle_row
xidle_full83 vdda 0 vrst_full light idle_row
xidle_full84 vdda 0 vrst_full light idle_row
xidle_full85 vdda 0 vrst_full light idle_row
xidle_full86 vdda 0 vrst_full light idle_row
xidle_full87 vdda 0 vrst_full light idle_row
xidle_full88 vdda 0 vrst_full light idle_row
xidle_full89 vdda 0 vrst_full light idle_row
xidle_full90 vdda 0 vrst_full light idle_row
xidle_full91 vdda 0 vrst_full light idle_row
xidle_full92 vdda 0 vrst_full light idle_row
xidle_full93 vdda 0 vrst_full light idle_row
xidle_full94 vdda 0 vrst_full light idle_row
xidle_full95 vdda 0 vrst_full light idle_row
xidle_full96 vdda 0 vrst_full light idle_row
xidle_full97 vdda 0 vrst_full light idle_row
xidle_full98 vdda 0 vrst_full light idle_row
xidle_full99 vdda 0 vrst_full light idle_row
xidle_full100 vdda 0 vrst_full light idle_row
xidle_full101 vdda 0 vrst_full light idle_row
xidle_full102 vdda 0 vrst_full light idle_row
xidle_full103 vdda 0 vrst_full light idle_row
xidle_full104 vdda 0 vrst_full light idle_row
xidle_full105 vdda 0 vrst_full light idle_row
xidle_full106 vdda 0 vrst_full light idle_row
xidle_full107 vdda 0 vrst_full light idle_row
xidle_full108 vdda 0 vrst_full light idle_row
xidle_full109 vdda 0 vrst_full light idle_row
xidle_full110 vdda 0 vrst_full light idle_row
xidle_full111 vdda 0 vrst_full light idle_row
xidle_full112 vdda 0 vrst_full light idle_row
xidle_full113 vdda 0 vrst_full light idle_row
xidle_full114 vdda 0 vrst_full light idle_row
xidle_full115 vdda 0 vrst_full light idle_row
xidle_full116 vdda 0 vrst_full light idle_row
xidle_full117 vdda 0 vrst_full light idle_row
xidle_full118 vdda 0 vrst_full light idle_row
xidle_full119 vdda 0 vrst_full light idle_row
xidle_full120 vdda 0 vrst_full light idle_row
xidle_full121 vdda 0 vrst_full light idle_row
xidle_full122 vdda 0 vrst_full light idle_row
xidle_full123 vdda 0 vrst_full light idle_row

* ONE 2x2 TILE: THE SELECTED PIXEL AND THREE IDLE ONES
xreference_tile iref_tile reference_gate vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_tile vdda 0 iref_tile pd ib_tile vbc_tile vcn_tile vrst_tile vtrim_tile vbn_tile vdda sense_tile column_bias
lbreak_tile vrst_tile sense_tile 1G
cinject_tile sense_tile drive 1
cwire_tile vrst_tile 0 154f
xload_tile vdda 0 col_tile vbn_tile pd column_load
xtile_tile vdda 0 vrst_tile vbc_tile vcn_tile col_tile ib_tile coln_tile vdda
+ x00_tile vdda 0 0 0 0 0 0 0 vdda 0
+ x_tile vdda 0 vdda 0 0 0 0 0 0 0
+ x01_tile vdda 0 0 0 0 0 0 0 vdda 0
+ x11_tile vdda 0 0 0 0 0 0 0 vdda 0
+ pixel_tile
xloadn_tile vdda 0 coln_tile vbn_tile pd column_load
cphoto00_tile x00_tile vdda 50f
gphoto00_tile vdda x00_tile light 0 1e-9
cphoto01_tile x01_tile vdda 50f
gphoto01_tile vdda x01_tile light 0 1e-9
cphoto11_tile x11_tile vdda 50f
gphoto11_tile vdda x11_tile light 0 1e-9
cphoto_tile x_tile vdda 50f
gphoto_tile vdda x_tile light 0 1e-9

* NO ROW AND NO WIRE
xreference_bare iref_bare reference_gate vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_bare vdda 0 iref_bare pd ib_bare vbc_bare vcn_bare vrst_bare vtrim_bare vbn_bare vdda sense_bare column_bias
lbreak_bare vrst_bare sense_bare 1G
cinject_bare sense_bare drive 1

.control
let worst = 180
alter vlight dc=0
ac dec 20 1 1g
let loop = -v(vrst_full)/v(sense_full)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac phase_full_dark find loop_phase when loop_db=0
let margin = 180 + phase_full_dark
echo "full_dark_deg = $&margin"
if margin < worst
  let worst = margin
end
let loop = -v(vrst_tile)/v(sense_tile)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac phase_tile_dark find loop_phase when loop_db=0
let margin = 180 + phase_tile_dark
echo "tile_dark_deg = $&margin"
if margin < worst
  let worst = margin
end
let loop = -v(vrst_bare)/v(sense_bare)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac phase_bare_dark find loop_phase when loop_db=0
let margin = 180 + phase_bare_dark
echo "bare_dark_deg = $&margin"
if margin < worst
  let worst = margin
end
alter vlight dc=5
ac dec 20 1 1g
let loop = -v(vrst_full)/v(sense_full)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac phase_full_lit find loop_phase when loop_db=0
let margin = 180 + phase_full_lit
echo "full_lit_deg = $&margin"
if margin < worst
  let worst = margin
end
let loop = -v(vrst_tile)/v(sense_tile)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac phase_tile_lit find loop_phase when loop_db=0
let margin = 180 + phase_tile_lit
echo "tile_lit_deg = $&margin"
if margin < worst
  let worst = margin
end
let loop = -v(vrst_bare)/v(sense_bare)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac phase_bare_lit find loop_phase when loop_db=0
let margin = 180 + phase_bare_lit
echo "bare_lit_deg = $&margin"
if margin < worst
  let worst = margin
end
echo "phase_margin_deg = $&worst"
.endc

.end
