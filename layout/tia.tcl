# FAIT TIA cell: main and replica shunt-feedback amplifiers with the reference steering
source [file join [file dirname [info script]] lib.tcl]

# kit npn cell
gds readonly true
gds flatten false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load tia

# rppd, its EXTBlock added to the GDS afterwards by scripts/extblock.py
proc resistor {name w l x y} {
    place [device rppd [list w $w l $l bar 0 guard 0]] $name $x $y
}
# M2 pad centre of a vertical rppd end
proc rend {l y side} { expr {$y + $side * ($l / 2.0 + 0.24)} }

# small single-finger MOS with M1 stubs to its source (west), drain (east) and gate
# (top or bottom); the stacks end on the metals in levels, and the stub ends are returned
proc mos {name kind w l x y gate levels} {
    set top [expr {$gate eq "top"}]
    set params [list w $w l $l topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0]
    place [device $kind $params] $name $x $y
    set a [expr {$l / 2.0 + 0.19}]
    set h [expr {min(0.15, $w / 2.0 - 0.07)}]
    rect metal1 [expr {$x - $a - 1.2}] [expr {$y - $h}] [expr {$x - $a}] [expr {$y + $h}]
    rect metal1 [expr {$x + $a}] [expr {$y - $h}] [expr {$x + $a + 1.2}] [expr {$y + $h}]
    set s [expr {$gate eq "top" ? 1 : -1}]
    set yg [expr {$y + $s * ($w / 2.0 + 1.1)}]
    set yp [expr {$y + $s * ($w / 2.0 + 0.14)}]
    rect metal1 [expr {$x - 0.13}] [expr {min($yg, $yp)}] [expr {$x + 0.13}] [expr {max($yg, $yp)}]
    set ends [list [expr {$x - $a - 1.0}] $y [expr {$x + $a + 1.0}] $y $x $yg]
    foreach {xe ye} $ends level $levels { stack $xe $ye 1 $level }
    return $ends
}

# substrate and well ties along x at height y
proc ptap {x1 x2 y} { tap p [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.3}] 0.1 }
proc ntap {x1 x2 y} { tap n [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.3}] 0.1 }

# npn array
# 6 by 6 kit cells: the inner 4 by 4 holds main (A) and replica (B) units in rows
# ABBA, BAAB, BAAB, ABBA, the outer ring is dummies with every terminal on vss
set px 6.7
set py 7.11
set pattern {ABBA BAAB BAAB ABBA}
set count(A) 0
set count(B) 0
set prefix(A) xq1
set prefix(B) xq2
set units {a b c d e f g h}

# M2 tracks above the collectors and below the bases of each active row, with vss
# shields between main and replica tracks and between the rows. Main and replica take the
# inner tracks in turn, row by row, so that out and rout (base and rbase) see the same
# neighbours and the same jog lengths.
set inner 1.85
set outer 2.95
proc track {kind node row} {
    set first [expr {$row % 2 ? "A" : "B"}]
    set offset [expr {$kind eq $first ? $::inner : $::outer}]
    expr {$node eq "c" ? $offset : -$offset}
}
set shields {2.4 3.555 4.71}

# M3 buses left (main) and right (replica) of the array
set xc [expr {2.5 * $px}]
set bus(A,c) [expr {-$px / 2 - 1.2}]
set bus(A,b) [expr {-$px / 2 - 3.2}]
set bus(B,c) [expr {2 * $xc - $bus(A,c)}]
set bus(B,b) [expr {2 * $xc - $bus(A,b)}]
set top [expr {5 * $py + 3.78}]
set bottom -3.33

for {set row 0} {$row < 6} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set x [expr {$col * $px}]
        set y [expr {$row * $py}]
        if {$row == 0 || $row == 5 || $col == 0 || $col == 5} {
            place npn13G2 qdummy_${row}_${col} $x $y
            rect metal1 [expr {$x - 0.35}] [expr {$y - 1.26}] [expr {$x + 0.35}] [expr {$y + 1.25}]
        } else {
            set kind [string index [lindex $pattern [expr {4 - $row}]] [expr {$col - 1}]]
            lappend unit_boxes($kind) [place npn13G2 $prefix($kind)[lindex $units $count($kind)] $x $y]
            incr count($kind)
            # collector and base jogs to their tracks
            set yc [expr {$y + [track $kind c $row]}]
            rect metal1 [expr {$x - 0.3}] [expr {$y + 1.1}] [expr {$x + 0.3}] [expr {$yc + 0.2}]
            via 1 $x $yc 0.4 0.2 0.06
            set yb [expr {$y + [track $kind b $row]}]
            rect metal1 [expr {$x - 0.3}] [expr {$yb - 0.2}] [expr {$x + 0.3}] [expr {$y - 1.1}]
            via 1 $x $yb 0.4 0.2 0.06
        }
        # emitter up to the vss column
        via 2 $x $y 1 1 0.06
    }
}

# main and replica units share one centroid
lassign [centroid $unit_boxes(A)] ax ay
require_centre "npn array replica" $unit_boxes(B) $ax $ay 0.001

# vss columns and bars, substrate ties above and below
for {set col 0} {$col < 6} {incr col} {
    set x [expr {$col * $px}]
    rect metal3 [expr {$x - 0.6}] [expr {$bottom - 2.0}] [expr {$x + 0.6}] [expr {$top + 2.0}]
    stack $x -4.3 1 3
    stack $x 40.2 1 3
}
ptap -1.0 [expr {5 * $px + 1.0}] -4.3
ptap -1.0 [expr {5 * $px + 1.0}] 40.2
rect metal3 -0.6 [expr {$bottom - 3.2}] [expr {5 * $px + 0.6}] [expr {$bottom - 2.0}]
rect metal3 -0.6 [expr {$top + 2.0}] [expr {5 * $px + 0.6}] [expr {$top + 3.2}]

# track shields, tied to every vss column
for {set row 0} {$row < 5} {incr row} {
    foreach dy $shields {
        set y [expr {$row * $py + $dy}]
        rect metal2 -0.6 [expr {$y - 0.1}] [expr {5 * $px + 0.6}] [expr {$y + 0.1}]
        for {set col 0} {$col < 6} {incr col} {
            set x [expr {$col * $px}]
            via 2 $x $y 0.2 0.2 0.06
        }
    }
}

# collector and base tracks, each run to its own bus
for {set row 1} {$row < 5} {incr row} {
    set y [expr {$row * $py}]
    foreach kind {A B} {
        foreach node {c b} {
            set yt [expr {$y + [track $kind $node $row]}]
            if {$kind eq "A"} {
                set x1 [expr {$bus($kind,$node) - 0.3}]
                set x2 [expr {4 * $px + 0.3}]
            } else {
                set x1 [expr {$px - 0.3}]
                set x2 [expr {$bus($kind,$node) + 0.3}]
            }
            rect metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
            set xb $bus($kind,$node)
            via 2 $xb $yt 0.4 0.2 0.06
        }
    }
}
foreach kind {A B} {
    rect metal3 [expr {$bus($kind,c) - 0.3}] [expr {$py - 3.0}] [expr {$bus($kind,c) + 0.3}] [expr {4 * $py + 3.0}]
    rect metal3 [expr {$bus($kind,b) - 0.3}] -4.0 [expr {$bus($kind,b) + 0.3}] [expr {4 * $py + 3.0}]
}
pin base metal3 $bus(A,b) -3.5
pin rbase metal3 $bus(B,b) -3.5

# rppd columns at the left edge, 2 um apart, and one more pitch to the cell's edge
set rb_l 95
set rs2_l 110
set x_rb -48.0
set column_pitch [expr {[width [device rppd {w 0.5 l 95 bar 0 guard 0}]] + 2.0}]
set x_rs [expr {$x_rb - $column_pitch}]
set x_rs2 [expr {$x_rs - $column_pitch}]
set x_left [expr {$x_rs2 - $column_pitch}]

# power rails: vdd over the core, vss under it
wire metal4 1.0 $x_rs2 44.5 57.3 44.5
wire metal4 1.0 $x_left -8.5 78.0 -8.5
foreach x {0 16.75 33.5} {
    wire metal3 1.2 $x -5.9 $x -8.5
    via 3 $x -8.5 0.6 0.6 0.06
}
pin vdd metal4 0.0 44.5
pin vss metal4 10.0 -8.5

# main (s = -1) and replica (s = 1) amplifiers beside the array
set load_l 0.5
set load_nf 12
set rf_l 18.9
# The feedback resistor sits 1.95 um outside the base bus, and the load and feedback capacitor
# 7.5 um outside the resistor, so both follow the array's width.
foreach s {-1 1} name {1 2} kind {A B} {
    set in [expr {-$s}]
    set xb $bus($kind,c)
    set xr [expr {$bus($kind,b) + $s * 1.95}]
    set xl [expr {$xr + $s * 7.5}]
    set x_load($kind) $xl

    # load, twelve 10 um fingers with odd strips as drain and even strips as source
    set pload [device sg13_lv_pmos [list w 10 l $load_l nf $load_nf conn_gates 1 botc 0 viagate 0 viasrc 0 viadrn 0]]
    place $pload xpl$name $xl 31.0
    for {set k 0} {$k <= $load_nf} {incr k} {
        set x [expr {$xl + ($k - $load_nf/2.0) * ($load_l + 0.38)}]
        set y [expr {$k % 2 ? 27.1 : 26.4}]
        via 1 $x $y 0.2 0.2 0.06
    }
    wire metal2 0.4 [expr {$xl - 5.5 * $in}] 27.1 [expr {$xl + 6.1 * $in}] 27.1
    wire metal2 0.4 [expr {$xl - 6.3 * $in}] 26.4 [expr {$xl + 5.5 * $in}] 26.4
    stack [expr {$xl + 6.1 * $in}] 27.1 2 4
    wire metal4 0.4 [expr {$xl + 6.1 * $in}] 27.1 $xb 27.1
    via 3 $xb 27.1 0.3 0.3 0.06

    # gate up to the vbl rail, well tie and supply
    rect metal1 [expr {$xl - 0.4}] 36.045 [expr {$xl + 0.4}] 36.6
    via 1 $xl 36.4 0.2 0.2 0.06
    wire metal2 0.4 $xl 36.4 $xl 43.5
    ntap [expr {$xl - 5.0}] [expr {$xl + 5.0}] 37.3
    rect nwell [expr {$xl - 5.74}] 25.69 [expr {$xl + 5.74}] 38.0
    stack [expr {$xl - 4.6 * $in}] 37.3 1 2
    wire metal2 0.4 [expr {$xl - 4.6 * $in}] 37.3 [expr {$xl - 6.3 * $in}] 37.3
    stack [expr {$xl - 6.3 * $in}] 37.3 2 3
    stack [expr {$xl - 6.3 * $in}] 26.4 2 3
    wire metal3 0.6 [expr {$xl - 6.3 * $in}] 26.4 [expr {$xl - 6.3 * $in}] 44.5
    via 3 [expr {$xl - 6.3 * $in}] 44.5 0.4 0.4 0.06

    # feedback resistor
    resistor xrf$name 1 $rf_l $xr 13.0
    stack $xr [rend $rf_l 13.0 1] 2 4
    wire metal4 0.4 $xr [rend $rf_l 13.0 1] $xb [rend $rf_l 13.0 1]
    via 3 $xb [rend $rf_l 13.0 1] 0.3 0.3 0.06
    stack $xr [rend $rf_l 13.0 -1] 2 4

    # feedback capacitor: top plate to the collector bus, bottom plate to the input
    place [device cap_cmim {w 6 l 6}] xcf$name $xl 13.0
    rect metal6 [expr {min($xl + 2.0 * $in, $xl + 5.5 * $in)}] 12.0 [expr {max($xl + 2.0 * $in, $xl + 5.5 * $in)}] 14.0
    stack [expr {$xl + 4.6 * $in}] 13.0 4 6
    wire metal4 0.4 [expr {$xl + 4.6 * $in}] 13.0 $xb 13.0
    via 3 $xb 13 0.3 0.3 0.06
    wire metal5 1.0 $xl 9.4 $xl 7.4
    stack $xl 7.4 4 5
    wire metal4 0.4 $xl 7.4 $xl 3.0 $xr 3.0
}

# ref filter: two equal MIM units side by side over the core, centred on the array and 2.9 um
# above the vdd rail
set cfilter [device cap_cmim {w 58 l 58}]
set filter_gap 1.8
set filter_bottom 47.4

# replica output through the 20 kOhm filter resistor to ref. Its ref end stays just below the
# filter capacitor, because a via stack under the MIM would meet the bottom plate on Metal5.
set rr_l 38
set rr_x 60.0
set rr_y [expr {$filter_bottom - 1.4 - $rr_l / 2.0 - 0.24}]
resistor xrr 0.5 $rr_l $rr_x $rr_y
set rr_low [rend $rr_l $rr_y -1]

# rout leaves its bus on M4 and drops on M3 to the resistor; out leaves on the mirror image of
# that run and ends on its pin, so that the two collector nets keep equal wiring
proc output_run {x_bus x_end y_end} {
    wire metal4 0.4 $x_bus 18.0 $x_end 18.0
    via 3 $x_bus 18 0.3 0.3 0.06
    stack $x_end 18.0 3 4
    wire metal3 0.4 $x_end 18.0 $x_end $y_end
}
set run_end [expr {$rr_x + 1.5}]
output_run $bus(B,c) $run_end $rr_low
stack $run_end $rr_low 2 3
wire metal2 0.4 $run_end $rr_low $rr_x $rr_low
output_run $bus(A,c) [expr {2 * $xc - $run_end}] $rr_low
pin out metal3 [expr {2 * $xc - $run_end}] $rr_low

# The top plates are joined on TopMetal1 across the gap, 1.85 um into each plate; ref lands on
# the right unit's plate and the bottom plates drop to the vss bar above the array.
lassign [place $cfilter xcr1 [expr {$xc - $filter_gap/2 - [width $cfilter]}] $filter_bottom ll] x1 y1 x2 y2
lassign [place $cfilter xcr2 [expr {$xc + $filter_gap/2}] $filter_bottom ll] x3 y3 x4 y4
set filter_mid [expr {($y1 + $y2)/2}]
rect metal6 [expr {$x2 - 1.85}] [expr {$filter_mid - 3.0}] [expr {$x3 + 1.85}] [expr {$filter_mid + 3.0}]
set rr_high [rend $rr_l $rr_y 1]
stack $rr_x $rr_high 2 6
rect metal6 [expr {$rr_x - 0.9}] $rr_high [expr {$rr_x + 0.9}] [expr {$filter_bottom + 2.6}]
pin ref metal3 $rr_x $rr_high
set vss_bar [expr {$top + 2.6}]
foreach x [list [expr {$xc - 6.75}] [expr {$xc + 6.75}]] {
    wire metal5 1.0 $x $filter_bottom $x $vss_bar
    stack $x $vss_bar 3 5
}

# MIM row below the core, tops 7.5 um under the vss rail: the off-gate's two capacitors 0.8 um
# apart, then 2 um gaps to the load gate filter and the detector dummy. Each top plate is reached
# by a TopMetal1 tab 1.3 um deep, each bottom plate by a Metal5 strap from its top edge.
set caps_top -16.0
set x_cap -39.55
foreach {name w l gap} {xcs2 12 26 0.8 xcs1 12 26 2.0 xcb 40 40 2.0 xcd 39 39 2.0} {
    set cell [device cap_cmim [list w $w l $l]]
    lassign [place $cell $name $x_cap [expr {$caps_top - [height $cell]}] ll] cap_x1 cap_y1
    set cap_bottom($name) $cap_y1
    set x_cap [expr {$x_cap + [width $cell] + $gap}]
}
set tab_bottom [expr {$caps_top - 1.3}]

# replica input: detector dummy below the core, fed down from the replica feedback pair
wire metal4 0.4 $x_load(B) 3.0 57.0 3.0
stack 57.0 3.0 3 4
wire metal3 0.6 57.0 3.0 57.0 -13.6
stack 57.0 -13.6 3 6
rect metal6 56.0 $tab_bottom 58.0 -12.6
pin ithr metal3 57.0 -5.0
wire metal5 1.0 40.0 $caps_top 40.0 -8.5
stack 40.0 -8.5 4 5

# load gate filter: top plate on vbl, bottom plate on vdd
wire metal2 0.4 -24.5 43.5 $x_load(B) 43.5
stack -24.5 43.5 2 3
wire metal3 0.6 -24.5 43.5 -24.5 -12.0
stack -24.5 -12.0 3 4
wire metal4 0.4 -24.5 -12.0 -5.0 -12.0
stack -5.0 -12.0 4 6
rect metal6 -6.0 $tab_bottom -4.0 -11.1
wire metal5 1.0 25.0 $caps_top 25.0 -11.0
stack 25.0 -11.0 4 5
wire metal4 0.6 25.0 -11.0 55.8 -11.0
wire metal3 0.6 55.8 26.4 55.8 -11.0
via 3 55.8 -11 0.4 0.4 0.06

# off-gate capacitors: bottom plates joined across the gap and strapped to vss
wire metal5 1.0 -20.0 $caps_top -20.0 -8.5
stack -20.0 -8.5 4 5
rect metal5 -26.5 -30.0 -25.4 -20.0

# long rppd columns on the left: load gate filter, the off-gate's two sections
resistor xrb 0.5 $rb_l $x_rb 0.0
resistor xrs1 0.5 $rb_l $x_rs 0.0
resistor xrs2 0.5 $rs2_l $x_rs2 0.0

# load reference
set pu [mos xpu sg13_lv_pmos 8 2 -40.0 36.0 bottom {4 3 4}]
set pd [mos xpd sg13_lv_pmos 2 0.5 -31.0 37.0 bottom {4 3 4}]
rect nwell -43.6 30.9 -27.9 42.3
ntap -43.0 -28.5 41.5
set nu [mos xnu sg13_lv_nmos 2 1 -40.0 26.0 top {4 3 4}]
set nv [mos xnv sg13_lv_nmos 2 1 -31.0 26.0 top {4 3 4}]
ptap -43.0 -28.5 22.8

# on-gate inverter, and the off-gate's pull-down with its substrate tie
set pinv [mos xinp sg13_lv_pmos 1 0.13 -31.0 17.0 bottom {4 4 4}]
rect nwell -33.6 15.9 -28.3 20.5
ntap -33.0 -29.0 19.5
rect metal1 -33.7 19.24 -32.9 19.76
stack -33.5 19.5 1 3
set ninv [mos xinn sg13_lv_nmos 0.5 0.13 -31.0 11.0 top {3 3 3}]
ptap -33.0 -28.5 8.9
set ngd [mos xgoff sg13_lv_nmos 1 0.13 -41.0 11.0 bottom {3 4 3}]
ptap -42.6 -39.4 12.9
stack [lindex $ngd 0] 12.9 1 3
wire metal3 0.4 [lindex $ngd 0] 11.0 [lindex $ngd 0] 12.9

# steering pair in its own well on iref, the off branch's diode and resistor
set pon [mos xpon sg13_lv_pmos 3 0.3 -40.0 3.0 top {3 4 3}]
set poff [mos xpoff sg13_lv_pmos 3 0.3 -31.0 3.0 top {3 3 4}]
rect nwell -42.6 -0.1 -28.4 4.9
ntap -42.0 -29.0 0.5
resistor xrd 1 7.4 -25.5 3.0
place npn13G2 xqd -31.0 -5.0
rect metal1 -29.4 -6.26 -29.1 -3.75
rect metal1 -30.1 -6.26 -29.1 -6.02
rect metal1 -30.1 -3.99 -29.1 -3.75
stack -29.25 -5.0 1 3
stack -31.0 -5.0 2 4
wire metal4 0.6 -31.0 -5.0 -31.0 -8.5

# vdd in the left block
wire metal3 0.4 -44.5 44.5 -44.5 36.0
wire metal3 0.4 -33.5 44.5 -33.5 17.0
foreach x {-44.5 -33.5} { via 3 $x 44.5 0.3 0.3 0.06 }
wire metal4 0.4 -44.5 36.0 [lindex $pu 0] 36.0
via 3 -44.5 36.0 0.3 0.3 0.06
foreach {x y} [list [lindex $pd 0] 37.0 [lindex $pinv 0] 17.0] {
    wire metal4 0.4 -33.5 $y $x $y
    via 3 -33.5 $y 0.3 0.3 0.06
}
rect metal1 -44.7 41.24 -41.9 41.76
stack -44.5 41.5 1 3

# vss in the left block
wire metal3 0.4 -45.5 -8.5 -45.5 26.0
via 3 -45.5 -8.5 0.3 0.3 0.06
wire metal4 0.4 -45.5 26.0 [lindex $nv 0] 26.0
via 3 -45.5 26 0.3 0.3 0.06
wire metal3 0.4 -34.5 26.0 -34.5 8.9
via 3 -34.5 26 0.3 0.3 0.06
rect metal1 -34.7 8.64 -32.9 9.16
stack -34.5 8.9 1 3
wire metal3 0.4 -34.5 11.0 [lindex $ninv 0] 11.0
wire metal3 0.4 -45.5 11.0 [lindex $ngd 0] 11.0
rect metal1 -45.7 22.54 -42.9 23.06
stack -45.5 22.8 1 3

# nu: mirror node of the load reference
wire metal3 0.4 [lindex $pu 2] 36.0 -37.81 26.0 [lindex $nu 2] 26.0
wire metal4 0.4 [lindex $nu 4] [lindex $nu 5] [lindex $nv 4] [lindex $nv 5]
via 3 -37.81 28.1 0.3 0.3 0.06
wire metal3 0.4 -37.81 26.0 -37.81 28.1

# vblr: pmos diode, mirror output and the top of rb
wire metal3 0.4 [lindex $pd 2] 37.0 -29.4 37.0 -29.4 26.0 [lindex $nv 2] 26.0
wire metal4 0.4 [lindex $pd 4] [lindex $pd 5] -29.4 [lindex $pd 5]
via 3 -29.4 [lindex $pd 5] 0.3 0.3 0.06
wire metal3 0.4 -29.4 37.0 -29.4 [rend $rb_l 0.0 1]
wire metal2 0.4 -29.4 [rend $rb_l 0.0 1] $x_rb [rend $rb_l 0.0 1]
stack -29.4 [rend $rb_l 0.0 1] 2 3

# vbp
wire metal4 0.4 [lindex $pu 4] [lindex $pu 5] -46.5 [lindex $pu 5]
pin vbp metal4 -46.5 [lindex $pu 5]

# ref_en: inverter gates and the top of the first off-gate section
wire metal4 0.4 -46.5 15.4 -27.0 15.4
wire metal3 0.4 [lindex $pinv 4] 15.4 [lindex $ninv 4] [lindex $ninv 5]
pin ref_en metal4 -46.5 15.4
stack -27.0 15.4 3 4
wire metal3 0.4 -27.0 15.4 -27.0 46.5
stack -27.0 46.5 2 3
wire metal2 0.4 -27.0 46.5 $x_rs 46.5 $x_rs [rend $rb_l 0.0 1]

# gon: inverter output to the on-gate and the pull-down's gate
wire metal3 0.4 [lindex $pinv 2] 17.0 [lindex $ninv 2] 11.0
stack [lindex $pinv 2] 13.9 2 3
wire metal2 0.4 [lindex $pinv 2] 13.9 -38.745 13.9
stack -38.745 13.9 2 3
wire metal3 0.4 -38.745 13.9 -38.745 5.6 [lindex $pon 4] 5.6
wire metal3 0.4 -38.745 [lindex $ngd 5] [lindex $ngd 4] [lindex $ngd 5]

# goffm: the two sections' bottoms and the second capacitor, tabbed at its bottom edge
wire metal2 0.4 $x_rs2 [rend $rs2_l 0.0 -1] $x_rs [rend $rs2_l 0.0 -1] $x_rs [rend $rb_l 0.0 -1]
stack $x_rs [rend $rb_l 0.0 -1] 2 3
set y_goffm [expr {$cap_bottom(xcs1) - 2.8}]
wire metal3 0.4 $x_rs [rend $rb_l 0.0 -1] $x_rs $y_goffm -15.0 $y_goffm
stack -15.0 $y_goffm 3 6
rect metal6 -16.0 [expr {$y_goffm - 0.9}] -14.0 [expr {$cap_bottom(xcs1) + 1.3}]

# goff: top of the second section to the off-gate, the pull-down's drain and the first capacitor
stack $x_rs2 [rend $rs2_l 0.0 1] 2 3
wire metal3 0.4 $x_rs2 [rend $rs2_l 0.0 1] $x_rs2 7.0
stack $x_rs2 7.0 3 4
wire metal4 0.4 $x_rs2 7.0 [lindex $poff 4] 7.0 [lindex $poff 4] [lindex $poff 5]
wire metal4 0.4 [lindex $ngd 2] 11.0 [lindex $ngd 2] 7.0
stack -43.0 7.0 3 4
wire metal3 0.4 -43.0 7.0 -43.0 -13.6 -37.5 -13.6
stack -37.5 -13.6 3 6
rect metal6 -38.5 $tab_bottom -36.5 -12.6

# vbl at the bottom of rb into the load gate capacitor
stack $x_rb [rend $rb_l 0.0 -1] 2 4
wire metal4 0.4 $x_rb [rend $rb_l 0.0 -1] -11.3 [rend $rb_l 0.0 -1]
stack -11.3 [rend $rb_l 0.0 -1] 4 6
rect metal6 -12.2 [expr {[rend $rb_l 0.0 -1] - 1.0}] -8.0 [expr {[rend $rb_l 0.0 -1] + 1.0}]

# iref: both sources and the well tie
wire metal3 0.4 [lindex $pon 0] 3.0 [lindex $pon 0] 0.5 [lindex $poff 0] 0.5 [lindex $poff 0] 3.0
stack -36.0 0.5 1 3
pin iref metal3 -36.0 0.5

# in: main input to the on-switch
wire metal4 0.4 [lindex $pon 2] 3.0 $x_load(A) 3.0
pin in metal4 -20.0 3.0

# dum and dumb: off branch
wire metal3 0.4 [lindex $poff 2] 3.0 -25.5 3.0 -25.5 [rend 7.4 3.0 1]
stack -25.5 [rend 7.4 3.0 1] 2 3
wire metal3 0.4 -29.25 -5.0 -25.5 -5.0 -25.5 [rend 7.4 3.0 -1]
stack -25.5 [rend 7.4 3.0 -1] 2 3

# standby switch
# One finger, and mos ends its stubs this far from the device centre. The gate leaves on Metal4
# at the left edge, flush with the end of the vss rail.
set switch_l 0.13
set reach [expr {$switch_l / 2.0 + 0.19 + 1.0}]
set x_edge [expr {$x_left - 0.3}]

# vbl pull-up over the main load, its drain on the load's gate run and its well joined to the
# load's, so that the load's tie serves both
set x_sl [expr {$x_load(A) - $reach}]
set y_sl [expr {44.5 - 3.5}]
set sl [mos xsl sg13_lv_pmos 1 $switch_l $x_sl $y_sl bottom {4 2 4}]
rect nwell [expr {$x_sl - 0.9}] 37.9 [expr {$x_sl + 0.9}] [expr {$y_sl + 1.2}]
wire metal4 0.4 [lindex $sl 0] $y_sl [lindex $sl 0] 44.5
wire metal4 0.4 [lindex $sl 4] [lindex $sl 5] $x_edge [lindex $sl 5]
pin sbb metal4 $x_left [lindex $sl 5]

# write
write_gds tia
quit -noprompt
