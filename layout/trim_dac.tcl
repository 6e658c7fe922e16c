# FAIT trim DAC layout, written to build/layout/trim_dac.gds

source [file join [file dirname [info script]] lib.tcl]

load trim_dac
box values 0 0 0 0

set ring 0.3
set margin 1.0
set strap_pitch 1.0

# Unit array
# One row a line, bottom to top: 0 to 4 a unit of that bit, h the half-unit cell, d a dummy
# unit and D a dummy of the half-unit's size. Every bit is mirrored about the centre column
# and about the centre row, with bit 0 at the centre itself.
set array_rows {
    {d d d d d d d d d d}
    {d 4 3 4 d 4 3 4 d}
    {d 3 4 2 D 2 4 3 d}
    {d 4 4 1 0 1 4 4 d}
    {d 3 4 2 h 2 4 3 d}
    {d 4 3 4 d 4 3 4 d}
    {d d d d d d d d d d}
}
set centre_row 3

set unit_w 1
set unit_l 3.5
set half_l 7
set unit [device sg13_lv_nmos [list w $unit_w l $unit_l nf 1]]
set half [device sg13_lv_nmos [list w $unit_w l $half_l nf 1]]
set unit_gap 0.7
set pitch [expr {[width $unit] + $unit_gap}]
set unit_h [height $unit]

# Tail tracks above each row, one for every tail that the row holds
set tracks_max 4
set track_pitch 0.6
set row_pitch [expr {$unit_h + $tracks_max*$track_pitch + 0.2}]

set x_vbn [expr {$ring + 0.7}]
set slots_max [tcl::mathfunc::max {*}[lmap row $array_rows {
    llength [string map {D {D D} h {h h}} $row]
}]]
set array_left [expr {$x_vbn + $margin}]
set x_centre [expr {$array_left + ($slots_max*$pitch - $unit_gap)/2}]
set array_bottom [expr {$ring + $margin}]
set y_centre [expr {$array_bottom + $centre_row*$row_pitch + $unit_h/2}]

# tails that a row holds, in track order from the row up
proc tail_order {row} {
    set tails {}
    foreach kind {4 3 2 1 0 h} {
        if {[lsearch -exact $row $kind] >= 0} { lappend tails t$kind }
    }
    return $tails
}

# Placement
array set count {0 0 1 0 2 0 3 0 4 0}
set letters abcdefghijklmnop
set units {}
set dummies {}
set dummy_count 0
set row_index 0
foreach row $array_rows {
    set y [expr {$array_bottom + $row_index*$row_pitch}]
    set slots [llength [string map {D {D D} h {h h}} $row]]
    set x [expr {$x_centre - ($slots*$pitch - $unit_gap)/2}]
    foreach kind $row {
        set cell [expr {$kind in {h D} ? $half : $unit}]
        set l [expr {$kind in {h D} ? $half_l : $unit_l}]
        set span [expr {$kind in {h D} ? 2 : 1}]
        # a double slot keeps its neighbours on the unit grid
        set x_device [expr {$x + ($span*$pitch - $unit_gap - [width $cell])/2}]
        if {$kind in {d D}} {
            set name xd[incr dummy_count]
        } elseif {$kind eq "h"} {
            set name xsh
        } else {
            set name xs$kind[string index $letters $count($kind)]
            incr count($kind)
        }
        set dev [mos $name sg13_lv_nmos $x_device $y $unit_w $l 1]
        if {$kind in {d D}} {
            lappend dummies [list $dev $row_index]
        } else {
            lappend units [list $name $kind $dev $row_index]
        }
        set x [expr {$x + $span*$pitch}]
    }
    set row_x($row_index) [list [expr {$x_centre - ($slots*$pitch - $unit_gap)/2}] [expr {$x - $unit_gap}]]
    incr row_index
}
set array_right [expr {$x_centre + ($slots_max*$pitch - $unit_gap)/2}]
set array_top [expr {$array_bottom + ([llength $array_rows] - 1)*$row_pitch + $unit_h}]

# Centroids
# Every bit is mirrored about both centre lines on the 5 nm database grid, so any offset beyond
# one grid step is a placement error. The half-unit cell cannot share the centre with bit 0 and
# sits one row above it, so it is allowed that row pitch on top.
set grid 0.005
foreach bit {0 1 2 3 4} {
    set boxes {}
    foreach unit_entry $units {
        lassign $unit_entry name kind dev
        if {$kind eq $bit} { lappend boxes [dev_box $dev] }
    }
    require_centre "bit $bit" $boxes $x_centre $y_centre $grid
}
foreach unit_entry $units {
    lassign $unit_entry name kind dev
    if {$kind eq "h"} {
        require_centre "half unit" [list [dev_box $dev]] $x_centre $y_centre [expr {$row_pitch + $grid}]
    }
}

# Row wiring: vbn on the bottom gate pads, vss across the strips at the source band, and each
# drain up to its own tail track on a metal4 riser
proc band_vss {dev} { expr {[lindex $dev 1] + 0.64} }
proc band_drain {dev} { expr {[lindex $dev 1] + 1.15} }

proc track_y {row_index track} {
    expr {$::array_bottom + $row_index*$::row_pitch + $::unit_h + 0.01 + $track*$::track_pitch}
}

proc drain_to {dev row_index track} {
    set x [strip_x $dev 0]
    set y [band_drain $dev]
    set y_track [track_y $row_index $track]
    via 2 $x $y
    rect metal3 [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
    via 3 $x $y
    vline metal4 $x [expr {$y - 0.15}] [expr {$y_track + 0.15}] 0.3
    via 3 $x $y_track
}

# vss and vbn lines
set row_index 0
foreach row $array_rows {
    set y [expr {$array_bottom + $row_index*$row_pitch}]
    lassign $row_x($row_index) row_left row_right
    set y_vss [expr {$y + 0.64}]
    hline metal3 0 $row_right $y_vss 0.3
    to_tie 0.15 $y_vss
    if {[llength [tail_order $row]]} {
        hline metal3 [expr {$x_vbn - 0.2}] $row_right [expr {$y + 0.15}] 0.26
        via 3 $x_vbn [expr {$y + 0.15}]
        set track_of($row_index) [tail_order $row]
    }
    incr row_index
}

# devices onto them
foreach dummy_entry $dummies {
    lassign $dummy_entry dev row_index
    dummy $dev [band_vss $dev]
}
foreach unit_entry $units {
    lassign $unit_entry name kind dev row_index
    connect $dev "" [band_vss $dev] bottom
    drain_to $dev $row_index [lsearch -exact $track_of($row_index) t$kind]
}

# vbn strap to the bottom edge
set active_rows [lsort -integer [array names track_of]]
vline metal4 $x_vbn 0 [expr {$array_bottom + [lindex $active_rows end]*$row_pitch + 0.35}] 0.4

# Tail straps right of the array, all of one length
set tails {t4 t3 t2 t1 t0 th}
set x_strap [expr {$array_right + $margin}]
foreach tail $tails {
    set strap($tail) $x_strap
    set x_strap [expr {$x_strap + $strap_pitch}]
}

# Inverter devices are drawn without strip vias, because at these widths the generator puts
# them too close to the gate contacts, and the strips are wired on metal1. The nmos gate
# contacts also move out for Metal1 space, and both gate pads are lengthened for Metal2 area.
set n_params {w 0.3 l 0.13 nf 1 viasrc 0 viadrn 0 gate_to_polycont 0.26}
set p_params {w 0.6 l 0.13 nf 1 viasrc 0 viadrn 0}
proc driver_mos {name kind x y params} {
    set cell [device $kind $params]
    lassign [place $cell $name $x $y ll] x1 y1 x2 y2
    set l [dict get $params l]
    set inset [expr {([width $cell] - ($l + 0.38) - 0.3)/2}]
    set dev [list [expr {$x + $inset}] $y [dict get $params w] $l 1 $x2 $y2]
    set gx [gate_x $dev 0]
    rect metal2 [expr {$gx - 0.14}] [expr {$y - 0.225}] [expr {$gx + 0.14}] [expr {$y + 0.295}]
    rect metal2 [expr {$gx - 0.14}] [expr {$y2 - 0.295}] [expr {$gx + 0.14}] [expr {$y2 + 0.225}]
    return $dev
}

# Steering pairs and bit drivers, one row a bit from the bottom. The pair's sources meet in the
# middle on a metal2 bridge, ion and iop leave from the outer strips onto straps that run over
# every row, and each bit's tail goes to its strap on metal5, clear of the array's tracks.
set steer_w {4 4 3 2 2 1 1 1 0 1 h 1}
set steer_cell [device sg13_lv_nmos {w 1 l 0.13 nf 1}]
set x_a [expr {$x_strap - $strap_pitch + 1.2}]
set steer_gap 0.8
set x_b [expr {$x_a + [width $steer_cell] + $steer_gap}]
set x_ptap [expr {$x_b + [width $steer_cell] + 1.2}]
set x_n [expr {$x_ptap + 0.7}]
set np_gap 1.1
set x_p [expr {$x_n + [width [device sg13_lv_nmos $n_params]] + $np_gap}]
set x_ntap [expr {$x_p + [width [device sg13_lv_pmos $p_params]] + 0.1}]

set y $array_bottom
set y_tail_lines {}
foreach {bit w} $steer_w {
    set port [expr {$bit eq "h" ? "half" : "b$bit"}]
    set xa [mos xa$bit sg13_lv_nmos $x_a $y $w 0.13 1]
    set xb [mos xb$bit sg13_lv_nmos $x_b $y $w 0.13 1]
    set xn [driver_mos xn$bit sg13_lv_nmos $x_n $y $n_params]
    set xp [driver_mos xp$bit sg13_lv_pmos $x_p $y $p_params]
    set yc [expr {$y + 0.87}]
    lappend ion_points [list [strip_x $xa 0] $yc]
    lappend iop_points [list [strip_x $xb 1] $yc]
    stack23 [strip_x $xa 0] $yc
    stack23 [strip_x $xb 1] $yc

    # tail: bridge, riser and metal5 to its strap
    rect metal2 [expr {[strip_x $xa 1] - 0.1}] [expr {$y + 0.505}] [expr {[strip_x $xb 0] + 0.1}] [expr {$y + 0.8}]
    set x_mid [expr {([strip_x $xa 1] + [strip_x $xb 0])/2}]
    set y_tail [expr {$y + $w + 1.1}]
    via 2 $x_mid [expr {$y + 0.65}]
    vline metal3 $x_mid [expr {$y + 0.5}] [expr {$y_tail + 0.2}] 0.4
    stack $x_mid $y_tail 3 5
    hline metal5 [expr {$strap(t$bit) - 0.2}] [expr {$x_mid + 0.2}] $y_tail 0.4
    via 4 $strap(t$bit) $y_tail
    lappend y_tail_lines $y_tail

    # bit in on the bottom gate pads, from the right edge
    set y_bit [pad_y $xa bottom]
    hline metal3 [expr {[gate_x $xa 0] - 0.2}] $x_ntap $y_bit 0.26
    foreach dev [list $xa $xn $xp] {
        via 2 [gate_x $dev 0] $y_bit
    }
    set y_port($port) $y_bit

    # inverter: drains on a metal1 bridge, up to the top gate pad of xb
    set y_bridge_low [expr {$y + 0.48}]
    set y_bridge_high [expr {$y + 0.64}]
    rect metal1 [expr {[strip_x $xn 1] + 0.1}] $y_bridge_low [expr {[strip_x $xp 0] - 0.1}] $y_bridge_high
    set x_out [expr {([strip_x $xn 1] + [strip_x $xp 0])/2}]
    set y_out [expr {$y + 1.2}]
    vline metal1 $x_out $y_bridge_low [expr {$y_out + 0.2}] 0.3
    stack $x_out $y_out 1 3
    set y_gate_b [pad_y $xb top]
    vline metal3 $x_out [expr {$y_out - 0.2}] [expr {$y_gate_b + 0.13}] 0.4
    hline metal3 [expr {[gate_x $xb 0] - 0.2}] [expr {$x_out + 0.2}] $y_gate_b 0.26
    via 2 [gate_x $xb 0] $y_gate_b

    # sources onto the tap strips
    rect metal1 [expr {$x_ptap + 0.3}] $y_bridge_low [strip_x $xn 0] $y_bridge_high
    rect metal1 [strip_x $xp 1] [expr {$y + 0.44}] $x_ntap [expr {$y + 0.65}]

    set y [expr {$y + $w + 1.6}]
}
set steer_top $y

# Outline
set core_top [expr {max($array_top, $steer_top)}]
set ring_top [expr {$core_top + $margin}]
set ring_right [expr {$x_ntap + 0.3 + 0.45 + 1.0}]

# Straps: tails over the height of the array and the steering rows, ion and iop to the top edge
set y_strap_low [expr {min([track_y [lindex $active_rows 0] 0], [lindex $y_tail_lines 0]) - 0.2}]
set y_strap_high [expr {max([track_y [lindex $active_rows end] [expr {$tracks_max - 1}]], [lindex $y_tail_lines end]) + 0.2}]
foreach tail $tails {
    vline metal4 $strap($tail) $y_strap_low $y_strap_high 0.4
}

# Tail tracks start at the row's left end whatever units they serve, so that each tail has the
# whole row's length in every row it appears in
set row_index 0
foreach row $array_rows {
    if {[info exists track_of($row_index)]} {
        set track 0
        foreach tail $track_of($row_index) {
            set y_track [track_y $row_index $track]
            hline metal3 [lindex $row_x($row_index) 0] [expr {$strap($tail) + 0.2}] $y_track 0.3
            via 3 $strap($tail) $y_track
            incr track
        }
    }
    incr row_index
}

set y_ion_low [expr {[lindex $ion_points 0 1] - 0.2}]
vline metal4 [lindex $ion_points 0 0] $y_ion_low [expr {$ring_top + 0.15}] 0.3
vline metal4 [lindex $iop_points 0 0] $y_ion_low [expr {$ring_top + 0.15}] 0.3

# Substrate ring, tie strip along the drivers and the well with its tap
tap p 0 0 [expr {$ring_right + 0.15}] 0.3
tap p 0 [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p 0 0 0.3 [expr {$ring_top + 0.15}]
tap p [expr {$ring_right - 0.15}] 0 [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p $x_ptap 0 [expr {$x_ptap + 0.3}] [expr {$ring_top + 0.15}]
set well_low [expr {$array_bottom - 0.2}]
set well_high [expr {$steer_top - 0.4}]
tap n $x_ntap $well_low [expr {$x_ntap + 0.3}] $well_high
rect nwell $x_p [expr {$well_low - 0.3}] [expr {$x_ntap + 0.3 + 0.45}] [expr {$well_high + 0.3}]

# vdd up to the top edge
set x_vdd [expr {$x_ntap + 0.15}]
stack $x_vdd [expr {$well_high - 0.3}] 1 3
vline metal3 $x_vdd [expr {$well_high - 0.5}] [expr {$ring_top + 0.15}] 0.4

# Ports, bits at the right edge
foreach port {b0 b1 b2 b3 b4 half} {
    hline metal3 [expr {$x_ntap - 0.1}] [expr {$ring_right + 0.15}] $y_port($port) 0.26
    pin $port metal3 [expr {$ring_right - 0.2}] $y_port($port)
}
pin vdd metal3 $x_vdd [expr {$ring_top - 0.2}]
pin vss metal3 0.6 [expr {$array_bottom + 0.64}]
pin vbn metal4 $x_vbn 0.3
pin ion metal4 [lindex $ion_points 0 0] [expr {$ring_top - 0.2}]
pin iop metal4 [lindex $iop_points 0 0] [expr {$ring_top - 0.2}]
foreach tail $tails {
    name $tail metal4 $strap($tail) [expr {($y_strap_low + $y_strap_high)/2}]
}

write_gds trim_dac
quit -noprompt
