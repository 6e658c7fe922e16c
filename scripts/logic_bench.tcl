#!/usr/bin/env tclsh
# Calibration logic: d_cosim testbench around the channel model, and the Icarus reset test

source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

# Clock of the deck, its reset release, the first rising edge after it, and the lag from a clock
# edge to the logic's outputs through the bridges
set period 20e-9
set release 110e-9
set first_edge 120e-9
set output_lag 0.2e-9
# what the edge checks allow
set edge_tolerance 1e-9
# the deck checks at most seven dark pulses
set pulses_at_most 7
set photon_peak 20e-6

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 0] failed: $output"
    }
    return $output
}

# Printed figures, each wanted one present
proc read_figures {text wanted where} {
    set figures [printed_values $text $where]
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            fail "$where: no figure '$name'"
        }
    }
    return $figures
}

# A calibration that starts on the fall of standby instead of the reset release has every edge
# later by as much; the case times the fall as the release is timed, between two clock edges.
proc edge_time {edge {origin 0}} {
    global period release first_edge output_lag
    set shift [expr {$origin > 0 ? $origin - $release : 0}]
    return [expr {$first_edge + $shift + ($edge - 1)*$period + $output_lag}]
}

# The first time after this one that lies half way between two rising clock edges, as the reset
# release does
proc between_edges {time} {
    global period
    return [expr {(ceil($time/$period - 0.5) + 0.5)*$period}]
}

# Standby as the case wants it, through the deck's 1 kOhm like the reset
proc standby_source {standby} {
    if {[llength $standby] != 2} {
        return "vstandby standby_src 0 0"
    }
    lassign $standby rise fall
    set high 1.2
    if {$rise == 0} {
        return "vstandby standby_src 0 pwl(0 $high $fall $high [expr {$fall + 0.1e-9}] 0)"
    }
    return "vstandby standby_src 0 pwl(0 0 $rise 0 [expr {$rise + 0.1e-9}] $high $fall $high\
        [expr {$fall + 0.1e-9}] 0)"
}

# Checks of one case against its prediction from the documented sequence
proc check_case {name figures prediction} {
    global edge_tolerance
    set problems {}
    dict with prediction {}
    dict with figures {
        if {$final_code != $code} {
            lappend problems "final code $final_code, expected $code"
        }
        if {round($windows_seen) != $windows || $window_last_s <= 0} {
            lappend problems "the reference was switched on [format %.0f $windows_seen] times, expected $windows"
        }
        if {abs($window_first_s - $first_time) > $edge_tolerance} {
            lappend problems "first window at $window_first_s s, expected $first_time s"
        }
        if {$dark_at_first < 0.5 || $ready_at_first > 0.5 || $half_at_first > 0.5
                || $fail_at_first > 0.5} {
            lappend problems "the first window did not start dark, unreleased, unfailed and with the half unit in place"
        }
        if {$reference_after_ua > 0.1 || $ref_after > 0.5 || $final_ref > 0.5} {
            lappend problems "the reference was on after the calibration ended"
        }

        if {$outcome eq "ready"} {
            if {$ready_rise_s <= 0 || $ready_rise_2_s != -1 || $ready_fall_s != -1
                    || $final_ready < 0.5} {
                lappend problems "ready did not rise exactly once and stay high"
            } elseif {abs($ready_rise_s - $end_time) > $edge_tolerance} {
                lappend problems "ready rose at $ready_rise_s s, expected $end_time s"
            }
            if {$fail_rise_s != -1 || $final_fail > 0.5} {
                lappend problems "cal_fail rose on a calibration that succeeds"
            }
            if {$window_last_fall_s <= 0 || $window_last_fall_s >= $ready_rise_s} {
                lappend problems "ready rose before the last window ended"
            }
            if {$reference_at_end_ua > 0.1} {
                lappend problems "ready rose with $reference_at_end_ua uA of reference still flowing"
            }
            if {$dark_fall_s <= 0 || abs($dark_fall_s - $ready_rise_s) > 5e-9
                    || $dark_after_max > 0.5} {
                lappend problems "dark was not released with ready"
            }
        } else {
            if {$fail_rise_s <= 0 || $fail_fall_s != -1 || $final_fail < 0.5} {
                lappend problems "cal_fail did not rise and stay high"
            } elseif {abs($fail_rise_s - $end_time) > $edge_tolerance} {
                lappend problems "cal_fail rose at $fail_rise_s s, expected $end_time s"
            }
            if {$ready_rise_s != -1 || $ready_after_max > 0.5 || $final_ready > 0.5} {
                lappend problems "ready rose on a failed calibration"
            }
            if {$window_last_fall_s <= 0 || $window_last_fall_s > $fail_rise_s + $edge_tolerance} {
                lappend problems "the reference was still on when cal_fail rose"
            }
            if {$dark_fall_s != -1 || $dark_after_min < 0.5 || $final_dark < 0.5} {
                lappend problems "dark fell on a failed calibration, so count is not gated"
            }
        }

        if {$half_edge eq ""} {
            if {$half_rise_s != -1 || $final_half > 0.5} {
                lappend problems "the half unit moved"
            }
        } elseif {$half_rise_s <= 0 || $half_fall_s != -1 || $final_half < 0.5} {
            lappend problems "the half unit did not move once and stay"
        } elseif {abs($half_rise_s - $half_time) > $edge_tolerance} {
            lappend problems "the half unit moved at $half_rise_s s, expected $half_time s"
        }

        if {$standby} {
            if {$held_ref_max > 0.5 || $held_ready_max > 0.5 || $held_fail_max > 0.5
                    || $held_half_max > 0.5 || $held_dark_min < 0.5
                    || $held_code_min != 16 || $held_code_max != 16} {
                lappend problems "standby did not hold the logic at its start (reference off, dark, not released, code 10000)"
            }
        }

        # each dark pulse lands in its window, on the reference, and fires the discriminator
        # until that window's sample
        set number 0
        foreach pulse $pulses {
            incr number
            lassign $pulse window - window_time
            set rise [set pulse_window_rise_s_$number]
            if {abs($rise - $window_time) > $edge_tolerance} {
                lappend problems "pulse $number: window $window opened at $rise s, expected $window_time s"
            }
            if {[set pulse_ref_$number] < 0.5} {
                lappend problems "pulse $number: the reference was off when it came"
            }
            if {[set pulse_disc_before_$number] > 0.5} {
                lappend problems "pulse $number: the discriminator had fired before it came"
            }
            if {[set pulse_disc_after_$number] < 0.5 || [set pulse_disc_sample_$number] < 0.5} {
                lappend problems "pulse $number: the discriminator was not high from the pulse to the sample"
            }
        }
    }
    foreach problem $problems {
        puts stderr "case $name: $problem"
    }
    return [llength $problems]
}

proc main {} {
    global pulses_at_most period photon_peak
    set root [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set sources [list [file join $root rtl fait_cal_cosim.sv] [file join $root rtl fait_cal.sv]]
    set model [file join $root build model fait_channel.osdi]
    set card_path [file join $root tests cases logic_channel.inc]
    set deck [file join $root benches logic.sp]
    set reference_model [file join $root benches reference_steering.inc]
    foreach path [list {*}$sources $deck $reference_model $card_path] {
        if {![file exists $path]} {
            fail "missing $path"
        }
    }

    # Reset test
    set reset_object [file join $folder logic_reset.vvp]
    run iverilog -g2012 -Wall -Wno-timescale -s logic_reset -o $reset_object \
        [file join $root benches logic_reset.sv] [file join $root rtl fait_cal.sv]
    set reset_log [run vvp -n $reset_object]
    set reset_figures [read_figures $reset_log {clock_edges unknown_outputs} "reset test"]
    set failures 0
    if {[dict get $reset_figures clock_edges] < 1} {
        fail "reset test: no clock edge was checked"
    }
    foreach line [split $reset_log \n] {
        if {[string match "error:*" $line]} {
            puts stderr "reset test: $line"
            incr failures
        }
    }

    # Logic object and model for the cases
    set object [file join $folder fait_cal_cosim.vvp]
    run iverilog -g2012 -Wall -Wno-timescale -s fait_cal_cosim -o $object {*}$sources
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        if {![file exists $model]} {
            fail "missing $model (make model)"
        }
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "osdi '$model'"
        close $channel
        set ::env(SPICE_USERINIT_DIR) $folder
    }

    # Cases. The offset puts the search's answer half an LSB inside the code that is named, or
    # puts code 31 half a half unit above the reference so that the check with the half unit
    # moved fires, or lies well past either end of the range. Faults open the reference, hold
    # the discriminator high or slow the reference's ramp by 20%. Dark pulses are given as
    # {window, time after it opens}. A trial that must not fire gets them late in a window, 10 ns
    # before its sample, or early in the ramp; a trial that fires gets one before the reference
    # has fired it.
    set card [read_card $card_path]
    set reference 10e-6
    set lsb [dict get $card w0]
    set cases {}
    foreach target {0 5 15 16 22} {
        set offset_$target [expr {$reference + $lsb/2 - [firing_level $card $target 0]}]
        lappend cases at_$target [list offset [set offset_$target]]
    }
    set top [expr {$reference + [dict get $card w_half]/2 - [firing_level $card 31 0]}]
    lappend cases at_31 [list offset $top]
    lappend cases below_range [list offset [expr {$reference - 4*$lsb - [firing_level $card 0 0]}]]
    lappend cases above_range [list offset [expr {$reference + 4*$lsb - [firing_level $card 31 0]}]]
    lappend cases open_reference [list offset $offset_16 ref_scale 0]
    lappend cases disc_stuck_high [list offset $offset_16 disc_stuck 1]
    lappend cases slow_reference [list offset $offset_16 ramp_scale 1.2]
    lappend cases dark_one [list offset $offset_22 pulses {{1 90e-9}}]
    lappend cases dark_two [list offset $offset_22 pulses {{1 30e-9} {2 90e-9}}]
    lappend cases dark_fired [list offset $offset_22 pulses {{2 20e-9}}]
    lappend cases dark_three [list offset $offset_22 pulses {{1 90e-9} {2 90e-9} {3 90e-9}}]
    set late {}
    foreach window {1 2 3 4 5 6} {
        lappend late [list $window 90e-9]
    }
    lappend cases dark_all_but_one [list offset $offset_22 pulses $late]
    # every window of the MSB trial hit, which the scheme cannot reject: the MSB is cleared
    lappend cases dark_all [list offset $offset_22 pulses [concat $late {{7 90e-9}}]]

    # Standby: {rise fall}, a rise of 0 being high from the start. It rises half way through the
    # third window, in the start wait, and half a microsecond after ready, or is held high through
    # the reset release; the calibration under test is the one after its fall.
    lassign [calibrate $card [expr {$reference - $offset_22}]] - - - - windows end
    set in_window [expr {[edge_time [lindex $windows 2 0]] + 50e-9}]
    lappend cases standby_in_window [list offset $offset_22 standby [list $in_window \
        [between_edges [expr {$in_window + 1e-6}]]]]
    lappend cases standby_in_start_wait [list offset $offset_5 standby {1.005e-6 2.01e-6}]
    set counting [expr {[edge_time $end] + 0.5e-6}]
    lappend cases standby_while_counting [list offset $offset_22 standby [list $counting \
        [between_edges [expr {$counting + 1e-6}]]]]
    lappend cases standby_at_power_up [list offset $offset_15 standby {0 1.01e-6}]

    set wanted {final_code final_half final_ready final_fail final_dark final_ref windows_seen
        window_last_s window_last_fall_s window_first_s dark_at_first ready_at_first
        half_at_first fail_at_first ready_rise_s ready_rise_2_s ready_fall_s fail_rise_s
        fail_fall_s dark_fall_s half_rise_s half_fall_s end_s reference_at_end_ua ref_after
        reference_after_ua dark_after_max dark_after_min ready_after_max held_ref_max
        held_ready_max held_fail_max held_half_max held_dark_min held_code_min held_code_max}
    foreach {name settings} $cases {
        set settings [dict merge {ref_scale 1 ramp_scale 1 disc_stuck 0 pulses {} standby {}} \
            $settings]
        dict with settings {}
        if {[llength $pulses] > $pulses_at_most} {
            fail "case $name: the deck checks at most $pulses_at_most dark pulses"
        }

        # the prediction: an offset that raises every firing level is a reference as much lower,
        # an open reference is none, and a discriminator held high fires at any level
        set seen [expr {$disc_stuck ? 1.0 : $reference*$ref_scale - $offset}]
        set hits {}
        foreach pulse $pulses {
            lappend hits [lindex $pulse 0]
        }
        lassign [calibrate $card $seen $hits] code - margin outcome windows end
        if {$margin < $lsb/4} {
            fail "case $name: the reference comes within [expr {$margin*1e9}] nA of a trial's threshold"
        }
        if {[llength $standby] == 2} {
            lassign $standby standby_rise origin
        } else {
            set standby_rise 0
            set origin 0
        }
        set half_edge ""
        foreach window $windows {
            if {[lindex $window 2]} {
                # the half unit moves with the code of its check, a code settling time earlier
                set half_edge [expr {[lindex $window 0] - 8}]
                break
            }
        }
        if {$half_edge eq "" && $outcome eq "ready"} {
            set half_edge $end
        }
        set timed {}
        set pulse_times {}
        foreach pulse $pulses {
            lassign $pulse number delay
            set opens [edge_time [lindex $windows [expr {$number - 1}] 0] $origin]
            set sample [expr {$opens + 5*$period - 1e-9}]
            lappend timed [list $number [expr {$opens + $delay}] $opens $sample]
            lappend pulse_times [expr {$opens + $delay}]
        }
        set prediction [dict create code $code outcome $outcome windows [llength $windows] \
            first_time [edge_time [lindex $windows 0 0] $origin] \
            end_time [edge_time $end $origin] half_edge $half_edge \
            half_time [expr {$half_edge eq "" ? -1 : [edge_time $half_edge $origin]}] \
            pulses $timed standby [expr {[llength $standby] == 2}]]

        set case_folder [file join $folder $name]
        file mkdir $case_folder
        file copy -force $deck [file join $case_folder logic.sp]
        file copy -force $reference_model [file join $case_folder reference_steering.inc]
        file copy -force $object [file join $case_folder fait_cal_cosim.vvp]
        set lines [list ".param vdd=1.2" ".include '$card_path'" \
            ".param i_offset=$offset ref_scale=$ref_scale ramp_scale=$ramp_scale disc_stuck=$disc_stuck" \
            ".csparam half_supply=0.6 time_limit=[expr {$origin + 20e-6}]" \
            ".csparam windows=[llength $windows] origin=$origin standby_rise=$standby_rise" \
            [standby_source $standby] \
            ".csparam pulse_count=[llength $timed]"]
        set k 0
        foreach pulse $timed {
            incr k
            lassign $pulse number time - sample
            lappend lines ".csparam pulse_${k}_time=$time pulse_${k}_window=$number pulse_${k}_sample=$sample"
        }
        if {[llength $pulse_times] > 0} {
            lappend lines [pulse_source $pulse_times $photon_peak]
        }
        set channel [open [file join $case_folder case.inc] w]
        puts $channel [join $lines \n]
        close $channel

        cd $case_folder
        set status [catch {exec ngspice -b logic.sp >& logic.log}]
        cd $root
        set channel [open [file join $case_folder logic.log]]
        set log [read $channel]
        close $channel
        if {$status != 0} {
            fail "case $name: ngspice failed (see [file join $case_folder logic.log])"
        }
        foreach line [split $log \n] {
            if {[regexp -nocase {simulation\(s\) aborted|timestep too small|^\s*error:?\s+(?!measure)} $line]} {
                fail "case $name: $line (see [file join $case_folder logic.log])"
            }
        }
        set case_wanted $wanted
        for {set k 1} {$k <= [llength $timed]} {incr k} {
            foreach figure {window_rise_s window_fall_s ref disc_before disc_after disc_sample} {
                lappend case_wanted pulse_${figure}_$k
            }
        }
        set figures [read_figures $log $case_wanted "case $name"]
        set case_failures [check_case $name $figures $prediction]
        puts stderr [format "case %s: offset %.3f uA, code %g in %g windows, %s, expected code %d\
            in %d windows and %s at %.3f us, %d failed checks" $name [expr {$offset*1e6}] \
            [dict get $figures final_code] [dict get $figures windows_seen] \
            [expr {[dict get $figures final_fail] > 0.5 ? "cal_fail" : \
                [dict get $figures final_ready] > 0.5 ? "ready" : "neither"}] \
            $code [llength $windows] [expr {$outcome eq "ready" ? "ready" : "cal_fail"}] \
            [expr {[dict get $prediction end_time]*1e6}] $case_failures]
        incr failures $case_failures
    }

    puts "failures = $failures"
    puts "unknown_outputs = [format %g [dict get $reset_figures unknown_outputs]]"
}

main
