# FAIT bias layout, written to build/layout/bias.gds

source [file join [file dirname [info script]] lib.tcl]

load bias
box values 0 0 0 0

# Floorplan: the pair array on the left with its straps, the rppd beside it, and a column on
# the right with the cascode and the small nmos at the bottom, the standby switches under the
# well, the pmos row in its well above them and the decoupling capacitor on top.
set ring 0.3
set margin 1.0
set gap 0.7
set strap_pitch 1.0
set x_left [expr {$ring + $margin}]
set y_bottom [expr {$ring + $margin}]

# Pair array
# Rows 1 to 3 of 25u/1u units, xn1 at the centre and the eight xn2 units around it, with a
# one-finger dummy at each row end (columns 0 and 4). Full dummy units around the array made
# 80 of the extracted bias's 137 devices and a third of a trip run's time; the rows' ends are
# where the poly pitch breaks, and the units above and below xn1 are all xn2.
set unit_w 5
set unit_l 1
set unit_nf 5
set unit [device sg13_lv_nmos [list w $unit_w l $unit_l nf $unit_nf]]
set end_dummy [device sg13_lv_nmos [list w $unit_w l $unit_l nf 1]]
set pitch_x [expr {[width $unit] + $gap}]
set pitch_y [expr {[height $unit] + $gap}]
set x_units [expr {$x_left + [width $end_dummy] + $gap}]
set letters {a b c d e f g h}
set xn2_boxes {}
set next_xn2 0
set next_dummy 1
for {set row 1} {$row <= 3} {incr row} {
    set y [expr {$y_bottom + $row*$pitch_y}]
    for {set col 0} {$col < 5} {incr col} {
        if {$col == 0 || $col == 4} {
            set x [expr {$col == 0 ? $x_left : $x_units + 3*$pitch_x}]
            set dev($row,$col) [mos xd$next_dummy sg13_lv_nmos $x $y $unit_w $unit_l 1]
            set role($row,$col) dummy
            incr next_dummy
            continue
        }
        if {$row == 2 && $col == 2} {
            set name xn1
        } else {
            set name xn2[lindex $letters $next_xn2]
            incr next_xn2
        }
        set x [expr {$x_units + ($col - 1)*$pitch_x}]
        set dev($row,$col) [mos $name sg13_lv_nmos $x $y $unit_w $unit_l $unit_nf]
        set role($row,$col) [expr {$name eq "xn1" ? "xn1" : "xn2"}]
        if {$role($row,$col) eq "xn2"} {
            lappend xn2_boxes [dev_box $dev($row,$col)]
        }
    }
}
set array_right [right $dev(3,4)]

# The eight xn2 units must share the centroid of xn1; one grid step of tolerance
set centroid_tolerance 0.005
lassign [centroid [list [dev_box $dev(2,2)]]] x_centre y_centre
require_centre "pair xn2" $xn2_boxes $x_centre $y_centre $centroid_tolerance

# Straps right of the array
set x_n2d [expr {$array_right + 1.46}]
set x_nc [expr {$x_n2d + $strap_pitch}]
set x_src [expr {$x_nc + $strap_pitch}]

# Core resistor beside the straps: src at its lower head, vss at its upper head
set res_l 48
set res [device rppd [list w 1 l $res_l bar 0 guard 0]]
set x_res [expr {$x_src + 1.5}]
place $res xr1 [expr {$x_res - [width $res]/2}] $y_bottom ll
set y_res_mid [expr {$y_bottom + [height $res]/2}]
set y_res_low [expr {$y_res_mid - ($res_l/2.0 + 0.24)}]
set y_res_high [expr {$y_res_mid + ($res_l/2.0 + 0.24)}]

# Right column: the cascode, then the pmos row with its strips on a pitch that sets the lanes
set x_column [expr {$x_res + [width $res]/2 + $margin}]
set xncas [mos xncas sg13_lv_nmos $x_column $y_bottom 20 0.5 1]
set x_pmos [expr {[right $xncas] + 1.5}]
set pmos_cell [device sg13_lv_pmos {w 8 l 2 nf 1}]
set pmos_pitch [expr {[width $pmos_cell] + $gap}]

# Substrate strip above the nmos, then the well: xps, the mirror row and the ntap
set y_ptap [expr {[top $xncas] + 1.0}]

# The gate contacts of xps cover 90% of its length, because at full length their metal1 comes
# within 0.16 um of the drain and source contacts (M1.b).
set xps_cell [device sg13_lv_pmos {w 0.15 l 20 nf 1 polycov 90 viagate 90}]
set y_xps [expr {$y_ptap + 0.15 + 1.2}]
lassign [place $xps_cell xps [expr {$x_pmos - 1.0}] $y_xps ll] xps_left xps_bottom xps_right xps_top
set y_pmos [expr {$xps_top + 1.0}]
foreach name {xp5 xp3 xp1 xp2 xp4} w {8 8 4 4 8} i {0 1 2 3 4} {
    set dev($name) [mos $name sg13_lv_pmos [expr {$x_pmos + $i*$pmos_pitch}] $y_pmos $w 2 1]
}
set pmos_top [top $dev(xp5)]

# Vertical lanes on metal4, each over the drain strip of its pmos
set x_vcas [strip_x $dev(xp5) 0]
set x_vbn [strip_x $dev(xp3) 0]
set x_nc_lane [strip_x $dev(xp1) 0]
set x_vbp [strip_x $dev(xp2) 0]
set x_ithr [strip_x $dev(xp4) 0]

# The generator widens the diffusion at the contacts of a finger under 0.3 um, so the strip
# accessors would miss xps by 0.03; its two strips are taken from its box (well margin 0.31).
set x_st [expr {$xps_left + 0.46}]
set x_vdd [expr {$xps_right - 0.46}]
set y_xps_mid [expr {($xps_bottom + $xps_top)/2}]

# Small nmos stacked right of the lanes, xns with its gate pads on the nc track
set x_small [expr {$x_vbp + 1.0}]
set xn3 [mos xn3 sg13_lv_nmos $x_small $y_bottom 2 1 1]
set xncb [mos xncb sg13_lv_nmos $x_small [expr {[top $xn3] + 1.0}] 1 1 1]
set xnk [mos xnk sg13_lv_nmos $x_small [expr {[top $xncb] + 1.0}] 1 1 1]
set y_nc [expr {[centre_y $dev(2,2)] + 0.6}]
set xns [mos xns sg13_lv_nmos $x_small [expr {$y_nc - 5 - 0.59}] 5 1 2]

# Decoupling capacitor left of the vbp lane, above the well
set cap [device cap_cmim {w 10 l 10}]
set y_ntap [expr {$pmos_top + 0.9}]
set y_cap [expr {$y_ntap + 1.5}]
set x_cap [expr {$x_vbp - 1.5 - [width $cap]}]
lassign [place $cap xcp $x_cap $y_cap ll] cap_x1 cap_y1 cap_x2 cap_y2

# Substrate ring
set ring_right [expr {max($x_vdd + 0.75, [right $xns]) + $margin}]
set ring_top [expr {max($y_bottom + [height $res], $cap_y2) + $margin}]
tap p 0 0 [expr {$ring_right + 0.15}] 0.3
tap p 0 [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p 0 0 0.3 [expr {$ring_top + 0.15}]
tap p [expr {$ring_right - 0.15}] 0 [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p $x_column [expr {$y_ptap - 0.15}] $ring_right [expr {$y_ptap + 0.15}]

# Array rows, with tracks 1.8 above the centre for n2d, 0.6 above for the xn1 drains (nc),
# 0.6 below for src and 1.8 below for vss, and the gate line over the top pads
for {set row 1} {$row <= 3} {incr row} {
    set yc [centre_y $dev($row,0)]
    set y_vss [expr {$yc - 1.8}]
    set y_vss_row($row) $y_vss
    hline metal3 0 $array_right $y_vss 0.4
    to_tie 0.15 $y_vss
    set y_n2d($row) [expr {$yc + 1.8}]
    set y_src($row) [expr {$yc - 0.6}]
    set y_gate($row) [pad_y $dev($row,1) top]
    set x_first [expr {[strip_x $dev($row,1) 0] - 0.2}]
    set n2d_end [expr {$row == 1 ? [strip_x $xncas 1] + 0.2 : $x_n2d + 0.3}]
    hline metal3 $x_first $n2d_end $y_n2d($row) 0.4
    hline metal3 $x_first [expr {$x_src + 0.3}] $y_src($row) 0.4
    hline metal3 [expr {[gate_x $dev($row,1) 0] - 0.3}] [expr {$x_nc + 0.3}] $y_gate($row) 0.3
    via 3 $x_n2d $y_n2d($row)
    via 3 $x_src $y_src($row)
    via 3 $x_nc $y_gate($row)
    foreach col {0 4} {
        dummy $dev($row,$col) $y_vss
    }
    foreach col {1 2 3} {
        if {$role($row,$col) eq "xn1"} {
            connect $dev($row,$col) $y_nc $y_vss top
        } else {
            connect $dev($row,$col) $y_n2d($row) $y_src($row) top
        }
    }
}

# nc: xn1 drains, out across the column to the xns gates
hline metal3 [expr {[strip_x $dev(2,2) 0] - 0.2}] [expr {[gate_x $xns 1] + 0.3}] $y_nc 0.4
via 3 $x_nc $y_nc
connect $xns "" "" top

# Straps
vline metal4 $x_n2d [expr {$y_n2d(1) - 0.2}] [expr {$y_n2d(3) + 0.2}] 0.6
vline metal4 $x_nc [expr {$y_gate(1) - 0.2}] [expr {$y_gate(3) + 0.2}] 0.6
vline metal4 $x_src [expr {$y_res_low - 0.2}] [expr {$y_src(3) + 0.2}] 0.6

# src down to the lower head of xr1, vss from its upper head to the ring
hline metal3 [expr {$x_src - 0.3}] [expr {$x_res + 0.3}] $y_res_low 0.4
via 3 $x_src $y_res_low
via 2 $x_res $y_res_low
vline metal2 $x_res $y_res_high [expr {$ring_top + 0.15}] 0.6
via 1 $x_res $ring_top

# Cascode: drain to vbp with the xnk drain, source on the n2d track of row 1, gate to vcas
via 2 [strip_x $xncas 1] $y_n2d(1)
set y_kick [centre_y $xnk]
hline metal3 [expr {[strip_x $xncas 0] - 0.2}] [expr {[strip_x $xnk 0] + 0.2}] $y_kick 0.4
via 2 [strip_x $xncas 0] $y_kick
via 2 [strip_x $xnk 0] $y_kick
via 3 $x_vbp $y_kick
set y_cascode_gate [pad_y $xncas top]
connect $xncas "" "" top
hline metal3 [expr {[gate_x $xncas 0] - 0.3}] [expr {$x_vcas + 0.3}] $y_cascode_gate 0.3
via 3 $x_vcas $y_cascode_gate

# Small nmos: drains left to their lanes, sources right to the ring
proc to_ring {dev y} {
    set x [strip_x $dev 1]
    via 2 $x $y
    hline metal3 [expr {$x - 0.2}] [expr {$::ring_right + 0.15}] $y 0.4
    to_tie $::ring_right $y
}

foreach small [list $xn3 $xncb] x_lane [list $x_vbn $x_vcas] {
    diode $small
    set y [centre_y $small]
    hline metal3 [expr {$x_lane - 0.3}] [expr {[strip_x $small 0] + 0.2}] $y 0.4
    via 2 [strip_x $small 0] $y
    via 3 $x_lane $y
    to_ring $small $y
}
set y_xn3 [centre_y $xn3]
set y_xncb [centre_y $xncb]

set y_kick_gate [pad_y $xnk top]
connect $xnk "" "" top
hline metal3 [expr {$x_st - 0.3}] [expr {[gate_x $xnk 0] + 0.3}] $y_kick_gate 0.3
via 3 $x_st $y_kick_gate
to_ring $xnk $y_kick

# xns: both drains to st above the centre, the source to the ring below it
set y_st [expr {[centre_y $xns] + 1.0}]
hline metal3 [expr {$x_st - 0.3}] [expr {[strip_x $xns 2] + 0.2}] $y_st 0.4
connect $xns $y_st ""
via 3 $x_st $y_st
to_ring $xns [expr {[centre_y $xns] - 1.0}]

# Pmos row: gates on the vbp line below, sources on the vdd track, drains up into their lanes
set y_pmos_gate [pad_y $dev(xp5) bottom]
set y_vdd [expr {$y_pmos + 1.0}]
set y_drain [expr {$y_pmos + 2.5}]
hline metal3 [expr {[gate_x $dev(xp5) 0] - 0.3}] [expr {[gate_x $dev(xp4) 0] + 0.3}] $y_pmos_gate 0.3
hline metal3 [expr {[strip_x $dev(xp5) 1] - 0.2}] [expr {$x_vdd + 0.3}] $y_vdd 0.4
foreach name {xp5 xp3 xp1 xp2 xp4} {
    connect $dev($name) "" $y_vdd bottom
    stack23 [strip_x $dev($name) 0] $y_drain
}
via 3 $x_vbp $y_pmos_gate
via 3 $x_vdd $y_vdd

# xps: drain to st, source to vdd, gate on sb. Its end contacts hold too little metal1 and
# metal2 for the minimum areas, so both are grown outwards.
foreach {x outward} [list $x_st -1 $x_vdd 1] {
    set x_outer [expr {$x + 0.45*$outward}]
    rect metal1 [expr {min($x - 0.15*$outward, $x_outer)}] [expr {$y_xps_mid - 0.105}] [expr {max($x - 0.15*$outward, $x_outer)}] [expr {$y_xps_mid + 0.105}]
    rect metal2 [expr {min($x - 0.1*$outward, $x_outer)}] [expr {$y_xps_mid - 0.145}] [expr {max($x - 0.1*$outward, $x_outer)}] [expr {$y_xps_mid + 0.145}]
    stack23 $x $y_xps_mid
}

# Standby switches
# The nmos sit under the substrate strip with their drains on the lanes (st by a short hop past
# the vcas lane). The metal2 gate strip along the bottom of xps carries sb, so each gate rises
# to it on metal2 over the substrate strip, and each source rises on metal3 to a tie.
proc strip_on {kind w l x} {
    set cell [device $kind [list w $w l $l nf 1]]
    expr {$x - 0.15 - ([width $cell] - ($l + 0.38) - 0.3)/2}
}

# Drain of a minimum switch: the metal3 pad stays 0.28 wide, so the riser on the next strip
# clears it
proc switch_drain {x y} {
    via 2 $x $y
    rect metal3 [expr {$x - 0.14}] [expr {$y - 0.3}] [expr {$x + 0.14}] [expr {$y + 0.3}]
}

set switch_cell [device sg13_lv_nmos {w 1 l 0.13 nf 1}]
set y_switch [expr {$y_ptap - 0.15 - $margin - [height $switch_cell]}]
set x_sbs_drain [expr {$x_vcas + 1.0}]
set xsbs [narrow_switch xsbs sg13_lv_nmos [strip_on sg13_lv_nmos 0.5 0.13 $x_sbs_drain] $y_switch]
set xsbn [mos xsbn sg13_lv_nmos [strip_on sg13_lv_nmos 1 0.13 $x_vbn] $y_switch 1 0.13 1]
set xsbc [mos xsbc sg13_lv_nmos [strip_on sg13_lv_nmos 1 0.13 $x_nc_lane] $y_switch 1 0.13 1]
foreach transistor [list $xsbs $xsbn $xsbc] {
    set y [centre_y $transistor]
    set x_source [strip_x $transistor 1]
    switch_drain [strip_x $transistor 0] $y
    via 2 $x_source $y
    vline metal3 $x_source [expr {$y - 0.145}] $y_ptap 0.28
    to_tie [expr {$x_source + 0.5}] $y_ptap
    vline metal2 [gate_x $transistor 0] [pad_y $transistor top] [expr {$y_xps + 0.2}] 0.28
}
via 3 $x_vbn [centre_y $xsbn]
via 3 $x_nc_lane [centre_y $xsbc]
set y_sbs [centre_y $xsbs]
hline metal3 [expr {$x_st - 0.3}] $x_sbs_drain $y_sbs 0.28
via 3 $x_st $y_sbs
hline metal3 [expr {[strip_x $xsbs 1] - 0.14}] [expr {[strip_x $xsbc 1] + 0.65}] $y_ptap 0.3

# sb from the gate strip of xps out to the right edge
set x_sb [expr {$x_vbp - 1.0}]
set y_sb [centre_y $xsbc]
vline metal2 $x_sb [expr {$y_sb - 0.15}] [expr {$y_xps + 0.2}] 0.28
via 2 $x_sb $y_sb
hline metal3 [expr {$x_sb - 0.2}] [expr {$ring_right + 0.15}] $y_sb 0.3

# Well and its tie
set ntap_left $x_pmos
tap n $ntap_left [expr {$y_ntap - 0.15}] [expr {$x_vdd + 0.3}] [expr {$y_ntap + 0.15}]
to_tie $x_vdd $y_ntap
stack23 $x_vdd $y_ntap
rect nwell $xps_left $y_xps [expr {$x_vdd + 0.75}] [expr {$y_ntap + 0.6}]

# vbp switch above xp2: drain on the vbp lane, source along to the vdd lane, gate out to the
# right edge as sbb
set xsbp [mos xsbp sg13_lv_pmos [strip_on sg13_lv_pmos 1 0.13 $x_vbp] [expr {[top $dev(xp2)] + $gap}] 1 0.13 1]
set y_sbp [centre_y $xsbp]
set y_sbb [pad_y $xsbp bottom]
switch_drain $x_vbp $y_sbp
via 3 $x_vbp $y_sbp
via 2 [strip_x $xsbp 1] $y_sbp
hline metal3 [expr {[strip_x $xsbp 1] - 0.14}] [expr {$x_vdd + 0.3}] $y_sbp 0.3
via 3 $x_vdd $y_sbp
via 2 [gate_x $xsbp 0] $y_sbb
hline metal3 [expr {[gate_x $xsbp 0] - 0.15}] [expr {$ring_right + 0.15}] $y_sbb 0.3

# Capacitor: top plate to vbp on TopMetal1, bottom plate to vdd through a Metal5 tab below it
set y_cap_mid [expr {($cap_y1 + $cap_y2)/2}]
stack $x_vbp $y_cap_mid 4 6
rect metal6 [expr {($cap_x1 + $cap_x2)/2}] [expr {$y_cap_mid - 0.9}] [expr {$x_vbp + 0.9}] [expr {$y_cap_mid + 0.9}]
set x_tab [expr {$x_pmos + 2.0}]
set y_tab [expr {$cap_y1 - 0.8}]
stack $x_tab $y_tab 3 5
rect metal5 [expr {$x_tab - 0.3}] [expr {$y_tab - 0.2}] [expr {$x_tab + 0.3}] [expr {$cap_y1 + 0.1}]
hline metal3 [expr {$x_tab - 0.3}] [expr {$ring_right + 0.15}] $y_tab 0.4
via 3 $x_vdd $y_tab

# Lanes
vline metal4 $x_st [expr {$y_kick_gate - 0.2}] [expr {$y_xps_mid + 0.2}] 0.6
vline metal4 $x_vcas [expr {$y_xncb - 0.2}] [expr {$y_drain + 0.2}] 0.6
vline metal4 $x_vbn [expr {$y_xn3 - 0.2}] [expr {$ring_top + 0.15}] 0.6
vline metal4 $x_nc_lane [expr {$y_nc - 0.2}] [expr {$y_drain + 0.2}] 0.6
via 3 $x_nc_lane $y_nc
vline metal4 $x_vbp [expr {$y_kick - 0.2}] [expr {$ring_top + 0.15}] 0.6
vline metal4 $x_ithr [expr {$y_drain - 0.2}] [expr {$ring_top + 0.15}] 0.6
vline metal4 $x_vdd [expr {$y_xps_mid - 0.2}] [expr {$y_tab + 0.2}] 0.6

# Ports, and names for the inner nets that the testbenches probe
pin vdd metal3 [expr {$ring_right - 0.5}] $y_tab
pin vss metal3 0.6 $y_vss_row(2)
pin vbp metal4 $x_vbp [expr {$ring_top - 0.3}]
pin vbn metal4 $x_vbn [expr {$ring_top - 0.3}]
pin ithr metal4 $x_ithr [expr {$ring_top - 0.3}]
pin sb metal3 [expr {$ring_right - 0.5}] $y_sb
pin sbb metal3 [expr {$ring_right - 0.5}] $y_sbb
name src metal4 $x_src [expr {($y_src(1) + $y_src(2))/2}]
name n2d metal4 $x_n2d [expr {($y_n2d(1) + $y_n2d(2))/2}]
name nc metal4 $x_nc [expr {($y_gate(1) + $y_gate(2))/2}]
name st metal4 $x_st [expr {($y_kick_gate + $y_xps_mid)/2}]
name vcas metal4 $x_vcas [expr {($y_xncb + $y_cascode_gate)/2}]

# write, EXTBlock over xr1 is added afterwards by scripts/extblock.py
write_gds bias
quit -noprompt
