# FAIT discriminator layout, written to build/layout/discriminator.gds

source [file join [file dirname [info script]] lib.tcl]

load discriminator
box values 0 0 0 0

# metal4 strap with via3 onto the metal3 lines at each y in landings
proc strap {x y1 y2 landings} {
    vline metal4 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
    foreach y $landings {
        via 3 $x $y
    }
}

# Box over a device's strips, which on a pmos is narrower than the instance by the well margin
proc body {dev} {
    lassign $dev x y w l nf right top
    list $x $y [expr {[strip_x $dev $nf] + 0.15}] $top
}

# Dummy tied to one track: strips and gate. The tie reaches down over the strip ends, which on
# these widths stop short of the pad row.
proc tie_dummy {dev track} {
    lassign $dev x y w l nf
    connect $dev $track $track
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w + 0.2}] [expr {[strip_x $dev $nf] + 0.1}] [expr {$y + $w + 0.735}]
}

# generator parameters of a device with joined gates
proc joined {size} {
    lassign $size w l nf
    list w $w l $l nf $nf conn_gates 1
}

# First and last strip that a device's drain (or source) takes. The generator puts a drain on
# every even strip; a device turned half a turn has them on the strips nf - k instead.
proc strips {dev role {turned 0}} {
    set nf [lindex $dev 4]
    set odd [expr {$role eq "source"}]
    if {$turned && $nf % 2} {
        set odd [expr {!$odd}]
    }
    set first $odd
    set last [expr {$nf - ($nf + $odd) % 2}]
    list [strip_x $dev $first] [strip_x $dev $last]
}

proc last_gate {dev} { gate_x $dev [expr {[lindex $dev 4] - 1}] }

# connect for a device turned half a turn
proc connect_turned {dev drain_y source_y side} {
    if {[lindex $dev 4] % 2} {
        connect $dev $source_y $drain_y $side
    } else {
        connect $dev $drain_y $source_y $side
    }
}

# Lower left x of a device whose box starts offset from the axis on one side (-1 left, +1 right)
proc beside {cell side offset} {
    if {$side < 0} {
        return [expr {$::axis - $offset - [width $cell]}]
    }
    return [expr {$::axis + $offset}]
}

# Floorplan, bottom to top: tail, input cross-quad, the mirror row with the inverter's nmos, and
# in the well the pmos row with the inverter's pmos and the standby pull-up at its right end.
# Everything that carries left or right is drawn in mirror image about the axis, the pmos row in
# point symmetry about its centre, so that the two nets see the same wiring.
set ring 0.3
set margin 1.0
set gap 0.7
set strap_pitch 0.9

set unit [device sg13_lv_nmos {w 5 l 0.3 nf 1}]
set tail_cell [device sg13_lv_nmos {w 2 l 1 nf 8}]
set mirror_cell [device sg13_lv_nmos {w 3 l 0.2 nf 2 conn_gates 1}]
set invn_cell [device sg13_lv_nmos {w 1 l 0.13 nf 1}]

# pmos loads as w per finger, l, nf
set source {2.5 0.13 4}
set cross {2.5 0.13 7}
set diode {2.5 0.13 2}
set source_cell [device sg13_lv_pmos [joined $source]]
set cross_cell [device sg13_lv_pmos [joined $cross]]
set diode_cell [device sg13_lv_pmos [joined $diode]]
set dummy_cell [device sg13_lv_pmos {w 2.5 l 0.13 nf 1}]
set invp_cell [device sg13_lv_pmos {w 2 l 0.13 nf 1}]

# Offsets from the axis: the quad, four straps on each side of it, and the pmos row
set unit_pitch [expr {[width $unit] + $gap}]
set quad_half [expr {2*[width $unit] + 1.5*$gap}]
for {set i 0} {$i < 4} {incr i} {
    set strap_offset($i) [expr {$quad_half + 0.7 + $i*$strap_pitch}]
}
set source_offset [expr {$gap/2}]
set cross_offset [expr {$source_offset + [width $source_cell] + $gap}]
set diode_offset [expr {$cross_offset + [width $cross_cell] + $gap}]
set dummy_offset [expr {$diode_offset + [width $diode_cell] + $gap}]
set invp_offset [expr {$dummy_offset + [width $dummy_cell] + $gap}]
set decision_offset [expr {$invp_offset + [width $invp_cell] + 0.6}]

set left_extent [expr {max($dummy_offset + [width $dummy_cell], $strap_offset(3), [width $tail_cell]/2)}]
set right_extent [expr {max($decision_offset + 0.2, $strap_offset(3))}]
set axis [expr {$ring + $margin + $left_extent}]
set ring_right [expr {$axis + $right_extent + $margin + $ring}]

# The well overhangs the rings by 0.4, and the side ports run out to its edge
set cell_left -0.4
set cell_right [expr {$ring_right + 0.4}]

# Tail, centred on the axis
set xtail [mos xtail sg13_lv_nmos [expr {$axis - [width $tail_cell]/2}] [expr {$ring + $margin}] 2 1 8]
set y_tail_drain [expr {[centre_y $xtail] + 0.45}]
set y_tail_vss [expr {[centre_y $xtail] - 0.45}]

# Gate joins between the tail and the quad
set y_inn_join [expr {[top $xtail] + 1.5}]
set y_inp_join [expr {$y_inn_join + 0.6}]

# Cross-quad, dummies at the row ends: row 1 D A B D above row 2 D B A D.
# A is inp (drain left), B is inn (drain right). Drains take the outer strip of each unit.
set row2_y [expr {$y_inp_join + 0.5}]
set row1_y [expr {$row2_y + [height $unit] + $gap}]
set quad_x [expr {$axis - $quad_half}]
foreach {name col row} {xd1 0 1 xinpa 1 1 xinna 2 1 xd2 3 1 xd3 0 2 xinnb 1 2 xinpb 2 2 xd4 3 2} {
    set y [expr {$row == 1 ? $row1_y : $row2_y}]
    set dev($name) [mos $name sg13_lv_nmos [expr {$quad_x + $col*$unit_pitch}] $y 5 0.3 1]
}

# The two halves of the pair must share one centroid
lassign [centroid [list [body $dev(xinpa)] [body $dev(xinpb)]]] ax ay
require_centre "input pair inn" [list [body $dev(xinna)] [body $dev(xinnb)]] $ax $ay 0.001
require_centre "input pair" [list [body $dev(xinpa)] [body $dev(xinpb)] \
    [body $dev(xinna)] [body $dev(xinnb)]] $axis $ay 0.001

# Mirror row: the nmos mirror astride the axis, the inverter's nmos under its pmos
set mirror_y [expr {[top $dev(xd2)] + 0.8}]
set xmirrordiode [mos_joined xmirrordiode sg13_lv_nmos [beside $mirror_cell -1 $source_offset] $mirror_y 3 0.2 2]
set xmirrorout [mos_joined xmirrorout sg13_lv_nmos [beside $mirror_cell 1 $source_offset] $mirror_y 3 0.2 2]
set y_mirror_row [centre_y $xmirrordiode]
set y_mirror_drain [expr {$y_mirror_row + 0.5}]
set y_mirror_vss [expr {$y_mirror_row - 0.5}]

# Substrate ring around the nmos, its top side under the well
set ptap_top [expr {[top $xmirrordiode] + $margin}]
tap p 0 0 $ring_right $ring
tap p 0 $ptap_top $ring_right [expr {$ptap_top + $ring}]
tap p 0 0 $ring [expr {$ptap_top + $ring}]
tap p [expr {$ring_right - $ring}] 0 $ring_right [expr {$ptap_top + $ring}]

# Pmos row: dummy, diode, cross, source on the left, and the same turned half a turn on the right
set ntap_bottom [expr {$ptap_top + $ring + 1.4}]
set pmos_y [expr {$ntap_bottom + $ring + $margin}]
set xdummyleft [mos xdummyleft sg13_lv_pmos [beside $dummy_cell -1 $dummy_offset] $pmos_y 2.5 0.13 1]
set xdiodeleft [mos_joined xdiodeleft sg13_lv_pmos [beside $diode_cell -1 $diode_offset] $pmos_y {*}$diode]
set xcrossleft [mos_joined xcrossleft sg13_lv_pmos [beside $cross_cell -1 $cross_offset] $pmos_y {*}$cross]
set xsourceleft [mos_joined xsourceleft sg13_lv_pmos [beside $source_cell -1 $source_offset] $pmos_y {*}$source]
set xsourceright [mos_joined xsourceright sg13_lv_pmos [beside $source_cell 1 $source_offset] $pmos_y {*}$source]
set xcrossright [mos_joined xcrossright sg13_lv_pmos [beside $cross_cell 1 $cross_offset] $pmos_y {*}$cross]
set xdioderight [mos_joined xdioderight sg13_lv_pmos [beside $diode_cell 1 $diode_offset] $pmos_y {*}$diode]
set xdummyright [mos xdummyright sg13_lv_pmos [beside $dummy_cell 1 $dummy_offset] $pmos_y 2.5 0.13 1]
set y_pmos [centre_y $xdiodeleft]
set xinvp [mos xinvp sg13_lv_pmos [beside $invp_cell 1 $invp_offset] [expr {$y_pmos - 1.37}] 2 0.13 1]

# Each matched pair lies point-symmetric about the row's centre
require_centre "diodes" [list [body $xdiodeleft] [body $xdioderight]] $axis $y_pmos 0.001
require_centre "cross-coupled pair" [list [body $xcrossleft] [body $xcrossright]] $axis $y_pmos 0.001

# Inverter nmos, strips under the pmos strips, centred on the mirror row's vss track
set xinvn [mos xinvn sg13_lv_nmos [lindex $xinvp 0] [expr {$y_mirror_vss - 0.87}] 1 0.13 1]

# Well ring and well
set ntap_top [expr {[top $xdiodeleft] + $margin}]
tap n 0 $ntap_bottom $ring_right [expr {$ntap_bottom + $ring}]
tap n 0 $ntap_top $ring_right [expr {$ntap_top + $ring}]
tap n 0 $ntap_bottom $ring [expr {$ntap_top + $ring}]
tap n [expr {$ring_right - $ring}] $ntap_bottom $ring_right [expr {$ntap_top + $ring}]
rect nwell $cell_left [expr {$ntap_bottom - 0.4}] $cell_right [expr {$ntap_top + $ring + 0.4}]

# Tail: drains to the track above, sources to vss, gates along the bottom to vbn at the left edge
hline metal3 [expr {[strip_x $xtail 0] - 0.2}] [expr {[strip_x $xtail 8] + 0.2}] $y_tail_drain 0.3
hline metal3 0 $ring_right $y_tail_vss 0.3
to_tie 0.15 $y_tail_vss
to_tie [expr {$ring_right - 0.15}] $y_tail_vss
connect $xtail $y_tail_drain $y_tail_vss bottom
set y_vbn [pad_y $xtail bottom]
hline metal3 $cell_left [expr {[gate_x $xtail 7] + 0.15}] $y_vbn 0.3

# Quad rows: drains at the centre +1.2, tail -0.2, dummies' vss -1.4. Each half's drain runs
# out to a strap on its own side in row 1 and on the far side in row 2, so the two diagonals
# never share a track.
foreach row {1 2} {
    if {$row == 1} {
        lassign [list $dev(xinpa) $dev(xinna) $dev(xd1) $dev(xd2)] left_unit right_unit end1 end2
        set outer 2
    } else {
        lassign [list $dev(xinpb) $dev(xinnb) $dev(xd3) $dev(xd4)] left_unit right_unit end1 end2
        set outer 1
    }
    set yc [centre_y $left_unit]
    set y_drain [expr {$yc + 1.2}]
    set y_tail [expr {$yc - 0.2}]
    set y_vss [expr {$yc - 1.4}]
    set row_tail($row) $y_tail
    set row_drain($row) $y_drain

    if {$row == 1} {
        set x_left_strap [expr {$axis - $strap_offset($outer)}]
        set x_right_strap [expr {$axis + $strap_offset($outer)}]
        connect $left_unit $y_drain $y_tail
        connect $right_unit $y_tail $y_drain
        hline metal3 [expr {$x_left_strap - 0.25}] [expr {[strip_x $left_unit 0] + 0.2}] $y_drain 0.3
        hline metal3 [expr {[strip_x $right_unit 1] - 0.2}] [expr {$x_right_strap + 0.25}] $y_drain 0.3
    } else {
        set x_left_strap [expr {$axis + $strap_offset($outer)}]
        set x_right_strap [expr {$axis - $strap_offset($outer)}]
        connect $left_unit $y_tail $y_drain
        connect $right_unit $y_drain $y_tail
        hline metal3 [expr {[strip_x $left_unit 1] - 0.2}] [expr {$x_left_strap + 0.25}] $y_drain 0.3
        hline metal3 [expr {$x_right_strap - 0.25}] [expr {[strip_x $right_unit 0] + 0.2}] $y_drain 0.3
    }
    set left_strap($row) $x_left_strap
    set right_strap($row) $x_right_strap
    set inner [expr {$axis - [strip_x $dev(xinpa) 1]}]
    hline metal3 [expr {$axis - $inner - 0.2}] [expr {$axis + $inner + 0.2}] $y_tail 0.3
    hline metal3 0 $ring_right $y_vss 0.3
    to_tie 0.15 $y_vss
    to_tie [expr {$ring_right - 0.15}] $y_vss
    tie_dummy $end1 $y_vss
    tie_dummy $end2 $y_vss
}

# Tail strap on the axis
strap $axis $y_tail_drain $row_tail(1) [list $y_tail_drain $row_tail(2) $row_tail(1)]
name tail metal4 $axis [expr {($y_tail_drain + $row_tail(2))/2}]

# Quad gates: row 1 on its top pads, row 2 on its bottom pads, each half out to its side of the
# quad in row 1 and to the far side in row 2, then joined under the quad
set y_row1_gate [pad_y $dev(xinpa) top]
set y_row2_gate [pad_y $dev(xinpb) bottom]
connect $dev(xinpa) "" "" top
connect $dev(xinna) "" "" top
connect $dev(xinpb) "" "" bottom
connect $dev(xinnb) "" "" bottom
set x_inp_outer [expr {$axis - $strap_offset(3)}]
set x_inn_outer [expr {$axis + $strap_offset(3)}]
set x_inp_inner [expr {$axis + $strap_offset(0)}]
set x_inn_inner [expr {$axis - $strap_offset(0)}]
hline metal3 [expr {$x_inp_outer - 0.25}] [expr {[gate_x $dev(xinpa) 0] + 0.15}] $y_row1_gate 0.3
hline metal3 [expr {[gate_x $dev(xinna) 0] - 0.15}] [expr {$x_inn_outer + 0.25}] $y_row1_gate 0.3
hline metal3 [expr {[gate_x $dev(xinpb) 0] - 0.15}] [expr {$x_inp_inner + 0.25}] $y_row2_gate 0.3
hline metal3 [expr {$x_inn_inner - 0.25}] [expr {[gate_x $dev(xinnb) 0] + 0.15}] $y_row2_gate 0.3
hline metal3 [expr {$x_inp_outer - 0.25}] [expr {$x_inp_inner + 0.25}] $y_inp_join 0.3
hline metal3 [expr {$x_inn_inner - 0.25}] [expr {$x_inn_outer + 0.25}] $y_inn_join 0.3
strap $x_inp_outer $y_inp_join $y_row1_gate [list $y_inp_join $y_row1_gate]
strap $x_inp_inner $y_inp_join $y_row2_gate [list $y_inp_join $y_row2_gate]
strap $x_inn_outer $y_inn_join $y_row1_gate [list $y_inn_join $y_row1_gate]
strap $x_inn_inner $y_inn_join $y_row2_gate [list $y_inn_join $y_row2_gate]

# Inputs down to the bottom edge
set x_inp_port [expr {$axis - 1.5}]
set x_inn_port [expr {$axis + 1.5}]
strap $x_inp_port 0 $y_inp_join [list $y_inp_join]
strap $x_inn_port 0 $y_inn_join [list $y_inn_join]

# Pmos row tracks: on the left half vdd at the centre -0.6 and drains +0.6, on the right half the
# other way round. Left runs along the top pads from the left diode to the right cross-coupled
# device, right along the bottom pads from the left cross-coupled device to the right diode, so
# the cross-coupling needs no crossing.
set y_left [pad_y $xdiodeleft top]
set y_right [pad_y $xdiodeleft bottom]
set y_vdd_left [expr {$y_pmos - 0.6}]
set y_vdd_right [expr {$y_pmos + 0.6}]
set y_drain_left [expr {$y_pmos + 0.6}]
set y_drain_right [expr {$y_pmos - 0.6}]

# left half: even strips drain, odd strips vdd
connect $xdiodeleft $y_drain_left $y_vdd_left top
connect $xcrossleft $y_drain_left $y_vdd_left bottom
connect $xsourceleft $y_drain_left $y_vdd_left top
tie_dummy $xdummyleft $y_vdd_left
# right half: turned half a turn
connect_turned $xsourceright $y_drain_right $y_vdd_right bottom
connect_turned $xcrossright $y_drain_right $y_vdd_right top
connect_turned $xdioderight $y_drain_right $y_vdd_right bottom
tie_dummy $xdummyright $y_vdd_right

hline metal3 [expr {[gate_x $xdiodeleft 0] - 0.15}] [expr {[last_gate $xcrossright] + 0.15}] $y_left 0.3
hline metal3 [expr {[gate_x $xcrossleft 0] - 0.15}] [expr {[last_gate $xdioderight] + 0.15}] $y_right 0.3
hline metal3 [expr {[lindex [strips $xdiodeleft drain] 0] - 0.2}] [expr {[lindex [strips $xcrossleft drain] 1] + 0.2}] $y_drain_left 0.3
hline metal3 [expr {[lindex [strips $xcrossright drain 1] 0] - 0.2}] [expr {[lindex [strips $xdioderight drain 1] 1] + 0.2}] $y_drain_right 0.3
hline metal3 0 [expr {[lindex [strips $xsourceleft source] 1] + 0.2}] $y_vdd_left 0.3
hline metal3 [expr {[lindex [strips $xsourceright source 1] 0] - 0.2}] $ring_right $y_vdd_right 0.3
to_tie 0.15 $y_vdd_left
to_tie [expr {$ring_right - 0.15}] $y_vdd_right

# diode connections in the gap between each diode and its cross-coupled neighbour
set x_diode_left [expr {([right $xdiodeleft] + [lindex $xcrossleft 0])/2 - 0.155}]
set x_diode_right [expr {2*$axis - $x_diode_left}]
vline metal3 $x_diode_left $y_drain_left $y_left 0.3
vline metal3 $x_diode_right $y_right $y_drain_right 0.3

# Quad drains up to the pmos row. Right's straps run on to the height of left's, so that both
# nets get the same length of metal4 and each crosses the other's line once.
foreach row {1 2} {
    strap $left_strap($row) $row_drain($row) $y_left [list $row_drain($row) $y_left]
    strap $right_strap($row) $row_drain($row) $y_left [list $row_drain($row) $y_right]
}
name left metal4 $left_strap(1) $y_mirror_row
name right metal4 $right_strap(1) $y_mirror_row

# Single-ended stage: the source drains down to the mirror row
lassign [strips $xsourceleft drain] x1 x2
hline metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y_drain_left 0.3
lassign [strips $xsourceright drain 1] x1 x2
hline metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y_drain_right 0.3
connect $xmirrordiode $y_mirror_drain $y_mirror_vss top
connect $xmirrorout $y_mirror_drain $y_mirror_vss top
set y_mirror_gate [pad_y $xmirrordiode top]
hline metal3 [expr {[gate_x $xmirrordiode 0] - 0.15}] [expr {[gate_x $xmirrorout 1] + 0.15}] $y_mirror_gate 0.3
hline metal3 [expr {[strip_x $xmirrordiode 0] - 0.2}] [expr {[strip_x $xmirrordiode 2] + 0.2}] $y_mirror_drain 0.3
vline metal3 [gate_x $xmirrordiode 0] $y_mirror_drain $y_mirror_gate 0.3
hline metal3 0 [expr {[strip_x $xmirrorout 1] + 0.2}] $y_mirror_vss 0.3
to_tie 0.15 $y_mirror_vss
set x_mirror [strip_x $xmirrordiode 1]
set x_decision [strip_x $xmirrorout 1]
strap $x_mirror $y_mirror_gate $y_drain_left [list $y_mirror_gate $y_drain_left]
strap $x_decision $y_mirror_drain $y_drain_right [list $y_mirror_drain $y_drain_right]
name decision metal4 $x_decision [expr {($ptap_top + $ntap_bottom)/2}]

# Output inverter. decision runs on along the mirror row's drain track, drops to the nmos gate and
# rises on a strap right of the pair to the pmos gate, out rises on the strip line.
set x_invert_decision [expr {$axis + $decision_offset}]
hline metal3 [expr {[strip_x $xmirrorout 0] - 0.2}] [expr {$x_invert_decision + 0.25}] $y_mirror_drain 0.3
connect $xinvn "" "" top
vline metal3 [gate_x $xinvn 0] [expr {[pad_y $xinvn top] - 0.15}] $y_mirror_drain 0.3
set x_out [strip_x $xinvn 0]
via 2 $x_out $y_mirror_vss
rect metal3 [expr {$x_out - 0.14}] [expr {$y_mirror_vss - 0.3}] [expr {$x_out + 0.14}] [expr {$y_mirror_vss + 0.3}]
via 2 [strip_x $xinvn 1] $y_mirror_vss
hline metal3 [expr {[strip_x $xinvn 1] - 0.14}] $ring_right $y_mirror_vss 0.3
to_tie [expr {$ring_right - 0.15}] $y_mirror_vss
connect $xinvp $y_drain_right $y_vdd_right bottom
set y_invp_gate [pad_y $xinvp bottom]
hline metal3 [expr {[gate_x $xinvp 0] - 0.15}] [expr {$x_invert_decision + 0.14}] $y_invp_gate 0.3
strap $x_invert_decision $y_mirror_drain $y_invp_gate [list $y_mirror_drain $y_invp_gate]
hline metal3 [expr {$x_out - 0.2}] $cell_right $y_drain_right 0.3
strap $x_out $y_mirror_vss $y_drain_right [list $y_mirror_vss $y_drain_right]

# Standby pull-up right of the inverter's pmos. Its drain sits under the decision strap's landing
# on the pmos gate line, so decision gains no wire, its source runs to the well ring, and its
# gate rises over the out line to sbb.
set sbd_cell [device sg13_lv_pmos {w 0.5 l 0.13 nf 1 viagate 0}]
set sbd_inset [expr {([width $sbd_cell] - 0.51 - 0.3)/2}]
set xsbd [narrow_switch xsbd sg13_lv_pmos [expr {$x_invert_decision - 0.15 - $sbd_inset}] [expr {$y_invp_gate - 0.62}]]
set x_sbd_source [strip_x $xsbd 1]
set x_sbd_gate [gate_x $xsbd 0]
via 2 $x_invert_decision $y_invp_gate
via 2 $x_sbd_source $y_invp_gate
hline metal3 [expr {$x_sbd_source - 0.14}] $ring_right $y_invp_gate 0.3
to_tie [expr {$ring_right - 0.15}] $y_invp_gate
set y_sbb [expr {$y_drain_right + 0.6}]
vline metal2 $x_sbd_gate [expr {$y_invp_gate + 1.0}] [expr {$y_sbb + 0.15}] 0.28
via 2 $x_sbd_gate $y_sbb
hline metal3 [expr {$x_sbd_gate - 0.15}] $cell_right $y_sbb 0.3

# Ports
pin vdd metal1 [expr {$ring_right/2}] [expr {$ntap_top + $ring/2}]
pin vss metal1 [expr {$ring_right/2}] [expr {$ring/2}]
pin inp metal4 $x_inp_port 0.1
pin inn metal4 $x_inn_port 0.1
pin vbn metal3 [expr {$cell_left + 0.15}] $y_vbn
pin out metal3 [expr {$cell_right - 0.15}] $y_drain_right
pin sbb metal3 [expr {$cell_right - 0.15}] $y_sbb

write_gds discriminator
quit -noprompt
