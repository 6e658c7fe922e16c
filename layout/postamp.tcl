# FAIT post-amplifier layout, written to build/layout/postamp.gds

source [file join [file dirname [info script]] lib.tcl]

load postamp
box values 0 0 0 0

# Floorplan, bottom to top: the first tail, a band with the cross-quad, the second pair and the
# tail bias, the second tail, a substrate strip and the loads. Each tail lies along the stage it
# feeds, so t1 and t2 stay short, and its footer sits at its right end, next to vss and sbb.
# The tail bias diode has a small footer of its own beside its standby switch.
set ring 0.3
set margin 1.0
set gap 0.7
set strap_pitch 1.0
set x_inp 0.8
set quad_x [expr {$x_inp + 1.0}]
set x_left [expr {$ring + $margin}]

# Stage 1 tail
set tail_w 10
set tail_l 1
set tail_nf 32
set xt1 [mos xt1 sg13_lv_nmos $x_left [expr {$ring + $margin}] $tail_w $tail_l $tail_nf]

# Stage 1 footer. Its short fingers need the generator's gate bars.
set foot_w 10
set foot_l 0.13
set foot_nf 4
set xf1 [mos_joined xf1 sg13_lv_nmos [expr {[right $xt1] + $gap}] [lindex $xt1 1] $foot_w $foot_l $foot_nf]

# Cross-quad, dummies at the row ends: row 1 D A B D, row 2 D B A D.
# A is xm1 (s1n, inp), B is xm2 (s1p, inn).
set unit_w 5
set unit_l 0.5
set unit_nf 3
set unit [device sg13_lv_nmos [list w $unit_w l $unit_l nf $unit_nf]]
set unit_pitch [expr {[width $unit] + $gap}]
set row2_y [expr {[top $xt1] + $margin}]
set row1_y [expr {$row2_y + [height $unit] + $gap}]
foreach {name col row} {xd1 0 1 xm1a 1 1 xm2a 2 1 xd2 3 1 xd3 0 2 xm2b 1 2 xm1b 2 2 xd4 3 2} {
    set y [expr {$row == 1 ? $row1_y : $row2_y}]
    set dev($name) [mos $name sg13_lv_nmos [expr {$quad_x + $col*$unit_pitch}] $y $unit_w $unit_l $unit_nf]
}
set quad_right [right $dev(xd2)]

# The two halves must share one centroid
lassign [centroid [list [dev_box $dev(xm1a)] [dev_box $dev(xm1b)]]] ax ay
require_centre "cross-quad xm2" [list [dev_box $dev(xm2a)] [dev_box $dev(xm2b)]] $ax $ay 0.001

# Straps on metal4 right of the quad, t1 between the outputs so that both have it as a neighbour
set x_s1p [expr {$quad_right + 1.46}]
set x_t1 [expr {$x_s1p + $strap_pitch}]
set x_s1n [expr {$x_t1 + $strap_pitch}]

# Stage 2 pair in the upper row, next to its tail
set pair2_w 5
set pair2_l 0.5
set pair2_nf 4
set xm3 [mos xm3 sg13_lv_nmos [expr {$x_s1n + 2.9}] $row1_y $pair2_w $pair2_l $pair2_nf]
set xm4 [mos xm4 sg13_lv_nmos [expr {[right $xm3] + $gap}] $row1_y $pair2_w $pair2_l $pair2_nf]
set x_t2 [expr {[right $xm4] + 1.46}]
set x_outp [expr {$x_t2 + $strap_pitch}]
set x_outn [expr {$x_outp + $strap_pitch}]

# Tail bias right of the second pair: xbt under xbn, then the pmos pair in its well with the
# ntap below it
set x_vbt [expr {$x_outn + $strap_pitch}]
set xbt [mos xbt sg13_lv_nmos [expr {$x_vbt + 1.0}] $row2_y 8 1 1]
set xbn_cell [device sg13_lv_nmos {w 2 l 1 nf 1}]
set band_top [expr {max([top $dev(xd2)], [top $xbt] + $gap + [height $xbn_cell])}]
set xbn [mos xbn sg13_lv_nmos [lindex $xbt 0] [expr {$band_top - [height $xbn_cell]}] 2 1 1]
set pmos_cell [device sg13_lv_pmos {w 8 l 2 nf 1}]
set pmos_y [expr {$band_top - [height $pmos_cell]}]
set xbq [mos xbq sg13_lv_pmos [expr {[right $xbt] + $margin}] $pmos_y 8 2 1]
set xbp [mos xbp sg13_lv_pmos [expr {[right $xbq] + $gap}] $pmos_y 8 2 1]
set x_vdd [expr {[right $xbp] + 0.6}]
set ntap_y [expr {$pmos_y - 0.9}]

# Standby switch right of xbt, below the pmos well, over the first tail's gate line
set xsbt [mos xsbt sg13_lv_nmos [expr {[right $xbt] + $gap}] $row2_y 1 0.13 1]

# Diode footer right of the standby switch, under the same well edge
set xfb [mos xfb sg13_lv_nmos [expr {[right $xsbt] + $gap}] $row2_y 1 0.13 1]

# Stage 2 tail and its footer
set xt2 [mos xt2 sg13_lv_nmos $x_left [expr {$band_top + $margin}] $tail_w $tail_l $tail_nf]
set xf2 [mos_joined xf2 sg13_lv_nmos [expr {[right $xt2] + $gap}] [lindex $xt2 1] $foot_w $foot_l $foot_nf]

# Loads side by side above the second tail, each pair left of its straps; the heads' pads sit
# 0.19 inside the resistor's ends
set res [device rppd {w 2 l 8.2 bar 0 guard 0}]
set ring_mid [expr {[top $xt2] + $margin}]
set low_y [expr {$ring_mid - 0.42}]
set load_y [expr {$ring_mid + 1.35}]
set load_pitch [expr {[width $res] + 1.5}]
set res_pad [expr {[width $res] - 0.4}]
set load(xr1) [expr {$x_s1p - 0.8 - [width $res]}]
set load(xr2) [expr {$load(xr1) - $load_pitch}]
set load(xr3) [expr {$x_t2 - 0.8 - [width $res]}]
set load(xr4) [expr {$load(xr3) - $load_pitch}]
foreach name {xr1 xr2 xr3 xr4} {
    place $res $name [expr {$load($name) - [width $res]/2}] $load_y ll
}
set head_low [expr {$load_y + 0.19}]
set head_high [expr {$load_y + [height $res] - 0.19}]

# Substrate ring, with a strip between the second tail and the loads
set ring_right [expr {max([right $xf1], [right $xf2], $x_vdd + 0.6) + $margin}]
set ring_top [expr {$load_y + [height $res] + $margin}]
tap p 0 0 [expr {$ring_right + 0.15}] 0.3
tap p 0 [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p 0 0 0.3 [expr {$ring_top + 0.15}]
tap p [expr {$ring_right - 0.15}] 0 [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
tap p 0 [expr {$ring_mid - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_mid + 0.15}]

# Stage 1 rows: tracks at the centre +1.8 and +0.6 for the outputs, -0.6 t1, -1.8 vss. The
# outputs swap places between the rows, so that s1p and s1n each run once beside the gate line
# and once beside t1.
foreach row {1 2} {
    set ref [expr {$row == 1 ? $dev(xm1a) : $dev(xm2b)}]
    set yc [centre_y $ref]
    set outer [expr {$yc + 1.8}]
    set inner [expr {$yc + 0.6}]
    if {$row == 1} {
        set y_s1n $outer
        set y_s1p $inner
    } else {
        set y_s1p $outer
        set y_s1n $inner
        set y_row2_s1p $y_s1p
        set y_row2_s1n $y_s1n
        set y_row2_t1 [expr {$yc - 0.6}]
    }
    set y_t1 [expr {$yc - 0.6}]
    if {$row == 1} {
        set y_row1_t1 $y_t1
    }
    set y_vss [expr {$yc - 1.8}]
    set x_first [lindex $ref 0]
    hline metal3 $x_first [expr {$x_s1n + 0.3}] $y_s1n 0.4
    hline metal3 $x_first [expr {$x_s1p + 0.3}] $y_s1p 0.4
    hline metal3 $x_first [expr {$x_t1 + 0.3}] $y_t1 0.4
    hline metal3 0 $quad_right $y_vss 0.4
    via 3 $x_s1n $y_s1n
    via 3 $x_s1p $y_s1p
    via 3 $x_t1 $y_t1
    to_tie 0.15 $y_vss
    if {$row == 1} {
        connect $dev(xm1a) $y_s1n $y_t1 top
        connect $dev(xm2a) $y_s1p $y_t1 bottom
        dummy $dev(xd1) $y_vss
        dummy $dev(xd2) $y_vss
    } else {
        connect $dev(xm2b) $y_s1p $y_t1 top
        connect $dev(xm1b) $y_s1n $y_t1 bottom
        dummy $dev(xd3) $y_vss
        dummy $dev(xd4) $y_vss
    }
}

# Stage 1 gates: inp above row 1 and below row 2, inn between the rows. The inp lines run the
# whole row, as the inn plate does, so that the outer output track of each row sees the same
# length of its own half's gate.
set y_inp_top [pad_y $dev(xm1a) top]
set y_inp_bottom [pad_y $dev(xm1b) bottom]
hline metal3 [expr {$x_inp - 0.3}] $quad_right $y_inp_top 0.3
hline metal3 [expr {$x_inp - 0.3}] $quad_right $y_inp_bottom 0.3
via 3 $x_inp $y_inp_top
via 3 $x_inp $y_inp_bottom
vline metal4 $x_inp [expr {$y_inp_bottom - 0.15}] [expr {$y_inp_top + 0.15}] 0.6
set y_inn_low [pad_y $dev(xm2b) top]
set y_inn_high [pad_y $dev(xm2a) bottom]
rect metal3 $quad_x [expr {$y_inn_low - 0.2}] $quad_right [expr {$y_inn_high + 0.2}]

# Tails: drains to the track facing the band, sources along to the footer, gates to vbt on the
# band side
proc tail {dev footer up} {
    set yc [centre_y $dev]
    set y_drain [expr {$yc + ($up ? 1.5 : -1.5)}]
    set y_foot [expr {$yc - ($up ? 1.5 : -1.5)}]
    set nf [lindex $dev 4]
    hline metal3 [expr {[strip_x $dev 0] - 0.2}] [expr {[strip_x $dev $nf] + 0.2}] $y_drain 0.5
    hline metal3 [expr {[strip_x $dev 0] - 0.2}] [strip_x $footer 0] $y_foot 0.5
    set side [expr {$up ? "top" : "bottom"}]
    connect $dev $y_drain $y_foot $side
    hline metal3 [expr {[strip_x $dev 0] - 0.1}] [expr {[strip_x $dev $nf] + 0.1}] [pad_y $dev $side] 0.4
    list $y_drain $y_foot [pad_y $dev $side]
}
lassign [tail $xt1 $xf1 1] y_t1_tail y_foot1 y_vbt_low
lassign [tail $xt2 $xf2 0] y_t2_tail y_foot2 y_vbt_high

# Footers: the half away from the band takes the drains, the half facing it the sources, each on
# a metal3 plate with a via column down every strip, because the whole tail current flows through
# them. The source plate runs on to a tie in the ring, and the gates go to sbb on the band side.
proc footer {dev up} {
    set yc [centre_y $dev]
    set nf [lindex $dev 4]
    set half [expr {[lindex $dev 2]/2.0 - 0.4}]
    set sign [expr {$up ? 1 : -1}]
    set y_foot [expr {$yc - $sign*($half + 0.2)/2}]
    set y_vss [expr {$yc + $sign*($half + 0.2)/2}]
    set plate [expr {$half - 0.2}]
    set x_first [expr {[strip_x $dev 0] - 0.2}]
    hline metal3 $x_first [expr {[strip_x $dev $nf] + 0.2}] $y_foot $plate
    hline metal3 $x_first [expr {$::ring_right + 0.15}] $y_vss $plate
    for {set k 0} {$k <= $nf} {incr k} {
        via 2 [strip_x $dev $k] [expr {$k % 2 ? $y_vss : $y_foot}] 0.2 [expr {$plate - 0.4}]
    }
    to_tie $::ring_right $y_vss
    set side [expr {$up ? "top" : "bottom"}]
    connect $dev "" "" $side
    hline metal3 [expr {[gate_x $dev 0] - 0.15}] [expr {$::ring_right - 0.6}] [pad_y $dev $side] 0.3
    list $y_vss $plate [pad_y $dev $side]
}
lassign [footer $xf1 1] y_vss_foot1 foot_plate y_sbb_low
lassign [footer $xf2 0] y_vss_foot2 foot_plate y_sbb_high
vline metal4 $x_t1 [expr {$y_t1_tail - 0.25}] [expr {$y_row1_t1 + 0.2}] 0.6
via 3 $x_t1 $y_t1_tail

# Stage 2 pair: tracks +1.8 outn, +0.6 outp, -0.6 t2; gates s1p on top, s1n below
set yc [centre_y $xm3]
set y_outn [expr {$yc + 1.8}]
set y_outp [expr {$yc + 0.6}]
set y_t2 [expr {$yc - 0.6}]
hline metal3 [expr {[strip_x $xm3 0] - 0.2}] [expr {$x_outn + 0.3}] $y_outn 0.4
hline metal3 [expr {[strip_x $xm4 0] - 0.2}] [expr {$x_outp + 0.3}] $y_outp 0.4
hline metal3 [expr {[strip_x $xm3 0] - 0.2}] [expr {$x_t2 + 0.3}] $y_t2 0.4
via 3 $x_outn $y_outn
via 3 $x_outp $y_outp
via 3 $x_t2 $y_t2
connect $xm3 $y_outn $y_t2 top
connect $xm4 $y_outp $y_t2 bottom
set y_gate3 [pad_y $xm3 top]
set y_gate4 [pad_y $xm4 bottom]
hline metal3 [expr {$x_s1p - 0.3}] [expr {[strip_x $xm3 $pair2_nf] - 0.1}] $y_gate3 0.3
hline metal3 [expr {$x_s1n - 0.3}] [expr {[strip_x $xm4 $pair2_nf] - 0.1}] $y_gate4 0.3
via 3 $x_s1p $y_gate3
via 3 $x_s1n $y_gate4
vline metal4 $x_t2 [expr {$y_t2 - 0.2}] [expr {$y_t2_tail + 0.25}] 0.6
via 3 $x_t2 $y_t2_tail

# Tail bias. vbt: the xbt diode, the xbq drain, and a strap between the two tails' gate lines.
diode $xbt
set yc [centre_y $xbq]
set y_vbt [expr {$yc - 1.8}]
hline metal3 [expr {$x_vbt - 0.3}] [expr {[strip_x $xbq 0] + 0.2}] $y_vbt 0.4
connect $xbt $y_vbt ""
connect $xbq $y_vbt ""
via 3 $x_vbt $y_vbt
vline metal4 $x_vbt [expr {$y_vbt_low - 0.2}] [expr {$y_vbt_high + 0.2}] 0.6
via 3 $x_vbt $y_vbt_low
via 3 $x_vbt $y_vbt_high

# pb: the xbp diode and both pmos gates over the top, down to the xbn drain
diode $xbp
set y_pb [pad_y $xbq top]
set x_pb [strip_x $xbn 0]
hline metal3 [expr {$x_pb - 0.15}] [expr {[gate_x $xbp 0] + 0.3}] $y_pb 0.3
vline metal3 $x_pb [expr {[centre_y $xbn] - 0.2}] $y_pb 0.4
via 2 $x_pb [centre_y $xbn]
connect $xbq "" "" top
connect $xbp "" "" top

# vdd: pmos sources and the ntap, strapped up to the loads
hline metal3 [expr {[strip_x $xbq 1] - 0.2}] [expr {$x_vdd + 0.3}] $yc 0.4
connect $xbq "" $yc
connect $xbp "" $yc
via 3 $x_vdd $yc
set ntap_left [lindex $xbq 0]
tap n $ntap_left [expr {$ntap_y - 0.15}] [expr {$x_vdd + 0.3}] [expr {$ntap_y + 0.15}]
to_tie $x_vdd $ntap_y
stack23 $x_vdd $ntap_y
rect nwell [expr {$ntap_left - 0.31}] [expr {$ntap_y - 0.6}] [expr {$x_vdd + 0.75}] [expr {$band_top - 0.06}]

# vss: the xbn source, strapped down over the xbt source strip (footb, so no via there) to a
# track over the first tail into its footer's source plate
set x_vss [strip_x $xbt 1]
stack23 $x_vss [centre_y $xbn]
set y_vss_return [expr {($y_t1_tail + $y_vbt_low)/2}]
hline metal3 [expr {$x_vss - 0.3}] [strip_x $xf1 0] $y_vss_return 0.5
vline metal4 $x_vss [expr {$y_vss_return - 0.25}] [expr {[centre_y $xbn] + 0.2}] 0.4
via 3 $x_vss $y_vss_return

# vss between the footers: a strap over their source strips, right of the vdd strap
set x_foot_vss [expr {([strip_x $xf1 1] + [strip_x $xf1 [expr {$foot_nf - 1}]])/2}]
set foot_vss_w [expr {[strip_x $xf1 [expr {$foot_nf - 1}]] - [strip_x $xf1 1] + 0.3}]
vline metal4 $x_foot_vss [expr {$y_vss_foot1 - $foot_plate/2}] [expr {$y_vss_foot2 + $foot_plate/2}] $foot_vss_w
via 3 $x_foot_vss $y_vss_foot1 [expr {$foot_vss_w - 0.2}] [expr {$foot_plate - 0.4}]
via 3 $x_foot_vss $y_vss_foot2 [expr {$foot_vss_w - 0.2}] [expr {$foot_plate - 0.4}]

# sbb: a strap near the right edge between the two footers' gate lines
set x_sbb [expr {$ring_right - 0.9}]
vline metal4 $x_sbb [expr {$y_sbb_low - 0.2}] [expr {$y_sbb_high + 0.2}] 0.6
via 3 $x_sbb $y_sbb_low
via 3 $x_sbb $y_sbb_high

# Standby switch: strip 0 up to the vss strap over the xbt source strip, strip 1 down to the
# first tail's gate line, sb from the top pad to the right edge. Both strips take their via2 at
# one height, so their metal3 is 0.28 wide with the endcap on the via's far side, which leaves
# 0.22 between them.
set y_sbt [centre_y $xsbt]
via 3 $x_vss $y_sbt
via 2 [strip_x $xsbt 0] $y_sbt
hline metal3 [expr {$x_vss - 0.15}] [expr {[strip_x $xsbt 0] + 0.15}] $y_sbt 0.28
via 2 [strip_x $xsbt 1] $y_sbt
vline metal3 [strip_x $xsbt 1] $y_vbt_low [expr {$y_sbt + 0.15}] 0.28
connect $xsbt "" "" top
set y_sb [pad_y $xsbt top]
hline metal3 [expr {[gate_x $xsbt 0] - 0.15}] [expr {$ring_right - 0.6}] $y_sb 0.3

# Diode footer. footb leaves the xbt source strip on metal3 over the ntap, above sb, and drops on
# metal4 between the two switches to a stub into strip 0. Strip 1 drops on metal4 to the vss
# track, and the gate takes sbb from its bottom pad across to the sbb strap.
set y_footb $ntap_y
set x_footb_drop [expr {([strip_x $xsbt 1] + [strip_x $xfb 0])/2}]
via 2 $x_vss $y_footb
hline metal3 [expr {$x_vss - 0.15}] [expr {$x_footb_drop + 0.15}] $y_footb 0.3
via 3 $x_footb_drop $y_footb
vline metal4 $x_footb_drop [expr {$y_sbt - 0.15}] [expr {$y_footb + 0.15}] 0.3
via 3 $x_footb_drop $y_sbt
hline metal3 [expr {$x_footb_drop - 0.1}] [expr {[strip_x $xfb 0] + 0.1}] $y_sbt 0.3
via 2 [strip_x $xfb 0] $y_sbt
set x_vss_fb [expr {[strip_x $xfb 1] + 0.5}]
via 2 [strip_x $xfb 1] $y_sbt
hline metal3 [expr {[strip_x $xfb 1] - 0.1}] [expr {$x_vss_fb + 0.15}] $y_sbt 0.3
via 3 $x_vss_fb $y_sbt
vline metal4 $x_vss_fb [expr {$y_vss_return - 0.15}] [expr {$y_sbt + 0.15}] 0.3
via 3 $x_vss_fb $y_vss_return
connect $xfb "" "" bottom
set y_sbb_fb [pad_y $xfb bottom]
hline metal3 [expr {[gate_x $xfb 0] - 0.15}] [expr {$x_sbb + 0.3}] $y_sbb_fb 0.3
via 3 $x_sbb $y_sbb_fb

# vbn: the xbn gate, along the bottom pads to the right edge
set y_vbn [pad_y $xbn bottom]
connect $xbn "" "" bottom
hline metal3 [expr {[gate_x $xbn 0] - 0.3}] [expr {$ring_right - 0.6}] $y_vbn 0.3

# Loads: vdd across the top heads; the right load of each pair leaves at its head, the left one
# is brought down on metal2 below the tap p strip so that the two runs do not cross. The right
# load goes to the farther strap, which evens out the lengths of the two outputs.
hline metal3 [expr {$load(xr2) - $res_pad/2 - 0.2}] [expr {$x_vdd + 0.3}] $head_high 0.5
foreach name {xr1 xr2 xr3 xr4} {
    via 2 $load($name) $head_high $res_pad 0.2
}
via 3 $x_vdd $head_high
vline metal4 $x_vdd [expr {$ntap_y - 0.2}] [expr {$head_high + 0.25}] 0.6
foreach {name x_strap} [list xr1 $x_s1n xr3 $x_outn] {
    via 2 $load($name) $head_low $res_pad 0.2
    hline metal3 [expr {$load($name) - $res_pad/2 - 0.1}] [expr {$x_strap + 0.3}] $head_low 0.5
    via 3 $x_strap $head_low
}
foreach {name x_strap} [list xr2 $x_s1p xr4 $x_outp] {
    vline metal2 $load($name) [expr {$low_y - 0.2}] [expr {$head_low + 0.1}] 0.6
    via 2 $load($name) $low_y
    hline metal3 [expr {$load($name) - 0.3}] [expr {$x_strap + 0.3}] $low_y 0.3
    via 3 $x_strap $low_y
}

# Inter-stage straps
vline metal4 $x_s1p [expr {$y_row2_s1p - 0.2}] [expr {$low_y + 0.15}] 0.6
vline metal4 $x_s1n [expr {$y_row2_s1n - 0.2}] [expr {$head_low + 0.25}] 0.6
vline metal4 $x_outp [expr {$y_outp - 0.2}] [expr {$low_y + 0.15}] 0.6
vline metal4 $x_outn [expr {$y_outn - 0.2}] [expr {$head_low + 0.25}] 0.6

# Ports, and names for the inner nets that the testbenches probe
pin vdd metal3 [expr {$load(xr1) + $res_pad/2 + 0.95}] $head_high
pin vss metal4 $x_foot_vss [expr {($y_sb + $y_vbn)/2}]
pin inp metal4 $x_inp [expr {($y_inp_top + $y_inp_bottom)/2}]
pin inn metal3 [expr {[right $dev(xm2a)] - 0.35}] [expr {($y_inn_low + $y_inn_high)/2}]
pin outp metal4 $x_outp [expr {$y_outp + 1.5}]
pin outn metal4 $x_outn [expr {$y_outn + 0.8}]
pin s1p metal4 $x_s1p [expr {[centre_y $dev(xm2b)] + 3.0}]
pin s1n metal4 $x_s1n [expr {[centre_y $dev(xm2b)] + 3.0}]
pin vbn metal3 [expr {$ring_right - 1.0}] $y_vbn
pin sb metal3 [expr {$ring_right - 1.0}] $y_sb
pin sbb metal3 [expr {$ring_right - 1.0}] $y_sbb_low
name t1 metal4 $x_t1 [expr {($y_t1_tail + $y_row2_t1)/2}]
name t2 metal4 $x_t2 [expr {($y_t2 + $y_t2_tail)/2}]
name vbt metal4 $x_vbt [expr {($y_vbt_low + $y_vbt_high)/2}]
name foot1 metal3 [expr {[strip_x $xt1 0] + 0.5}] $y_foot1
name foot2 metal3 [expr {[strip_x $xt2 0] + 0.5}] $y_foot2
name footb metal4 $x_footb_drop [expr {($y_sbt + $y_footb)/2}]

# write, EXTBlock over the loads is added afterwards by scripts/extblock.py
write_gds postamp
quit -noprompt
