# FAIT post-amplifier layout, written to build/layout/postamp.gds

# fixed seed, so that the generated cell names repeat
random seed 1
load postamp
box values 0 0 0 0

# Helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc via {layer x y {w 0.2} {h 0.2}} {
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc hline {layer x1 x2 y h} {
    rect $layer $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

proc place {name device params x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
}

proc strip_x {dev k} {
    lassign $dev x y w l nf
    expr {$x + 0.15 + $k*($l + 0.38)}
}

proc centre_y {dev} {
    lassign $dev x y w
    expr {$y + $w/2.0 + 0.37}
}

proc pad_y {dev side} {
    lassign $dev x y w
    expr {$side eq "top" ? $y + $w + 0.59 : $y + 0.15}
}

# The generator puts finger k's source or drain strip (even k drain, odd k source) at
# x + 0.15 + k (l + 0.38), and finger j's gate pads between strips j and j + 1, 0.15 above the
# device's bottom edge and 0.15 below its top edge.
proc nmos {name x y w l nf} {
    place $name sg13_lv_nmos [list w $w l $l nf $nf] $x $y
    set dev [list $x $y $w $l $nf]

    # The gate pads of the 0.5 um fingers hold too little metal2 for its minimum area (M2.d),
    # so each one is lengthened away from the device.
    if {$l < 1} {
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {[strip_x $dev $j] + ($l + 0.38)/2}]
            rect metal2 [expr {$gx - 0.14}] [expr {$y + $w + 0.445}] [expr {$gx + 0.14}] [expr {$y + $w + 0.965}]
            rect metal2 [expr {$gx - 0.14}] [expr {$y - 0.225}] [expr {$gx + 0.14}] [expr {$y + 0.295}]
        }
    }
    return $dev
}

# via2 from every drain strip to the track at drain_y, every source strip to source_y, and
# every gate pad on one side to the line at pad_y
proc connect {dev drain_y source_y {side ""}} {
    lassign $dev x y w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        set track [expr {$k % 2 ? $source_y : $drain_y}]
        via via2 [strip_x $dev $k] $track
    }
    if {$side ne ""} {
        for {set j 0} {$j < $nf} {incr j} {
            via via2 [expr {[strip_x $dev $j] + ($l + 0.38)/2}] [pad_y $dev $side]
        }
    }
}

# Dummy: strips to the vss track, gates to the strips by metal2 over the top pads
proc dummy {dev vss_y} {
    lassign $dev x y w l nf
    connect $dev $vss_y $vss_y
    rect metal2 [expr {$x + 0.05}] [expr {$y + $w + 0.30}] [expr {[strip_x $dev $nf] + 0.1}] [expr {$y + $w + 0.735}]
}

# ptap strip: diffusion and metal1 0.3 wide, contacts 0.16 wide along its middle
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# vss track down to a ptap strip
proc to_ptap {x y} {
    via via1 $x $y
    via metal2 $x $y 0.3 0.6
    via via2 $x $y
}

# Floorplan
set unit_w 2.06
set unit_pitch 2.76
set tail_y 1.3
set row2_y 12.84
set row1_y 19.28
set quad_x 1.8
set quad_right [expr {$quad_x + 3*$unit_pitch + $unit_w}]
set tail2_x 17.0
set ring_mid 26.17
set ring_top 37.93
set ring_right 32.5
set low_y 25.75

# Stage 1 tail
set xt1 [nmos xt1 1.3 $tail_y 10 1 8]

# Cross-quad, dummies at the row ends: row 1 D A B D, row 2 D B A D.
# A is xm1 (s1n, inp), B is xm2 (s1p, inn).
foreach {name col row} {xd1 0 1 xm1a 1 1 xm2a 2 1 xd2 3 1 xd3 0 2 xm2b 1 2 xm1b 2 2 xd4 3 2} {
    set y [expr {$row == 1 ? $row1_y : $row2_y}]
    set dev($name) [nmos $name [expr {$quad_x + $col*$unit_pitch}] $y 5 0.5 2]
}

# Stage 2 pair and tail
set xt2 [nmos xt2 $tail2_x $tail_y 10 1 8]
set xm3 [nmos xm3 18.5 $row1_y 5 0.5 4]
set xm4 [nmos xm4 23.02 $row1_y 5 0.5 4]

# Loads side by side, heads 4.38 above and below the centre
set load_y 27.52
foreach {name x} {xr1 5.22 xr2 8.72 xr3 20.92 xr4 24.42} {
    place $name rppd {w 2 l 8.2 bar 0 guard 0} [expr {$x - 1.0}] $load_y
    set load($name) $x
}
set head_low [expr {$load_y + 4.53 - 4.38}]
set head_high [expr {$load_y + 4.53 + 4.38}]

# Substrate ring, with a strip between the loads and the transistors
ptap 0 0 [expr {$ring_right + 0.15}] 0.3
ptap 0 [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
ptap 0 0 0.3 [expr {$ring_top + 0.15}]
ptap [expr {$ring_right - 0.15}] 0 [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
ptap 0 [expr {$ring_mid - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_mid + 0.15}]

# Straps on metal4
set x_inp 0.8
set x_t1 13.6
set x_s1p 14.6
set x_s1n 15.6
set x_t2 29.3
set x_outp 30.3
set x_outn 31.3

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
    }
    set y_t1 [expr {$yc - 0.6}]
    set y_vss [expr {$yc - 1.8}]
    set x_first [expr {$quad_x + $unit_pitch}]
    hline metal3 $x_first [expr {$x_s1n + 0.3}] $y_s1n 0.4
    hline metal3 $x_first [expr {$x_s1p + 0.3}] $y_s1p 0.4
    hline metal3 $x_first [expr {$x_t1 + 0.3}] $y_t1 0.4
    hline metal3 0 $quad_right $y_vss 0.4
    via via3 $x_s1n $y_s1n
    via via3 $x_s1p $y_s1p
    via via3 $x_t1 $y_t1
    to_ptap 0.15 $y_vss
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

# Stage 1 gates: inp above row 1 and below row 2, inn between the rows
set y_inp_top [pad_y $dev(xm1a) top]
set y_inp_bottom [pad_y $dev(xm1b) bottom]
hline metal3 [expr {$x_inp - 0.3}] [expr {$quad_x + 2*$unit_pitch}] $y_inp_top 0.3
hline metal3 [expr {$x_inp - 0.3}] [expr {$quad_x + 3*$unit_pitch}] $y_inp_bottom 0.3
via via3 $x_inp $y_inp_top
via via3 $x_inp $y_inp_bottom
vline metal4 $x_inp [expr {$y_inp_bottom - 0.15}] [expr {$y_inp_top + 0.15}] 0.6
set y_inn_low [pad_y $dev(xm2b) top]
set y_inn_high [pad_y $dev(xm2a) bottom]
rect metal3 $quad_x [expr {$y_inn_low - 0.2}] $quad_right [expr {$y_inn_high + 0.2}]

# Stage 1 tail: drains to t1, sources to vss, gates to vbn along the bottom
set yc [centre_y $xt1]
set y_tail_t [expr {$yc + 1.5}]
set y_tail_vss [expr {$yc - 1.5}]
set y_vbn [pad_y $xt1 bottom]
hline metal3 [expr {[strip_x $xt1 0] - 0.2}] [expr {$x_t1 + 0.3}] $y_tail_t 0.5
hline metal3 0 [expr {[strip_x $xt1 8] + 0.2}] $y_tail_vss 0.5
via via3 $x_t1 $y_tail_t
to_ptap 0.15 $y_tail_vss
connect $xt1 $y_tail_t $y_tail_vss bottom
vline metal4 $x_t1 [expr {$y_tail_t - 0.25}] [expr {[centre_y $dev(xm1a)] - 0.4}] 0.6

# Stage 2 pair: tracks +1.8 outn, +0.6 outp, -0.6 t2; gates s1p on top, s1n below
set yc [centre_y $xm3]
set y_outn [expr {$yc + 1.8}]
set y_outp [expr {$yc + 0.6}]
set y_t2 [expr {$yc - 0.6}]
hline metal3 [expr {[strip_x $xm3 0] - 0.2}] [expr {$x_outn + 0.3}] $y_outn 0.4
hline metal3 [expr {[strip_x $xm4 0] - 0.2}] [expr {$x_outp + 0.3}] $y_outp 0.4
hline metal3 [expr {[strip_x $xm3 0] - 0.2}] [expr {$x_t2 + 0.3}] $y_t2 0.4
via via3 $x_outn $y_outn
via via3 $x_outp $y_outp
via via3 $x_t2 $y_t2
connect $xm3 $y_outn $y_t2 top
connect $xm4 $y_outp $y_t2 bottom
set y_gate3 [pad_y $xm3 top]
set y_gate4 [pad_y $xm4 bottom]
hline metal3 [expr {$x_s1p - 0.3}] [expr {[strip_x $xm3 4] - 0.1}] $y_gate3 0.3
hline metal3 [expr {$x_s1n - 0.3}] [expr {[strip_x $xm4 4] - 0.1}] $y_gate4 0.3
via via3 $x_s1p $y_gate3
via via3 $x_s1n $y_gate4

# Stage 2 tail
set yc [centre_y $xt2]
hline metal3 [expr {[strip_x $xt2 0] - 0.2}] [expr {$x_t2 + 0.3}] $y_tail_t 0.5
hline metal3 [expr {[strip_x $xt2 0] - 0.2}] [expr {$ring_right + 0.15}] $y_tail_vss 0.5
via via3 $x_t2 $y_tail_t
to_ptap $ring_right $y_tail_vss
connect $xt2 $y_tail_t $y_tail_vss bottom
vline metal4 $x_t2 [expr {$y_tail_t - 0.25}] [expr {$y_t2 + 0.2}] 0.6
hline metal3 [strip_x $xt1 0] [strip_x $xt2 8] $y_vbn 0.4

# Loads: vdd across the top heads; the right load of each pair leaves at its head, the left one
# is brought down on metal2 below the ptap strip so that the two runs do not cross
hline metal3 [expr {$load(xr1) - 1.0}] [expr {$load(xr4) + 1.0}] $head_high 0.5
foreach name {xr1 xr2 xr3 xr4} {
    via via2 $load($name) $head_high 1.6 0.2
}
foreach {name x_strap} [list xr2 $x_s1p xr4 $x_outp] {
    via via2 $load($name) $head_low 1.6 0.2
    hline metal3 [expr {$load($name) - 0.9}] [expr {$x_strap + 0.3}] $head_low 0.5
    via via3 $x_strap $head_low
}
foreach {name x_strap} [list xr1 $x_s1n xr3 $x_outn] {
    vline metal2 $load($name) [expr {$low_y - 0.2}] [expr {$head_low + 0.1}] 0.6
    via via2 $load($name) $low_y
    hline metal3 [expr {$load($name) - 0.3}] [expr {$x_strap + 0.3}] $low_y 0.3
    via via3 $x_strap $low_y
}

# Inter-stage straps
set y_row2 [centre_y $dev(xm2b)]
vline metal4 $x_s1p [expr {$y_row2_s1p - 0.2}] [expr {$head_low + 0.25}] 0.6
vline metal4 $x_s1n [expr {$y_row2_s1n - 0.2}] [expr {$low_y + 0.15}] 0.6
vline metal4 $x_outp [expr {$y_outp - 0.2}] [expr {$head_low + 0.25}] 0.6
vline metal4 $x_outn [expr {$y_outn - 0.2}] [expr {$low_y + 0.15}] 0.6

# Ports
proc pin {name layer x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name center $layer
    port make
}
pin vdd metal3 [expr {$load(xr2) + 1.75}] $head_high
pin vss metal3 0.6 $y_tail_vss
pin inp metal4 $x_inp [expr {($y_inp_top + $y_inp_bottom)/2}]
pin inn metal3 [expr {$quad_x + 2*$unit_pitch - 0.35}] [expr {($y_inn_low + $y_inn_high)/2}]
pin outp metal4 $x_outp [expr {$y_outp + 1.5}]
pin outn metal4 $x_outn [expr {$y_outn + 0.8}]
pin s1p metal4 $x_s1p [expr {$y_row2 + 3.0}]
pin s1n metal4 $x_s1n [expr {$y_row2 + 3.0}]
pin vbn metal3 [expr {$tail2_x - 2.0}] $y_vbn

# write, EXTBlock over the loads is added afterwards by scripts/extblock.py
select top cell
file mkdir build/layout
gds write build/layout/postamp.gds
quit -noprompt
