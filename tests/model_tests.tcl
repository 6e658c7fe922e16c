#!/usr/bin/env tclsh
# Tests of the channel model's measurement procs, run in this interpreter

set tests [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests] scripts]
set cases [file join $tests cases]
set passed 0
set failed 0

foreach script {model_fit.tcl scurve.tcl pileup.tcl cal_yield.tcl} {
    source [file join $scripts $script]
}

# The scripts' fail ends the process. Here it raises an error instead, which the fault tests
# tell from a plain Tcl error by its error code.
proc fail {message} {
    return -code error -errorcode FAIT $message
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

source [file join [file dirname [file normalize [info script]]] report.tcl]

# Test kinds

# A body that returns "" when its checks hold, or else the first problem
proc test {name body} {
    if {[catch {apply [list {} $body]} problem]} {
        report $name "stopped: $problem"
    } else {
        report $name $problem
    }
}

# A body that must stop through fail, with a message that contains every one of the phrases
proc fault {name body phrases} {
    set status [catch {apply [list {} $body]} message options]
    if {$status == 0} {
        report $name "returned '$message', expected an error"
        return
    }
    if {[dict get $options -errorcode] ne "FAIT"} {
        report $name "stopped without a message of its own: $message"
        return
    }
    foreach phrase $phrases {
        if {[string first $phrase $message] < 0} {
            report $name "expected '$phrase' in: $message"
            return
        }
    }
    report $name ""
}

# Checks

proc near {what got expected {tolerance 1e-9}} {
    if {abs($got - $expected) <= $tolerance*abs($expected)} {
        return ""
    }
    return "$what = [format %.9g $got], expected [format %.9g $expected]"
}

proc same {what got expected} {
    if {$got eq $expected} {
        return ""
    }
    return "$what = '$got', expected '$expected'"
}

proc below {what got limit} {
    if {$got < $limit} {
        return ""
    }
    return "$what = [format %.6g $got], expected below [format %.6g $limit]"
}

proc first {args} {
    foreach problem $args {
        if {$problem ne ""} {
            return $problem
        }
    }
    return ""
}

# Signals

# An ac dec sweep, written to 11 digits as ngspice writes its tables
proc log_grid {start stop per_decade} {
    set points [expr {round(log10($stop/$start)*$per_decade)}]
    set grid {}
    for {set k 0} {$k <= $points} {incr k} {
        lappend grid [expr {double([format %.10e [expr {$start*pow(10, double($k)/$per_decade)}]])}]
    }
    return $grid
}

proc one_pole {frequencies gain pole} {
    return [lmap f $frequencies {expr {$gain/sqrt(1 + ($f/$pole)**2)}}]
}

proc noise_densities {frequencies white slope} {
    return [lmap f $frequencies {expr {sqrt($white + $slope*$f*$f)}}]
}

# at

# y = 2x + 1 in both x orders, and y = 7 - 2x
test at_rising_x {
    first [near "y at 1.5" [at {0 1 2 3} {1 3 5 7} 1.5] 4.0] \
        [near "y at 3" [at {0 1 2 3} {1 3 5 7} 3] 7.0]
}
test at_falling_x {
    first [near "y at 1.5" [at {3 2 1 0} {7 5 3 1} 1.5] 4.0] \
        [near "y at 0" [at {3 2 1 0} {7 5 3 1} 0] 1.0]
}
test at_falling_y {
    near "y at 0.25" [at {0 1 2 3} {7 5 3 1} 0.25] 6.5
}
test at_uneven_segments {
    first [near "y at 0.5" [at {0 1 3 4} {0 10 10 0} 0.5] 5.0] \
        [near "y at 2" [at {0 1 3 4} {0 10 10 0} 2] 10.0] \
        [near "y at 3.5" [at {0 1 3 4} {0 10 10 0} 3.5] 5.0]
}
fault at_below_range {at {0 1 2 3} {1 3 5 7} -0.5} {"-0.5 lies outside the sampled range 0 to 3"}
fault at_above_range_falling_x {at {3 2 1 0} {7 5 3 1} 3.5} {"3.5 lies outside the sampled range 3 to 0"}

# falls_through

# one pole at 33 MHz on 10 points a decade, a quarter of the deck's density
test falls_through_one_pole {
    set frequencies [log_grid 1e3 1e10 10]
    set magnitudes [one_pole $frequencies 5e3 33e6]
    near "-3 dB point" [falls_through $frequencies $magnitudes [expr {5e3/sqrt(2)}] 1e3] 33e6 0.01
}

# half the gain is reached at sqrt(3) times the pole
test falls_through_half_gain {
    set frequencies [log_grid 1e3 1e10 10]
    set magnitudes [one_pole $frequencies 5e3 33e6]
    near "-6 dB point" [falls_through $frequencies $magnitudes 2.5e3 1e3] [expr {33e6*sqrt(3)}] 0.01
}

# a magnitude that falls by 0.5 a decade is crossed at 0.75 exactly half a decade above 1 MHz
test falls_through_log_interpolation {
    near "crossing" [falls_through {1e6 1e7 1e8} {1.0 0.5 0.0} 0.75 1e6] [expr {sqrt(10)*1e6}]
}

# a band pass from 100 kHz to 100 MHz rises through the level before it falls through it
test falls_through_after_rise {
    set frequencies [log_grid 1e3 1e10 10]
    set magnitudes [lmap f $frequencies {expr {1e3*($f/1e5)/sqrt(1 + ($f/1e5)**2)/sqrt(1 + ($f/1e8)**2)}}]
    near "upper -3 dB point" [falls_through $frequencies $magnitudes [expr {1e3/sqrt(2)}] 1e3] 1e8 0.01
}

# a dip at 3.2 kHz lies below the start and must be passed over
test falls_through_from_start {
    set frequencies [log_grid 1e3 1e10 10]
    set magnitudes [lreplace [one_pole $frequencies 5e3 33e6] 5 5 0.0]
    near "-3 dB point" [falls_through $frequencies $magnitudes [expr {5e3/sqrt(2)}] 1e6] 33e6 0.01
}

fault falls_through_never {
    set frequencies [log_grid 1e3 1e6 10]
    falls_through $frequencies [one_pole $frequencies 5e3 33e6] [expr {5e3/sqrt(2)}] 1e3
} {"never falls to 3536 above 1e+03 Hz"}

# integrate

# Trapezoids are exact on a line: 3x + 1 gives 8 from 0 to 2 and 4 from 0.5 to 1.5.
test integrate_line {
    set xs [lmap k {0 1 2 3 4 5 6 7 8} {expr {$k*0.25}}]
    set ys [lmap x $xs {expr {3*$x + 1}}]
    first [near "0 to 2" [integrate $xs $ys 0 2] 8.0] [near "0.5 to 1.5" [integrate $xs $ys 0.5 1.5] 4.0]
}

# x^2 from 0 to 1 in 100 steps is 1/3 plus h^2/6
test integrate_square {
    set xs {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend xs [expr {$k/100.0}]
    }
    set ys [lmap x $xs {expr {$x*$x}}]
    near "0 to 1" [integrate $xs $ys 0 1] [expr {1/3.0 + 1e-4/6}] 1e-9
}

# a white density of 2 pA/rtHz from 1 kHz to 1 GHz on the noise deck's grid
test integrate_white_noise {
    set frequencies [log_grid 1e3 1e9 40]
    set power [lrepeat [llength $frequencies] 4e-24]
    near "noise power" [integrate $frequencies $power 1e3 1e9] [expr {4e-24*(1e9 - 1e3)}]
}

fault integrate_outside_samples {integrate {0 1 2} {1 1 1} 5 10} {"no two samples lie inside 5 to 10"}
fault integrate_reversed_range {integrate {0 1 2} {1 1 1} 2 0} {"no two samples lie inside 2 to 0"}

# fit_noise

# in^2 = a + b f^2 with a = (2 pA/rtHz)^2 and b = 1e-40, which meet at 200 MHz inside the band
test fit_noise_known {
    set frequencies [log_grid 1e3 1e9 40]
    lassign [fit_noise $frequencies [noise_densities $frequencies 4e-24 1e-40] {5e6 300e6}] a b worst
    first [near a $a 4e-24 1e-6] [near b $b 1e-40 1e-6] [below worst $worst 1e-9]
}

# ten times the density outside the band, as a flicker hump would give
test fit_noise_band_only {
    set frequencies [log_grid 1e3 1e9 40]
    set densities [lmap f $frequencies density [noise_densities $frequencies 4e-24 1e-40] {
        expr {$f < 5e6 || $f > 300e6 ? 10*$density : $density}
    }]
    lassign [fit_noise $frequencies $densities {5e6 300e6}] a b worst
    first [near a $a 4e-24 1e-6] [near b $b 1e-40 1e-6] [below worst $worst 1e-9]
}

# +2% at the first point in the band and -6% at the last, then the other way round: the
# worst must come out near 6% both times
foreach {name low_error high_error} {fit_noise_worst_last 1.02 0.94 fit_noise_worst_first 0.94 1.02} {
    test $name [string map [list LOW $low_error HIGH $high_error] {
        set frequencies [log_grid 1e3 1e9 40]
        set densities [noise_densities $frequencies 4e-24 1e-40]
        set low_index [expr {[lsearch -bisect -real $frequencies 5e6] + 1}]
        set high_index [lsearch -bisect -real $frequencies 300e6]
        lset densities $low_index [expr {LOW*[lindex $densities $low_index]}]
        lset densities $high_index [expr {HIGH*[lindex $densities $high_index]}]
        lassign [fit_noise $frequencies $densities {5e6 300e6}] a b worst
        near worst $worst 0.06 0.15
    }]
}

fault fit_noise_few_points {
    set frequencies [log_grid 1e3 1e9 40]
    fit_noise $frequencies [noise_densities $frequencies 4e-24 1e-40] {5e6 6e6}
} {"too few noise points"}

# a density that falls as 1/f has no white floor
fault fit_noise_falling {
    set frequencies [log_grid 1e3 1e9 40]
    fit_noise $frequencies [lmap f $frequencies {expr {2e-12*1e6/$f}}] {5e6 300e6}
} {"does not fit white plus f^2"}

fault fit_noise_zero_density {
    set frequencies [log_grid 1e3 1e9 40]
    set densities [noise_densities $frequencies 4e-24 1e-40]
    lset densities [lsearch -bisect -real $frequencies 1e7] 0.0
    fit_noise $frequencies $densities {5e6 300e6}
} {"not above zero"}

# read_table

test read_table_known {
    set table [read_table [case model_table.txt]]
    first [same names [dict keys $table] {frequency v(in) signal}] \
        [same frequency [column $table frequency] {1000.0 10000.0 100000.0}] \
        [same v(in) [column $table v(in)] {0.5 0.6 0.7}] \
        [same signal [column $table signal] {-2.0 -3.0 -4.0}]
}
fault read_table_no_column {column [read_table [case model_table.txt]] v(out)} {"no column v(out)"}
fault read_table_no_names {column [read_table [case model_no_names.txt]] v(disc)} {"no column v(disc)"}

# read_card, firing_level and calibrate

# model_binary.mod by hand: the tanh reaches v_hyst/2 = 0.1 V when its argument is
# atanh(0.1/0.5) = 0.5 ln 1.5 = 0.20273255, which takes 0.5 V*0.20273255/(5*10 kohm) =
# 2.0273255 uA above the threshold. Code 0 then fires at 15 + 2.0273255 = 17.0273255 uA,
# every code unit takes 0.4 uA off, and the half unit takes 0.2 uA.
test read_card_known {
    set card [read_card [case model_binary.mod]]
    first [same keys [lsort [dict keys $card]] {gain i_top rt v_hyst v_lim w0 w1 w2 w3 w4 w_half}] \
        [near rt [dict get $card rt] 10e3] [near i_top [dict get $card i_top] 15e-6] \
        [near w4 [dict get $card w4] 6.4e-6] [near w0 [dict get $card w0] 0.4e-6] \
        [near w_half [dict get $card w_half] 0.2e-6]
}
foreach {name code half expected} {
    firing_level_code_0 0 0 17.0273255e-6
    firing_level_lsb 1 0 16.6273255e-6
    firing_level_msb 16 0 10.6273255e-6
    firing_level_half 0 1 16.8273255e-6
    firing_level_full 31 1 4.4273255e-6
} {
    test $name [string map [list CODE $code HALF $half EXPECTED $expected] {
        near "level of code CODE, half HALF" [firing_level [read_card [case model_binary.mod]] CODE HALF] EXPECTED 1e-7
    }]
}

# At 10 uA the search keeps 16 (10.627 uA) and 1 (10.227 uA) and drops 8, 4 and 2, so code
# 17 fires at 10.027 uA with the half unit moved. Its closest trial is 18, at 9.827 uA. At
# 11 uA it drops 16 and keeps the rest, which gives code 15 at 10.827 uA, and its last trial
# (15, at 11.027 uA) comes within 0.027 uA. Above the top every trial fires, and so does the
# check at 00000 (17.027 uA, 2.97 uA under the reference). Below the bottom none does, nor the
# check at 11111 with the half unit moved (4.427 uA, 3.43 uA over the reference). At 16.8 uA
# every trial fires and the check at 00000 does not, 0.227 uA over it; the closest trial is
# code 1 at 16.627 uA. At 4.5 uA the search ends at 11111 (4.627 uA), and the check with the
# half unit moved fires, 0.073 uA under the reference.
foreach {name reference code firing margin outcome} {
    calibrate_10ua 10e-6 17 10.0273255e-6 0.172674459e-6 ready
    calibrate_11ua 11e-6 15 10.8273255e-6 0.027325541e-6 ready
    calibrate_above_top 20e-6 0 16.8273255e-6 2.972674459e-6 fail
    calibrate_below_bottom 1e-6 31 4.4273255e-6 3.427325541e-6 fail
    calibrate_bottom_code 16.8e-6 0 16.8273255e-6 0.172674459e-6 ready
    calibrate_top_code 4.5e-6 31 4.4273255e-6 0.072674459e-6 ready
} {
    test $name [string map [list REFERENCE $reference CODE $code FIRING $firing MARGIN $margin \
            OUTCOME $outcome] {
        lassign [calibrate [read_card [case model_binary.mod]] REFERENCE] code firing margin outcome
        first [same code $code CODE] [near "firing level" $firing FIRING 1e-7] \
            [near margin $margin MARGIN 1e-7] [same outcome $outcome OUTCOME]
    }]
}

# Windows at 10 uA: the first at edge 138 (2 + 128 + 8), 15 edges a trial that stays quiet, 9
# edges a confirmation, and ready 15 edges after the last window comes on
test calibrate_windows_10ua {
    lassign [calibrate [read_card [case model_binary.mod]] 10e-6] - - - - windows end
    set expected {{138 16 0 0}}
    foreach {trial first} {24 153 20 222 18 291} {
        for {set window 0} {$window < 7} {incr window} {
            lappend expected [list [expr {$first + 9*$window}] $trial 0 1]
        }
    }
    lappend expected {360 17 0 0}
    first [same windows $windows $expected] [same end $end 375]
}

# Dark pulses in the MSB trial at 10 uA: up to six add a window each and keep the code, all seven
# clear the MSB, after which every lower trial stays quiet and the code is 15
foreach {name hits code count end} {
    calibrate_hit_one {1} 17 24 384
    calibrate_hit_two {1 2} 17 25 393
    calibrate_hit_three {1 2 3} 17 26 402
    calibrate_hit_all_but_one {1 2 3 4 5 6} 17 29 429
    calibrate_hit_all {1 2 3 4 5 6 7} 15 11 267
    calibrate_hit_fired_trial {2} 17 23 375
} {
    test $name [string map [list HITS $hits CODE $code COUNT $count END $end] {
        lassign [calibrate [read_card [case model_binary.mod]] 10e-6 {HITS}] code - - - windows end
        first [same code $code CODE] [same windows [llength $windows] COUNT] [same end $end END]
    }]
}

# The checks at either end: the check at 11111 carries the half unit, and a failure ends 7
# edges after its last window comes on
foreach {name reference last end} {
    calibrate_top_check 4.5e-6 {267 31 1 1} 282
    calibrate_below_check 1e-6 {213 31 1 0} 220
    calibrate_above_check 20e-6 {537 0 0 1} 544
    calibrate_bottom_check 16.8e-6 {483 0 0 0} 498
} {
    test $name [string map [list REFERENCE $reference LAST $last END $end] {
        lassign [calibrate [read_card [case model_binary.mod]] REFERENCE] - - - - windows end
        first [same "last window" [lindex $windows end] {LAST}] [same end $end END]
    }]
}

# Calibration record: dark pulses, the window hit probability and the figures of a run

# 10000 pulses are expected at 100 Mcps over 100 us, within 3% for this seed
test poisson_times_count {
    expr {srand(5)}
    set times [poisson_times 1e8 1e-4]
    set sorted [expr {[lsort -real $times] eq $times}]
    first [near count [llength $times] 10000 0.03] [same "in order" $sorted 1] \
        [below "last start" [lindex $times end] 1e-4] [below "minus the first start" [expr {-[lindex $times 0]}] 0]
}

# A pulse at 10 ns peaks at 11 ns and has fallen to 1/e 10 ns later. A second one at 15 ns adds
# its 1 ns peak at 16 ns to the first one's 20 exp(-0.5) = 12.131 uA.
proc pwl_at {source time} {
    set points {}
    foreach line [lrange [split $source \n] 1 end-1] {
        lappend points {*}[lrange $line 1 2]
    }
    foreach {t i} $points {
        if {abs($t - $time) < 1e-13} {
            return $i
        }
    }
    return "none"
}
test pulse_source_one {
    set source [pulse_source {10e-9}]
    first [near "at the peak" [pwl_at $source 11e-9] 20e-6 1e-5] \
        [near "one decay later" [pwl_at $source 21e-9] 7.35759e-6 1e-5] \
        [near "at the start" [pwl_at $source 10e-9] 0 0]
}
test pulse_source_two {
    near "on the second peak" [pwl_at [pulse_source {10e-9 15e-9}] 16e-9] 32.1306e-6 1e-5
}
test pulse_source_none {
    same source [pulse_source {}] "* no dark pulse in this calibration"
}

# At 10 uA on the hand-written card the search opens 23 windows, two of them in quiet trials.
# Eight extra windows over seven such calibrations is 8/14, the mean of k over p^k for k from 0
# to 6, at p = 0.366129. A calibration that ended on another code or failed is left out.
test window_hit_seven_windows {
    set rows {}
    foreach extra {2 1 1 1 1 1 1} {
        lappend rows [list 1 0 0 17 ready [expr {23 + $extra}] 5.0 0.0]
    }
    lappend rows {1 0 0 15 ready 30 5.0 0.8} {1 0 0 17 fail 30 5.0 0.0}
    near p [window_hit_probability [read_card [case model_binary.mod]] $rows] 0.366129 1e-5
}
test extra_windows_three {
    near mean [extra_windows_mean 0.5 3] [expr {0.5*2/1.75}] 1e-9
}
fault window_hit_none {
    window_hit_probability [read_card [case model_binary.mod]] {{1 0 0 15 ready 11 5.0 0.8}}
} {"no quiet trial"}

# The worst error is -1.2 uA whichever comes first, and two released calibrations are off by
# more than 1 uA. The failed one and the one that did neither count apart, and their times not.
foreach {name rows} {
    statistics_forward {{1 0 0 17 ready 11 5.0 0.5} {2 0 0 17 ready 12 5.2 -1.2}
        {3 0 0 17 ready 13 5.4 1.1} {4 0 0 0 fail 18 6.7 3.0} {5 0 0 0 neither 4 8.0 0.0}}
    statistics_reverse {{5 0 0 0 neither 4 8.0 0.0} {4 0 0 0 fail 18 6.7 3.0}
        {3 0 0 17 ready 13 5.4 1.1} {2 0 0 17 ready 12 5.2 -1.2} {1 0 0 17 ready 11 5.0 0.5}}
} {
    test $name [string map [list ROWS $rows] {
        set figures [statistics {ROWS}]
        first [same off [dict get $figures off] 2] [same failed [dict get $figures failed] 1] \
            [same neither [dict get $figures neither] 1] [near worst [dict get $figures worst] -1.2] \
            [near "mean windows" [dict get $figures windows_mean] 11.6] \
            [near "first release" [dict get $figures end_min] 5.0] \
            [near "last release" [dict get $figures end_max] 5.4]
    }]
}

# p = 0.5 at 10 Mcps is an exposure of ln 2/10^7 = 69.31 ns, so p = 0.283022 at 4.8 Mcps; seven
# windows carry 10% off to 0.1 (0.283022/0.5)^7 = 1.8619e-3, one window to 5.6604e-2
test carried_seven_windows {
    lassign [carried 0.1 0.5 1e7 7 4.8e6] exposure fraction
    first [near exposure $exposure 69.3147e-9 1e-5] [near carried $fraction 1.8619e-3 1e-4]
}
test carried_one_window {
    near carried [lindex [carried 0.1 0.5 1e7 1 4.8e6] 1] 5.6604e-2 1e-4
}

fault read_results_missing {read_results [case calyield_no_such_file.txt]} {"was not written"}
fault read_results_garbled {read_results [case calyield_garbled.txt]} {"unreadable line" released}

fault read_card_missing {read_card [case model_no_such_card.mod]} {"no model card at" model_no_such_card.mod}
fault read_card_empty {read_card [case model_empty.txt]} {"has no rt"}
fault read_card_header_only {read_card [case model_card_header_only.mod]} {"has no rt"}
fault read_card_garbled {read_card [case model_card_garbled.mod]} {"w0 is not a finite number (0.4u)"}
fault read_card_spaced {read_card [case model_card_spaced.mod]} {"has no rt"}
fault read_card_zero_gain {read_card [case model_card_zero_gain.mod]} {"gain must be above zero"}
fault read_card_wide_hysteresis {read_card [case model_card_wide_hysteresis.mod]} {"must be below twice v_lim"}

# edges_per_period and rising_edges

# model_disc.txt in 100 ns periods, with half of 1.2 V at 0.6 V: a rise at 12 ns, one that
# reaches exactly 0.6 V at 120 ns, a dip to 0.59 V and back at 160 ns, and a rise exactly on
# the boundary at 300 ns, which belongs to the period that starts there. The trace ends high,
# so it has 4 rising edges and 3 falling ones.
test edges_per_period_known {
    same counts [edges_per_period [case model_disc.txt] 1.2 4] {1 2 0 1}
}
test rising_edges_known {
    same edges [rising_edges [case model_disc.txt] 1.2] 4
}

# at 2.4 V the level is 1.2 V, which the rises to 0.6 V and 0.61 V do not reach
test edges_per_period_other_supply {
    same counts [edges_per_period [case model_disc.txt] 2.4 4] {1 1 0 1}
}
test rising_edges_other_supply {
    same edges [rising_edges [case model_disc.txt] 2.4] 3
}

# high from the start, low at 60 ns, high again at 110 ns: one edge
test edges_per_period_starts_high {
    same counts [edges_per_period [case model_disc_starts_high.txt] 1.2 2] {0 1}
}
test rising_edges_starts_high {
    same edges [rising_edges [case model_disc_starts_high.txt] 1.2] 1
}

foreach {name call} {
    edges_per_period {edges_per_period $path 1.2 4}
    rising_edges {rising_edges $path 1.2}
} {
    fault $name/no_names "[list set path [case model_no_names.txt]]; $call" {"must name two columns"}
    fault $name/three_columns "[list set path [case model_table.txt]]; $call" {"must name two columns"}
}

# Faults of every reader

foreach {name call} {
    read_table {read_table $path}
    edges_per_period {edges_per_period $path 1.2 4}
    rising_edges {rising_edges $path 1.2}
} {
    foreach {fault file phrases} {
        missing_file model_no_such_file.txt {"model_no_such_file.txt was not written"}
        empty_file model_empty.txt {"model_empty.txt is empty"}
        header_only model_header_only.txt {"model_header_only.txt holds no data"}
        garbled_number model_garbled.txt {model_garbled.txt 1.2.0 "not a finite"}
        nan model_nan.txt {model_nan.txt nan "not a finite"}
        ragged_row model_ragged.txt {"model_ragged.txt: line 4 has 3 fields, the header has 2"}
    } {
        fault $name/$fault "[list set path [case $file]]; $call" $phrases
    }
}

# Model noise in ngspice's .noise against figures worked by hand

# The model is compiled from its source into a folder of the test's own, so that the test
# judges the source as it stands rather than an older build.
proc compile_model {source folder} {
    file mkdir $folder
    set osdi [file join $folder fait_channel.osdi]
    if {[catch {exec openvaf $source -o $osdi 2>@1} message] || ![file exists $osdi]} {
        fail "openvaf could not compile $source: $message"
    }
    file copy -force [case model_noise.sp] [file join $folder model_noise.sp]
    return $folder
}

# The input-referred spectrum and its total over the sweep, with the card's noise parameters
proc model_noise {folder in_white en cin} {
    write_file [file join $folder card.mod] [join [list \
        "* written by tests/model_tests.tcl" \
        ".model channel_model fait_channel" \
        "+ vin_dc=0.8 r_in=100 rt=5e3 f_tia=400e6 gain=5 f_post=800e6 v_lim=0.6 v_cm=0.7" \
        "+ in_white=$in_white en=$en cin=$cin i_top=0 i_offset=0 v_hyst=0.1" ""] \n]
    set printed [run_ngspice [file join $folder model_noise.sp]]
    set table [read_table [file join $folder noise.txt]]
    return [dict create frequency [column $table frequency] density [column $table inoise_spectrum] \
        total [value $printed inoise_total]]
}

# in^2 = in_white^2 + (2 pi cin en f)^2, at 1, 10 and 100 MHz and integrated over the sweep,
# each within 1%
proc hand_noise_check {noise in_white en cin} {
    set pi [expr {acos(-1)}]
    set slope [expr {pow(2*$pi*$cin*$en, 2)}]
    set frequencies [dict get $noise frequency]
    foreach f {1e6 1e7 1e8} {
        set expected [expr {sqrt($in_white*$in_white + $slope*$f*$f)}]
        set problem [near "density at [format %g $f] Hz" [at $frequencies [dict get $noise density] $f] $expected 0.01]
        if {$problem ne ""} {
            return $problem
        }
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    set expected [expr {sqrt($in_white*$in_white*($high - $low) + $slope*($high**3 - $low**3)/3)}]
    return [near "total from [format %g $low] to [format %.4g $high] Hz" [dict get $noise total] $expected 0.01]
}

set model_source [file join [file dirname $tests] model fait_channel.va]
# a scratch folder in the place of a fresh temporary file
close [file tempfile noise_scratch]
file delete $noise_scratch
file mkdir $noise_scratch
set noise_folder [file join $noise_scratch model]

# 2 pA/rtHz white gives 28.2 nA over the sweep. en = 1 nV/rtHz across 2 pF gives 1.26 pA/rtHz at
# 100 MHz and 20.5 nA over the sweep, and the two together 34.9 nA. The last case changes every
# parameter, so that a swapped or missing factor cannot pass by chance.
foreach {name in_white en cin} {
    model_noise_white 2e-12 0 2e-12
    model_noise_f_squared 0 1e-9 2e-12
    model_noise_both 2e-12 1e-9 2e-12
    model_noise_other_values 1.5e-12 1.5e-9 3e-12
} {
    test $name [string map [list IN_WHITE $in_white EN $en CIN $cin] {
        global model_source noise_folder
        if {![file exists [file join $noise_folder fait_channel.osdi]]} {
            compile_model $model_source $noise_folder
        }
        hand_noise_check [model_noise $noise_folder IN_WHITE EN CIN] IN_WHITE EN CIN
    }]
}

# The planted bug carries en through ddt, which the noise analysis leaves silent: the check
# must then report a miss on the f^2 term.
test model_noise_planted_ddt {
    global model_source noise_scratch
    set folder [file join $noise_scratch planted]
    file mkdir $folder
    file copy -force $model_source [file join $folder fait_channel.va]
    if {[catch {exec patch -s -d $folder fait_channel.va < [case model_noise_through_ddt.patch] 2>@1} message]} {
        return "the planted bug did not apply: $message"
    }
    compile_model [file join $folder fait_channel.va] $folder
    set problem [hand_noise_check [model_noise $folder 0 1e-9 2e-12] 0 1e-9 2e-12]
    if {$problem eq ""} {
        return "the noise check passed the model with its voltage noise through ddt"
    }
    return ""
}

file delete -force $noise_scratch

# noise_sources and source_density (scurve.tcl)

# Held 0.25 ns steps: 2 pA/rtHz needs 2e-12/sqrt(0.5 ns) = 89.44 nA rms, and 1 nV/rtHz needs
# 44.72 uV rms. The 2 GHz pole across 2 pF takes 39.79 ohm.
test noise_sources_known {
    set sources [noise_sources [dict create in_white 2e-12 en 1e-9 cin 2e-12]]
    first [near white_rms [dict get $sources white_rms] 89.4427191e-9 1e-6] \
        [near slope_rms [dict get $sources slope_rms] 44.7213595e-6 1e-6] \
        [near resistor [dict get $sources resistor] 39.7887358 1e-6]
}

# At 1 kHz the density is the card's own (in_white^2 = 4e-24, and the f^2 term of 1 nV across
# 2 pF only 1.58e-34). At 2 GHz the held steps' sinc^2 is (2/pi)^2 = 0.40528 and the pole
# halves the f^2 term (2 pi 2 GHz 2 pF 1 nV)^2 = 6.3165e-22, so white alone gives 1.6211e-24
# and f^2 alone 1.2800e-22.
foreach {name in_white en f expected} {
    source_density_white_low 2e-12 0 1e3 4e-24
    source_density_both_low 2e-12 1e-9 1e3 4e-24
    source_density_white_pole 2e-12 0 2e9 1.62114e-24
    source_density_f_squared_pole 0 1e-9 2e9 1.28004e-22
} {
    test $name [string map [list IN_WHITE $in_white EN $en F $f EXPECTED $expected] {
        set sources [noise_sources [dict create in_white IN_WHITE en EN cin 2e-12]]
        near density [source_density $sources F] EXPECTED 1e-4
    }]
}

fault noise_sources_no_noise_keys {noise_sources [read_card [case model_binary.mod]]} {"the model card has no in_white"}
fault noise_sources_zero_cin {noise_sources [dict create in_white 2e-12 en 1e-9 cin 0]} {"cin must be above zero"}

# model_errors (model_fit.tcl): model less channel for the trip point, ratios less one for
# the rest, with the signs checked both ways round

test model_errors_model_high {
    set errors [model_errors [dict create zt 2000.0 itrip 9.6e-6 bandwidth 330e6 input_noise 44e-9] \
        [dict create zt 1000.0 itrip 9.5e-6 bandwidth 300e6] [dict create block_noise 40e-9]]
    first [near zt_db [dict get $errors zt_db] 6.02059991] [near itrip [dict get $errors itrip] 0.1e-6 1e-6] \
        [near bandwidth [dict get $errors bandwidth] 0.1] [near noise [dict get $errors noise] 0.1]
}
test model_errors_model_low {
    set errors [model_errors [dict create zt 1000.0 itrip 9.5e-6 bandwidth 300e6 input_noise 36e-9] \
        [dict create zt 2000.0 itrip 9.6e-6 bandwidth 330e6] [dict create block_noise 40e-9]]
    first [near zt_db [dict get $errors zt_db] -6.02059991] [near itrip [dict get $errors itrip] -0.1e-6 1e-6] \
        [near bandwidth [dict get $errors bandwidth] -0.0909090909] [near noise [dict get $errors noise] -0.1]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
