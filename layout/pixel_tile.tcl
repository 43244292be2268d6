# PARAMETERS
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

set ms_width 5.8          ;# sampling switch MS, total width, L 0.15
set ms_fingers 2          ;# even, so that X takes both outer diffusions
set ms_contact 1.1        ;# contact length on each MS diffusion
set mdf_width 0.42        ;# full-swing dummy MDF, L 0.15
set trim_width 0.42       ;# one trim segment, L 0.15
set trim_order {3 3 3 3 2 2 1 F 0 1 2 2 3 3 3 3}

set pixel_width 24.0
set pixel_height 20.0

set stripe_width 0.4
set stripe_names {COL VDD IB VRST VBC VCN VSS}   ;# VDD shields the J line from COL
set stripe_first 0.5
set stripe_pitch 0.8
set line_width 0.28       ;# metal2 switch lines
set line_pitch 0.48
set strap_width 0.4       ;# metal4 straps joining the two columns
set strap_pitch 0.8
set finger_pitch 0.48     ;# the generator's pitch for L 0.15 fingers
set nwell_space 1.27      ;# n-well to n-well

# memory row and CMEM, measured from the tile centre corner
if {$ms_fingers < 2 || $ms_fingers % 2} {
    error "MS needs an even number of fingers, so that G stays off its outer diffusions"
}
set ms_finger_width [expr {$ms_width / $ms_fingers}]
# a wider MS finger lowers the memory row so that its gate via stays clear of the SAMP line
set memory_y [expr {$pixel_height - 4.3 - max(0.0, ($ms_finger_width - 2.1) / 2.0)}]
set row_right [expr {$pixel_width - 1.1}]

# HELPERS
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# horizontal and vertical wires of a given width
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

# contact stacks with their metal pads, lowest layer first
proc mcon {x y} {
    square locali $x $y 0.17
    rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    square viali $x $y 0.17
}
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.4
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# substrate and well taps drawn as plain paint
proc ptap {x y} {
    square psubdiff $x $y 0.41
    square psubdiffcont $x $y 0.17
    square locali $x $y 0.33
    mcon $x $y
}
proc ntap {x y} {
    square nsubdiff $x $y 0.41
    square nsubdiffcont $x $y 0.17
    square locali $x $y 0.33
    mcon $x $y
}

# One kit transistor from the generator, gate centre at (x, y). The generator centres
# its cell on the contacts it draws, so a gate contact on one side only shifts the gate.
proc mos {name model w l x y pad args} {
    global device finger_pitch
    set fingers [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set topc [expr {$pad eq "top"}]
    set botc [expr {$pad eq "bottom"}]
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set offset [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set shift [expr {$topc ? $offset : -$offset}]
    getcell $def child 0 0 parent [um $x] [um [expr {$y + $shift}]]
    identify $name
    select clear
    set gap [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set reach [expr {$fingers == 1 ? $l / 2.0 + 0.145 : $fingers * $finger_pitch / 2.0}]
    dict set device $name left [expr {$x - $reach}]
    dict set device $name right [expr {$x + $reach}]
    dict set device $name x $x
    dict set device $name y $y
    dict set device $name half [expr {$w / 2.0}]
    dict set device $name pad [expr {$topc ? $y + $w/2.0 + $gap : $y - $w/2.0 - $gap}]
}
proc dev {name key} { global device; return [dict get $device $name $key] }

# a generator cell placed by its own origin
proc place_cell {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# PIXEL: PLACEMENT
load pixel -silent
select top cell
snap internal

set mdf_fingers [expr {round($mdf_width / $trim_width)}]
if {abs($mdf_fingers * $trim_width - $mdf_width) > 1e-6} {
    error "MDF width $mdf_width must be a whole number of trim widths to share the dummy row"
}
set order {}
foreach gate $trim_order {
    if {$gate eq "F"} {
        for {set i 0} {$i < $mdf_fingers} {incr i} { lappend order F }
    } else {
        lappend order $gate
    }
}
set fingers [llength $order]
set row_half [expr {$fingers * $finger_pitch / 2.0 + 0.145}]
set row_x [expr {$row_right - $row_half}]
set row_left [expr {$row_x - $row_half}]

# memory row: M1, M2, MS and the dummy row, with diffusions VSS - MD - X - G - X - G
# MS ends on X, so G reaches the dummy row through a drop of its own between the two. The
# drop's metal1 clears the outer X via of MS and the first dummy gate contact.
set contact_first [expr {$row_left + 0.145}]
set dummy_drop_x [expr {$contact_first - 0.19}]
set ms_half [expr {$ms_fingers * $finger_pitch / 2.0 + 0.145}]
set ms_x [expr {$dummy_drop_x - 0.445 - $ms_fingers * $finger_pitch / 2.0}]
set m2_x [expr {$ms_x - $ms_half - 0.27 - 0.79}]
# M1 and M2 share the MD diffusion
set m1_x [expr {$m2_x - 0.645 - 2.145}]
mos M1 sky130_fd_pr__nfet_01v8 1 4 $m1_x $memory_y bottom
mos M2 sky130_fd_pr__nfet_01v8 1 1 $m2_x $memory_y top
# min_allc 0 stops the generator from alternating the gate contacts of short fingers, so
# every MS finger takes its contact on top, toward SAMP and away from G. The pads sit closer
# than the poly and li spacing, and the bars below join them.
# Short diffusion contacts keep the X and G strips of MS from facing each other along the
# whole finger, where most of the X to G wiring capacitance would sit.
set ms_cover [expr {min(100, round(100.0 * $ms_contact / ($ms_finger_width - 0.12)))}]
mos MS sky130_fd_pr__nfet_01v8 $ms_finger_width 0.15 $ms_x $memory_y top \
    nf $ms_fingers min_allc 0 diffcov $ms_cover viadrn $ms_cover viasrc 0
set ms_pad_left [expr {$ms_x - ($ms_fingers - 1) * $finger_pitch / 2.0 - 0.165}]
set ms_pad_right [expr {2 * $ms_x - $ms_pad_left}]
hwire poly [dev MS pad] $ms_pad_left $ms_pad_right 0.33
hwire locali [dev MS pad] $ms_pad_left $ms_pad_right 0.17
hwire metal1 [dev MS pad] [expr {$ms_pad_left + 0.02}] [expr {$ms_pad_right - 0.02}] 0.23
place_cell MDUMMY sky130_fd_pr__nfet_01v8 $row_x $memory_y \
    w $trim_width l 0.15 nf $fingers m 1 guard 0 viasrc 0 viadrn 0

# CMEM below the memory row, in an n-well of its own tied to VSS by its ring
# the gate line passes under MS and clears the gate contact of M1
set gate_line_y [expr {$memory_y - max($ms_finger_width, 2.1) / 2.0 - 0.4}]
set cmem_x [expr {$pixel_width - 0.3 - 7.98}]
set cmem_y [expr {$gate_line_y - 0.4 - 5.92}]
# the well of a mirrored neighbour tile must stay an n-well spacing away
if {$cmem_y - 5.92 < 0.64} {
    error "MS fingers of $ms_finger_width um push CMEM out of the pixel"
}
place_cell CMEM sky130_fd_pr__pfet_01v8 $cmem_x $cmem_y \
    w 10 l 14 nf 1 m 1 guard 1 gtc 0 full_metal 1 topc 1 botc 0
# the mirrored CMEM wells of a row merge across the tile centre
rect nwell [expr {$cmem_x + 7.9}] [expr {$cmem_y - 5.92}] $pixel_width [expr {$cmem_y + 5.92}]
set cmem_gate_pad [expr {$cmem_y + 5.14}]
set cmem_ring_left [expr {$cmem_x - 7.715}]
set cmem_ring_right [expr {$cmem_x + 7.715}]
set cmem_ring_top [expr {$cmem_y + 5.655}]

# J path and readout on the outer side
set mjs_y 12.6
set mjc_y 10.2
set msub_y 7.4
set mrst_y 5.0
set mread_y 1.9
mos MJS sky130_fd_pr__pfet_01v8 1 0.5 3.0 $mjs_y top
mos MJC sky130_fd_pr__pfet_01v8 1 2 3.0 $mjc_y top
mos MSUB sky130_fd_pr__pfet_01v8 1 0.15 4.6 $msub_y top
mos MRST sky130_fd_pr__nfet_01v8_lvt 1 0.35 4.6 $mrst_y bottom
mos MSEL sky130_fd_pr__nfet_01v8 1 0.15 2.0 $mread_y bottom
mos MSF sky130_fd_pr__nfet_01v8_lvt 1 0.5 4.6 $mread_y top
set j_well_top [expr {$mjs_y + 1.0}]
rect nwell 0.3 [expr {$msub_y - 1.2}] 6.3 $j_well_top

# MLC, the leakage compensator: p+ diffusions on G above the J path, in an n-well of its own
# tied to VCN. Their junction leakage into G cancels part of the n+ leakage out of it. VCN is
# held from ground and stays above G at every corner, so the well does not carry VDDA onto the
# held gate as the VDD well did. MLC sits just above the memory row, one n-well spacing clear
# of the J path's well. The gates share one poly bar that steps down beside MLC and runs under
# the VSS and X lines to the gate of M1, so G needs no metal here and crosses X only on poly.
set mlc_fingers 8
set mlc_x 3.95
set mlc_y [expr {max($memory_y, ceil(($j_well_top + $nwell_space + 1.0) * 20.0) / 20.0)}]
mos MLC sky130_fd_pr__pfet_01v8 1 0.15 $mlc_x $mlc_y bottom nf $mlc_fingers min_allc 0 \
    viasrc 0 viadrn 0
set mlc_first [expr {$mlc_x - $mlc_fingers * $finger_pitch / 2.0}]
set mlc_last [expr {$mlc_x + $mlc_fingers * $finger_pitch / 2.0}]
set mlc_join_x [expr {$mlc_first - 0.45}]
set mlc_drop_x [expr {$mlc_last + 0.43}]
set gate_bar_y [expr {$memory_y - 0.82}]
hwire poly [dev MLC pad] [expr {$mlc_first + 0.075}] [expr {$mlc_drop_x + 0.165}] 0.33
vwire poly $mlc_drop_x [expr {$gate_bar_y - 0.165}] [expr {[dev MLC pad] + 0.165}] 0.33
hwire poly $gate_bar_y [expr {$mlc_drop_x - 0.165}] [expr {[dev M1 left] + 0.4}] 0.33
hwire locali [dev MLC pad] $mlc_join_x [expr {$mlc_last - 0.075}] 0.17
# the generator's metal1 pads on each gate contact are under minimum area, so a bar joins them
hwire metal1 [dev MLC pad] [expr {$mlc_first + 0.095}] [expr {$mlc_last - 0.095}] 0.23
hwire locali $mlc_y $mlc_join_x [expr {$mlc_last + 0.085}] 0.3
vwire locali $mlc_join_x [expr {[dev MLC pad] - 0.085}] [expr {$mlc_y + 0.15}] 0.17
# the well reaches left to its tap, which joins the VCN line to the cascode gate
set mlc_tap_x 0.95
rect nwell [expr {$mlc_tap_x - 0.45}] [expr {$mlc_y - 1.0}] [expr {$mlc_last + 0.325}] [expr {$mlc_y + 0.81}]

# CINT over the memory, its bottom plate joined to the VSS stripe
set cint_left 5.9
set cint_x [expr {$cint_left + 5.53}]
set cint_y [expr {$pixel_height - 0.3 - 4.8}]
place_cell CINT sky130_fd_pr__cap_mim_m3_1 $cint_x $cint_y w 9.2 l 9.2 bconnect 0

# taps
ptap 6.5 3.0
ptap 5.3 0.7
set well_tap_x [expr {$stripe_first + [lsearch $stripe_names VDD] * $stripe_pitch}]
ntap $well_tap_x 7.0
set row_tap_x [expr {$pixel_width - 0.6}]
ptap $row_tap_x $memory_y

# PIXEL: WIRING
# column and supply stripes, metal3, full height
set stripe_x {}
foreach name $stripe_names {
    set x [expr {$stripe_first + [dict size $stripe_x] * $stripe_pitch}]
    dict set stripe_x $name $x
    vwire metal3 $x 0 $pixel_height $stripe_width
}
proc stripe {name} { global stripe_x; return [dict get $stripe_x $name] }
rect metal3 [expr {[stripe VSS] - 0.1}] [expr {$cint_y - 4.8}] [expr {$cint_left + 0.2}] [expr {$cint_y + 4.8}]
rect metal3 [expr {[stripe VSS] - 0.1}] [expr {$cint_y + 4.6}] [expr {$cint_left + 11.06}] $pixel_height

# shared nets cross to the mirrored column on metal4 straps
set strap_y 0.5
foreach name {VSS VDD VRST VBC VCN} {
    hwire metal4 $strap_y [expr {[stripe $name] - 0.2}] $pixel_width $strap_width
    via3 [stripe $name] $strap_y
    set strap_y [expr {$strap_y + $strap_pitch}]
}

# switch lines, metal2, from the outer edge to their gates
set switch_names {SAMP DUMF DUM0 DUM1 DUM2 DUM3}
set line_y {}
set y [expr {$pixel_height - 0.45 - ([llength $switch_names] - 1) * $line_pitch}]
foreach name $switch_names {
    dict set line_y $name $y
    set y [expr {$y + $line_pitch}]
}

# dummy row: G on every diffusion through one li bar, gates up to their lines
hwire locali $memory_y [expr {$dummy_drop_x - 0.145}] [expr {$contact_first + $fingers * $finger_pitch + 0.085}] 0.3
set line_end {}
for {set i 0} {$i < $fingers} {incr i} {
    set gate [lindex $order $i]
    set name [expr {$gate eq "F" ? "DUMF" : "DUM$gate"}]
    set x [expr {$row_x + ($i - ($fingers - 1) / 2.0) * $finger_pitch}]
    set pad [expr {$i % 2 ? $memory_y + 0.485 : $memory_y - 0.485}]
    set top [dict get $line_y $name]
    mcon $x $pad
    vwire metal1 $x [expr {$pad - 0.145}] $top 0.23
    via1 $x $top
    dict set line_end $name $x
}
set ms_line [dict get $line_y SAMP]
vwire metal1 $ms_x [dev MS pad] $ms_line 0.29
via1 $ms_x $ms_line
dict set line_end SAMP $ms_x
foreach name $switch_names {
    hwire metal2 [dict get $line_y $name] 0 [expr {[dict get $line_end $name] + 0.16}] $line_width
}

# G: MS inner diffusions, the dummy row, M1 gate, CMEM gate
set ms_contact_low [expr {$memory_y - ($ms_finger_width - 0.12) * $ms_cover / 200.0 + 0.085}]
for {set k 1} {$k < $ms_fingers} {incr k 2} {
    set x [expr {[dev MS left] + $k * $finger_pitch}]
    mcon $x $ms_contact_low
    vwire metal1 $x $gate_line_y $ms_contact_low 0.23
}
mcon $dummy_drop_x $memory_y
vwire metal1 $dummy_drop_x $gate_line_y $memory_y 0.23
hwire metal1 $gate_line_y $m1_x [expr {$dummy_drop_x + 0.115}] 0.23
vwire metal1 $m1_x $gate_line_y [dev M1 pad] 0.3
vwire metal1 [expr {$m1_x + 1.5}] $cmem_gate_pad $gate_line_y 0.3

# X bridge in the memory row
set x_bridge [expr {([dev M2 right] + [dev MS left]) / 2.0}]
rect metal1 [dev M2 right] [expr {$memory_y - 0.3}] [dev MS left] [expr {$memory_y + 0.36}]
set x_line_y [expr {$memory_y + 0.2}]
via1 $x_bridge $x_line_y

# X spine down to the J cascode and the SUB switch, joining the outer MS diffusions
# The spine passes left of the gate of M1, and a VSS shield from its source lies under the
# X line, so that X does not run over the memory gate.
set spine_x 7.07
if {[dev M1 left] + 0.145 < $spine_x + 0.2} {
    error "MS of $ms_fingers fingers pushes M1 under the X spine"
}
hwire metal2 $x_line_y $spine_x [dev MS right] 0.28
for {set k 2} {$k <= $ms_fingers} {incr k 2} {
    via1 [expr {[dev MS left] + $k * $finger_pitch}] $x_line_y
}
rect metal1 [dev M1 left] [expr {$memory_y - 0.1}] [expr {[dev M1 right] - 0.255}] [expr {$memory_y + 0.95}]
vwire metal2 $spine_x $msub_y [expr {$x_line_y + 0.14}] 0.28
via1 [dev MJC right] $mjc_y
hwire metal2 $mjc_y [dev MJC right] $spine_x 0.28
via1 [dev MSUB right] $msub_y
hwire metal2 $msub_y [dev MSUB right] $spine_x 0.28

# VCN to the cascode gate and MLC's well tap
set vcn_y [dev M2 pad]
via1 $m2_x $vcn_y
hwire metal2 $vcn_y [expr {$mlc_tap_x - 0.16}] $m2_x 0.28
via2 [stripe VCN] $vcn_y
ntap $mlc_tap_x $vcn_y
via1 $mlc_tap_x $vcn_y

# VSS: M1 source and the row tap to the CMEM ring, the ring to the stripe
set ring_join_y [expr {$cmem_ring_top - 0.085}]
set vss_x [expr {[dev M1 left] - 0.475}]
hwire metal1 $memory_y $vss_x [dev M1 left] 0.3
vwire metal1 $vss_x $ring_join_y [expr {$memory_y + 0.15}] 0.3
hwire metal1 $ring_join_y $vss_x [expr {$cmem_ring_left + 0.2}] 0.29
mcon [expr {$cmem_ring_left}] $ring_join_y
vwire metal1 $row_tap_x $ring_join_y $memory_y 0.3
mcon [expr {$cmem_ring_right}] $ring_join_y
foreach side {-1 1} {
    set contact [expr {$cmem_x + $side * 7.145}]
    set ring [expr {$cmem_x + $side * 7.715}]
    foreach y [list [expr {$cmem_y - 3.0}] [expr {$cmem_y + 3.0}]] {
        hwire locali $y $contact $ring 0.3
    }
}
set vss_y 3.0
mcon $cmem_ring_left $vss_y
via1 $cmem_ring_left $vss_y
via1 6.5 $vss_y
hwire metal2 $vss_y [stripe VSS] $cmem_ring_left 0.28
via2 [stripe VSS] $vss_y
via1 5.3 0.7
via2 5.3 0.7

# J path
via1 [dev MJS left] [expr {$mjs_y + 0.25}]
hwire metal2 [expr {$mjs_y + 0.25}] [stripe IB] [dev MJS left] 0.28
via2 [stripe IB] [expr {$mjs_y + 0.25}]
set jc_y [expr {$mjs_y - 0.3}]
via1 [dev MJS right] $jc_y
hwire metal2 $jc_y [dev MJC left] [dev MJS right] 0.28
vwire metal2 [dev MJC left] $mjc_y $jc_y 0.28
via1 [dev MJC left] $mjc_y
via1 [stripe VBC] [dev MJC pad]
via2 [stripe VBC] [dev MJC pad]
via1 $well_tap_x 7.0
via2 $well_tap_x 7.0

# INT: CINT top plate down to MSUB, MRST and the follower gate
set int_x [expr {$cint_left + 0.4 + 0.3}]
set int_y 8.6
square metal3 $int_x $int_y 0.6
# the leg stops on the edge of the top plate contact, which carries its own metal4
rect metal4 [expr {$int_x - 0.3}] [expr {$int_y - 0.3}] [expr {$int_x + 0.3}] [expr {$cint_y - 4.4}]
via3 $int_x $int_y
via2 $int_x $int_y
via1 $int_x $int_y
set int_low 6.5
vwire metal1 $int_x $int_low $int_y 0.3
hwire metal1 $int_low [dev MRST left] $int_x 0.3
vwire metal1 [dev MRST left] [expr {$mrst_y + 0.5}] $int_low 0.23
vwire metal1 [dev MSUB left] $int_low [expr {$msub_y - 0.5}] 0.23
set hop_y [expr {$mrst_y - 0.3}]
via1 [dev MRST left] $hop_y
vwire metal2 [dev MRST left] [dev MSF pad] $hop_y 0.28
hwire metal2 [dev MSF pad] [expr {[dev MRST left] - 0.14}] [dev MSF x] 0.32
via1 [dev MSF x] [dev MSF pad]

# reset level and readout
via1 [dev MRST right] [expr {$mrst_y + 0.3}]
hwire metal2 [expr {$mrst_y + 0.3}] [stripe VRST] [dev MRST right] 0.28
via2 [stripe VRST] [expr {$mrst_y + 0.3}]
hwire metal1 $mread_y [dev MSEL right] [dev MSF left] 0.3
set vdd_y [expr {$mread_y - 0.3}]
via1 [dev MSF right] $vdd_y
hwire metal2 $vdd_y [stripe VDD] [dev MSF right] 0.28
via2 [stripe VDD] $vdd_y
set col_y [expr {$mread_y + 0.3}]
via1 [dev MSEL left] $col_y
hwire metal2 $col_y [stripe COL] [dev MSEL left] 0.28
via2 [stripe COL] $col_y

# row lines on metal1 from their gates to the outer edge
foreach {name gated} {SELJ_N MJS SUB_N MSUB RST MRST SEL MSEL} {
    hwire metal1 [dev $gated pad] 0 [dev $gated x] 0.23
}

# PIXEL: LABELS
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
foreach name $stripe_names { pin $name metal3 [stripe $name] [expr {$pixel_height / 2.0}] }
foreach name $switch_names { pin $name metal2 0.2 [dict get $line_y $name] }
foreach {name gated} {SELJ_N MJS SUB_N MSUB RST MRST SEL MSEL} { pin $name metal1 0.2 [dev $gated pad] }
pin X metal2 $spine_x [expr {$x_line_y - 1.0}]
pin G metal1 [expr {$m1_x + 1.5}] $gate_line_y
pin INT metal1 $int_x [expr {$int_low + 0.5}]
pin MD metal1 [expr {([dev M1 right] + [dev M2 left]) / 2.0}] $memory_y
pin SF metal1 [expr {([dev MSEL right] + [dev MSF left]) / 2.0}] $mread_y
pin JC metal2 [dev MJC left] [expr {$jc_y - 0.5}]
select top cell
property FIXED_BBOX "0 0 [expr {round($pixel_width * 200)}] [expr {round($pixel_height * 200)}]"

# TILE: PLACEMENT
load pixel_tile -silent
select top cell
snap internal
set tile_width [expr {2 * $pixel_width}]
set tile_height [expr {2 * $pixel_height}]
# each pixel is mirrored so that its memory corner meets the tile centre
foreach {tag orientation x y} [list \
        00 0 0 0 \
        01 h $tile_width 0 \
        10 v 0 $tile_height \
        11 180 $tile_width $tile_height] {
    box 0 0 0 0
    if {$orientation eq "0"} {
        getcell pixel child 0 0 parent [um $x] [um $y]
    } else {
        getcell pixel $orientation child 0 0 parent [um $x] [um $y]
    }
    identify xpixel_$tag
    select clear
}

# TILE: LABELS
# every port label sits on a short piece of metal drawn in the top cell
proc tile_port {name layer x y width height} {
    rect $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
    pin $name $layer $x $y
}
foreach name {VDD VSS VRST VBC VCN} {
    tile_port $name metal3 [stripe $name] 0.5 $stripe_width 1.0
}
foreach column {0 1} {
    foreach name {COL IB} {
        set x [stripe $name]
        if {$column} { set x [expr {$tile_width - $x}] }
        tile_port ${name}_$column metal3 $x 0.5 $stripe_width 1.0
    }
}
proc mirror {row column x y} {
    global tile_width tile_height
    if {$column} { set x [expr {$tile_width - $x}] }
    if {$row} { set y [expr {$tile_height - $y}] }
    return [list $x $y]
}
foreach {row column} {0 0 1 0 0 1 1 1} {
    set tag $row$column
    lassign [mirror $row $column $spine_x [expr {$x_line_y - 1.0}]] x y
    tile_port X_$tag metal2 $x $y 0.28 0.4
    foreach name $switch_names {
        lassign [mirror $row $column 0.2 [dict get $line_y $name]] x y
        tile_port ${name}_$tag metal2 $x $y 0.4 $line_width
    }
    foreach {name gated} {SELJ_N MJS SUB_N MSUB RST MRST SEL MSEL} {
        lassign [mirror $row $column 0.2 [dev $gated pad]] x y
        tile_port ${name}_$tag metal1 $x $y 0.4 0.23
    }
}
select top cell
property FIXED_BBOX "0 0 [expr {round($tile_width * 200)}] [expr {round($tile_height * 200)}]"

# PORT ORDER
set ports {VDD VSS VRST VBC VCN COL_0 IB_0 COL_1 IB_1}
foreach tag {00 10 01 11} {
    foreach name {X RST SUB_N SAMP DUMF DUM0 DUM1 DUM2 DUM3 SELJ_N SEL} { lappend ports ${name}_$tag }
}
port makeall
set index 1
foreach name $ports {
    port $name index $index
    incr index
}

# OUTPUT
file mkdir $out_dir
cd $out_dir
select top cell
writeall force
gds write pixel_tile.gds
flatten pixel_tile_flat
load pixel_tile_flat
save pixel_tile_flat
quit -noprompt
