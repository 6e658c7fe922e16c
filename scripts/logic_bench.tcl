#!/usr/bin/env tclsh
# Calibration logic: d_cosim testbench around the channel model, and the Icarus reset test

source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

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

# Checks of one case against the search's expected answer and the calibration sequence
proc check_case {name figures expected} {
    set problems {}
    dict with figures {
        if {$final_code != $expected} {
            lappend problems "final code $final_code, expected $expected"
        }
        if {$ref_rise_5_s <= 0 || $ref_rise_6_s != -1} {
            lappend problems "the reference was not switched on exactly five times"
        }
        if {$ref_first_s <= 0 || $dark_at_first < 0.5 || $ready_at_first > 0.5} {
            lappend problems "the first trial did not start dark and unreleased"
        }
        if {$ready_rise_s <= 0 || $ready_rise_2_s != -1 || $ready_fall_s != -1} {
            lappend problems "ready did not rise exactly once and stay high"
        }
        if {$ref_last_fall_s <= 0 || $ref_last_fall_s >= $ready_rise_s} {
            lappend problems "ready rose before the last trial ended"
        }
        if {$reference_at_ready_ua > 0.1} {
            lappend problems "ready rose with $reference_at_ready_ua uA of reference still flowing"
        }
        if {$dark_fall_s <= 0 || abs($dark_fall_s - $ready_rise_s) > 5e-9} {
            lappend problems "dark was not released with ready"
        }
        if {$ref_after > 0.5 || $dark_after > 0.5} {
            lappend problems "reference or dark asserted after the release"
        }
    }
    foreach problem $problems {
        puts stderr "case $name: $problem"
    }
    return [llength $problems]
}

proc main {} {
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
    foreach path [list {*}$sources $deck $card_path] {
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

    # Cases: the offset puts the search's answer half an LSB inside the code that is named,
    # or well beyond either end of the range
    set card [read_card $card_path]
    set reference 10e-6
    set lsb [dict get $card w0]
    set cases {}
    foreach target {0 5 15 16 22 31} {
        lappend cases at_$target [expr {$reference + $lsb / 2 - [firing_level $card $target 0]}]
    }
    lappend cases below_range [expr {$reference - 4 * $lsb - [firing_level $card 0 0]}]
    lappend cases above_range [expr {$reference + 4 * $lsb - [firing_level $card 31 0]}]

    set wanted {final_code ref_rise_5_s ref_rise_6_s ref_first_s dark_at_first ready_at_first
        ready_rise_s ready_rise_2_s ready_fall_s dark_fall_s ref_last_fall_s reference_at_ready_ua
        ref_after dark_after}
    foreach {name offset} $cases {
        # an offset that raises every firing level is a reference as much lower
        lassign [calibrate $card [expr {$reference - $offset}]] expected - margin
        if {$margin < $lsb / 4} {
            fail "case $name: the reference comes within [expr {$margin * 1e9}] nA of a trial's threshold"
        }

        set case_folder [file join $folder $name]
        file mkdir $case_folder
        file copy -force $deck [file join $case_folder logic.sp]
        file copy -force $object [file join $case_folder fait_cal_cosim.vvp]
        set channel [open [file join $case_folder case.inc] w]
        puts $channel ".param vdd=1.2"
        puts $channel ".include '$card_path'"
        puts $channel ".param i_offset=$offset"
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
        set figures [read_figures $log $wanted "case $name"]
        set case_failures [check_case $name $figures $expected]
        puts stderr "case $name: offset [format %.3f [expr {$offset * 1e6}]] uA, code [format %g [dict get $figures final_code]], expected $expected, $case_failures failed checks"
        incr failures $case_failures
    }

    puts "failures = $failures"
    puts "unknown_outputs = [format %g [dict get $reset_figures unknown_outputs]]"
}

main
