# FAIT drawing primitives, sourced by every block script (all figures in um)

set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cuts {via1 via2 via3 via4 via5 via6}

proc um {value} { format %.3fum $value }

# painting
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width/2.0}] [expr {max($x1, $x2)}] [expr {$y + $width/2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width/2.0}] [expr {min($y1, $y2)}] [expr {$x + $width/2.0}] [expr {max($y1, $y2)}]
}

# wire of one width along a Manhattan path of points, square ends
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# vias
# One cut of a level (1 is Metal1 to Metal2) centred on x y. With e above zero the metals on
# both sides are painted too, grown by e; with e zero Magic's contact tile carries them.
proc via {level x y {w 0.2} {h 0.2} {e 0}} {
    set x1 [expr {$x - $w/2.0}]
    set y1 [expr {$y - $h/2.0}]
    set x2 [expr {$x + $w/2.0}]
    set y2 [expr {$y + $h/2.0}]
    if {$e > 0} {
        foreach m [lrange $::metals [expr {$level - 1}] $level] {
            rect $m [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
        }
    }
    rect [lindex $::cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
}

# via stack at a point from metal lo up to metal hi, with landing pads for each level
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level < 5} {
            via $level $x $y 0.2 0.2 0.1
        } else {
            # TopVia1 needs 0.42 of TopMetal1 around it and TopMetal1 at least 1.64 wide
            via $level $x $y 0.8 0.8 0.06
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        }
    }
}

# kit devices
# A device cell from the kit's generator, drawn once for each set of parameters. Its bounding
# box about its own origin is kept, so that callers place neighbours from its size.
proc device {kind params} {
    set name [string map {. p - m} "${kind}_[join [dict values $params] _]"]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { return $name }
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params {doports 0}]
    popstack
    measure $name
    return $name
}

# bounding box of a cell about its origin, for cells read from a library too
proc measure {cell} {
    if {[info exists ::bbox($cell)]} { return $::bbox($cell) }
    pushstack $cell
    select top cell
    set ::bbox($cell) [lmap v [box values] {expr {$v}}]
    popstack
    return $::bbox($cell)
}

proc width {cell} { lassign [measure $cell] x1 y1 x2 y2; expr {$x2 - $x1} }
proc height {cell} { lassign [measure $cell] x1 y1 x2 y2; expr {$y2 - $y1} }

# Instance of a cell with its origin (at = origin) or its lower left corner (at = ll) on x y.
# Returns the instance's box in the parent.
proc place {cell name x y {at origin} {orient 0}} {
    lassign [measure $cell] x1 y1 x2 y2
    if {$at eq "ll"} {
        set x [expr {$x - $x1}]
        set y [expr {$y - $y1}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
    identify $name
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# Multi-finger MOS from the generator with its lower left corner at x y, returned as
# {x y w l nf right top}, x being its first strip's outer edge, which lies inside the box on a
# pmos by the well's margin
proc mos {name kind x y w l nf} {
    set cell [device $kind [list w $w l $l nf $nf]]
    lassign [place $cell $name $x $y ll] x1 y1 x2 y2
    set inset [expr {([width $cell] - $nf*($l + 0.38) - 0.3)/2}]
    set dev [list [expr {$x + $inset}] $y $w $l $nf $x2 $y2]

    # The gate pads of fingers under 1 um hold too little metal2 for its minimum area (M2.d),
    # so each one is lengthened away from the device.
    if {$l < 1} {
        for {set j 0} {$j < $nf} {incr j} {
            set gx [gate_x $dev $j]
            rect metal2 [expr {$gx - 0.14}] [expr {$y + $w + 0.445}] [expr {$gx + 0.14}] [expr {$y + $w + 0.965}]
            rect metal2 [expr {$gx - 0.14}] [expr {$y - 0.225}] [expr {$gx + 0.14}] [expr {$y + 0.295}]
        }
    }
    return $dev
}

proc right {dev} { lindex $dev 5 }
proc top {dev} { lindex $dev 6 }
proc dev_box {dev} {
    lassign $dev x y w l nf right top
    list $x $y $right $top
}

# The generator puts finger k's source or drain strip (even k drain, odd k source) at
# x + 0.15 + k (l + 0.38), and finger j's gate pads between strips j and j + 1, 0.15 above the
# device's bottom edge and 0.15 below its top edge.
proc strip_x {dev k} {
    lassign $dev x y w l nf
    expr {$x + 0.15 + $k*($l + 0.38)}
}

proc gate_x {dev j} {
    lassign $dev x y w l nf
    expr {[strip_x $dev $j] + ($l + 0.38)/2}
}

proc centre_y {dev} {
    lassign $dev x y w
    expr {$y + $w/2.0 + 0.37}
}

proc pad_y {dev side} {
    lassign $dev x y w
    expr {$side eq "top" ? $y + $w + 0.59 : $y + 0.15}
}

# via2 from every drain strip to the track at drain_y, every source strip to source_y, and
# every gate pad on one side to the line at pad_y; an empty track is left unconnected
proc connect {dev drain_y source_y {side ""}} {
    lassign $dev x y w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        set track [expr {$k % 2 ? $source_y : $drain_y}]
        if {$track ne ""} {
            via 2 [strip_x $dev $k] $track
        }
    }
    if {$side ne ""} {
        for {set j 0} {$j < $nf} {incr j} {
            via 2 [gate_x $dev $j] [pad_y $dev $side]
        }
    }
}

# dummy: strips to the vss track, gates to the strips by metal2 over the top pads
proc dummy {dev vss_y} {
    lassign $dev x y w l nf
    connect $dev $vss_y $vss_y
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w + 0.30}] [expr {[strip_x $dev $nf] + 0.1}] [expr {$y + $w + 0.735}]
}

# diode: the first drain strip to the gate pads over the top, clear of the source strip
proc diode {dev} {
    lassign $dev x y w l nf
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w + 0.30}] [gate_x $dev 0] [expr {$y + $w + 0.735}]
}

# metal3 track down to a tie strip at x y
proc to_tie {x y} {
    via 1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via 2 $x $y
}

# via2 and via3 on a metal3 pad large enough for its minimum area
proc stack23 {x y} {
    via 2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 3 $x $y
}

# substrate (p) or well (n) tie over a rectangle: diffusion and metal1, contacts inset
proc tap {kind x1 y1 x2 y2 {inset 0.07}} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect ${kind}subdiffcont [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# ports, and labels that name inner nets for the testbenches' probes
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc name {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# matching
# Centre of a list of boxes {x1 y1 x2 y2}, each weighted by its area
proc centroid {boxes} {
    set sum 0.0
    set sx 0.0
    set sy 0.0
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set a [expr {($x2 - $x1)*($y2 - $y1)}]
        set sum [expr {$sum + $a}]
        set sx [expr {$sx + $a*($x1 + $x2)/2.0}]
        set sy [expr {$sy + $a*($y1 + $y2)/2.0}]
    }
    list [expr {$sx/$sum}] [expr {$sy/$sum}]
}

# Stop before any GDS is written when a group's centroid lies farther than tolerance from x y
proc require_centre {group boxes x y tolerance} {
    lassign [centroid $boxes] cx cy
    set off [expr {hypot($cx - $x, $cy - $y)}]
    if {$off > $tolerance} {
        fail [format "%s centred at %.3f %.3f, %.3f um from %.3f %.3f (at most %.3f)" \
            $group $cx $cy $off $x $y $tolerance]
    }
    puts [format "centroid: %s %.4f um off" $group $off]
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc write_gds {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}

# added for discriminator
# MOS as mos draws it, with the generator's bars joining the gate pads of every finger on both
# sides. Short fingers need them, because separate pads closer than 0.61 um apart break M1.b.
proc mos_joined {name kind x y w l nf} {
    set cell [device $kind [list w $w l $l nf $nf conn_gates 1]]
    lassign [place $cell $name $x $y ll] x1 y1 x2 y2
    set inset [expr {([width $cell] - $nf*($l + 0.38) - 0.3)/2}]
    list [expr {$x + $inset}] $y $w $l $nf $x2 $y2
}

# One-finger 0.5u/0.13u transistor with its lower left corner at x y, returned as mos returns it.
# The generator's metal2 gate pads on so short a finger come within 0.12 of the strips (M2.b), so
# it is drawn without gate vias: the top pad rises on metal1 to a via1 clear of the strips, and
# the strips and the bottom pad are grown away from the gate to their minimum areas.
proc narrow_switch {name kind x y} {
    set cell [device $kind {w 0.5 l 0.13 nf 1 viagate 0}]
    lassign [place $cell $name $x $y ll] x1 y1 x2 y2
    set inset [expr {([width $cell] - 0.51 - 0.3)/2}]
    set dev [list [expr {$x + $inset}] $y 0.5 0.13 1 $x2 $y2]
    set yc [centre_y $dev]
    set x_gate [gate_x $dev 0]
    set x_drain [strip_x $dev 0]
    set x_source [strip_x $dev 1]
    rect metal2 [expr {$x_drain - 0.3}] [expr {$yc - 0.22}] [expr {$x_drain + 0.1}] [expr {$yc + 0.22}]
    rect metal2 [expr {$x_source - 0.1}] [expr {$yc - 0.22}] [expr {$x_source + 0.3}] [expr {$yc + 0.22}]
    rect metal1 [expr {$x_gate - 0.15}] [expr {$yc + 0.39}] [expr {$x_gate + 0.15}] [expr {$yc + 1.05}]
    via 1 $x_gate [expr {$yc + 0.85}]
    rect metal2 [expr {$x_gate - 0.14}] [expr {$yc + 0.7}] [expr {$x_gate + 0.14}] [expr {$yc + 1.25}]
    rect metal1 [expr {$x_gate - 0.15}] [expr {$yc - 0.75}] [expr {$x_gate + 0.15}] [expr {$yc - 0.39}]
    return $dev
}
