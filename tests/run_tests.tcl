#!/usr/bin/env tclsh
# Tests of the measurement and layout scripts, run as a bench or make would run them

set tests [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests] scripts]
set tclsh [info nameofexecutable]
set passed 0
set failed 0

set count_arguments {-vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2}
set trip_arguments {-vdd 1.2 -untrimmed 1e-6 2e-6 -target 10e-6}

# Running a script

# The scripts are started from the case folder, so that relative waveform paths are tried too.
proc run_script {script arguments} {
    global scripts tclsh tests
    close [file tempfile output_path]
    close [file tempfile error_path]

    set status [catch {
        cd [file join $tests cases]
        exec $tclsh [file join $scripts $script] {*}$arguments >$output_path 2>$error_path
    } message options]
    set code 0
    if {$status != 0} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            file delete $output_path $error_path
            error "could not run $script: $message"
        }
    }

    set channel [open $output_path]
    set output [read $channel]
    close $channel
    set channel [open $error_path]
    set errors [read $channel]
    close $channel
    file delete $output_path $error_path
    return [list $code $output $errors]
}

source [file join [file dirname [file normalize [info script]]] report.tcl]

# Test kinds

# Problem with the printed figures against the expected ones, each within 1e-3, or ""
proc figure_problem {output expected} {
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            return "unexpected output line '$line'"
        }
        if {[dict exists $printed $figure]} {
            return "$figure printed twice"
        }
        dict set printed $figure $value
    }
    if {[lsort [dict keys $printed]] ne [lsort [dict keys $expected]]} {
        return "printed [lsort [dict keys $printed]], expected [lsort [dict keys $expected]]"
    }
    dict for {figure value} $expected {
        set got [dict get $printed $figure]
        if {abs($got - $value) > 1e-3} {
            return "$figure = $got, expected $value"
        }
    }
    return ""
}

# A run that must succeed and print exactly the expected figures, and nothing on stderr
proc figures {name script arguments expected} {
    if {[catch {run_script $script $arguments} result]} {
        report $name $result
        return
    }
    lassign $result code output errors
    if {$code != 0} {
        report $name "exit $code, [string trim $errors]"
    } elseif {[string trim $errors] ne ""} {
        report $name "wrote to stderr: [string trim $errors]"
    } else {
        report $name [figure_problem $output $expected]
    }
}

# A run that must succeed with the expected figures and a note on stderr, not an error, that
# contains the given words: a reported figure it could not take
proc figures_and_note {name script arguments expected words} {
    if {[catch {run_script $script $arguments} result]} {
        report $name $result
        return
    }
    lassign $result code output errors
    set errors [string trim $errors]
    if {$code != 0} {
        report $name "exit $code, $errors"
    } elseif {[string match "error*" $errors]} {
        report $name "the note reads as an error: $errors"
    } elseif {[string first $words $errors] < 0} {
        report $name "expected '$words' on stderr, got: $errors"
    } else {
        report $name [figure_problem $output $expected]
    }
}

# A run that must fail with an error line that contains the given words, and print no figure.
proc fault {name script arguments words} {
    if {[catch {run_script $script $arguments} result]} {
        report $name $result
        return
    }
    lassign $result code output errors
    set errors [string trim $errors]
    if {$code == 0} {
        report $name "exit 0, expected an error"
    } elseif {[string first " = " $output] >= 0} {
        report $name "printed a figure before failing"
    } elseif {![string match "error: *" $errors]} {
        report $name "message does not start with 'error:': $errors"
    } elseif {[string first $words $errors] < 0} {
        report $name "expected '$words' in: $errors"
    } else {
        report $name ""
    }
}

# count_pulses.tcl with known answers

figures counts_known count_pulses.tcl "counts_known.txt $count_arguments" \
    {large_counts 3 small_counts 1 extra_counts 0 miscounts 1 early_counts 0}
# standby from 170.5 to 300.5 ns between a cold release at 101 ns and the wake's at 451 ns: the
# trains follow the wake's release, and a count edge at 350.5 ns, in the wake's calibration, is
# an early count
figures counts_wake count_pulses.tcl "counts_wake.txt $count_arguments -wake" \
    {large_counts 3 small_counts 1 extra_counts 0 miscounts 1 early_counts 0 cold_us 0.101
        wake_us 0.1505 wake_extra_us 0.0495}
figures counts_wake_glitch count_pulses.tcl "counts_wake_glitch.txt $count_arguments -wake" \
    {large_counts 3 small_counts 1 extra_counts 0 miscounts 1 early_counts 1 cold_us 0.101
        wake_us 0.1505 wake_extra_us 0.0495}
fault counts_wake_no_standby count_pulses.tcl "counts_known.txt $count_arguments -wake" \
    "no column 'standby'"
fault counts_wake_with_value count_pulses.tcl "counts_wake.txt $count_arguments -wake 1" \
    "unknown argument '1'"
# the same run with everything 50 ns later: the trains follow the release, not the clock
figures counts_late_release count_pulses.tcl "counts_late_release.txt $count_arguments" \
    {large_counts 3 small_counts 1 extra_counts 0 miscounts 1 early_counts 0}
figures counts_interpolated count_pulses.tcl \
    {counts_interpolated.txt -vdd 1.2 -reset 0 -large 48e-9 -small 148e-9 -spacing 25e-9 -nlarge 3 -nsmall 1} \
    {large_counts 3 small_counts 0 extra_counts 0 miscounts 0 early_counts 0}
figures counts_release_false count_pulses.tcl "counts_release_false.txt $count_arguments" \
    {large_counts 3 small_counts 0 extra_counts 2 miscounts 2 early_counts 2}
figures counts_release_false_small_first count_pulses.tcl \
    {counts_release_false_small_first.txt -vdd 1.2 -reset 0 -large 199e-9 -small 99e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} \
    {large_counts 3 small_counts 1 extra_counts 3 miscounts 4 early_counts 1}
figures counts_release_first_edge count_pulses.tcl \
    {counts_release_first_edge.txt -vdd 1.2 -reset 0 -large 150e-9 -small 200e-9 -spacing 25e-9 -nlarge 1 -nsmall 1} \
    {large_counts 1 small_counts 0 extra_counts 1 miscounts 1 early_counts 0}
figures counts_double_missing count_pulses.tcl \
    {counts_double_missing.txt -vdd 1.2 -reset 0 -large 100e-9 -small 200e-9 -spacing 25e-9 -nlarge 3 -nsmall 1} \
    {large_counts 3 small_counts 0 extra_counts 0 miscounts 2 early_counts 0}
figures counts_missing_double count_pulses.tcl \
    {counts_missing_double.txt -vdd 1.2 -reset 0 -large 100e-9 -small 200e-9 -spacing 25e-9 -nlarge 3 -nsmall 1} \
    {large_counts 3 small_counts 0 extra_counts 0 miscounts 2 early_counts 0}
figures counts_options_reordered count_pulses.tcl \
    {counts_known.txt -nsmall 2 -nlarge 3 -spacing 25e-9 -small 199e-9 -large 99e-9 -reset 0 -vdd 1.2} \
    {large_counts 3 small_counts 1 extra_counts 0 miscounts 1 early_counts 0}

# count before the release: high at the reset release counts once, then each edge
figures counts_early_high_at_reset count_pulses.tcl \
    {counts_release_false.txt -vdd 1.2 -reset 45e-9 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} \
    {large_counts 3 small_counts 0 extra_counts 2 miscounts 2 early_counts 2}
figures counts_early_after_first count_pulses.tcl \
    {counts_release_false.txt -vdd 1.2 -reset 60e-9 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} \
    {large_counts 3 small_counts 0 extra_counts 2 miscounts 2 early_counts 1}

# count_pulses.tcl faults

fault counts_no_release count_pulses.tcl "counts_no_release.txt $count_arguments" "no release"
fault counts_train_before_release count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large -11e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} "above zero"
fault counts_trains_overlap count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 169e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} "overlap"
fault counts_windows_past_data count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 5} "after the data ends"
fault counts_reset_after_release count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 150e-9 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} "not inside the data before the release"
fault counts_reset_before_data count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset -1e-9 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} "not inside the data before the release"
fault counts_no_arguments count_pulses.tcl {} "no arguments"
fault counts_option_missing count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3} "-nsmall is missing"
fault counts_option_unknown count_pulses.tcl "counts_known.txt $count_arguments -vss 0" "unknown argument"
fault counts_option_twice count_pulses.tcl "counts_known.txt $count_arguments -vdd 1.2" "given twice"
fault counts_value_missing count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall} "needs a value"
fault counts_wave_not_first count_pulses.tcl "$count_arguments counts_known.txt" "must come first"
fault counts_spacing_suffix count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25n -nlarge 3 -nsmall 2} "not a number"
fault counts_spacing_negative count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing -25e-9 -nlarge 3 -nsmall 2} "above zero"
fault counts_vdd_zero count_pulses.tcl \
    {counts_known.txt -vdd 0 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2} "above zero"
fault counts_nlarge_zero count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 0 -nsmall 2} "whole number"
fault counts_nsmall_fraction count_pulses.tcl \
    {counts_known.txt -vdd 1.2 -reset 0 -large 99e-9 -small 199e-9 -spacing 25e-9 -nlarge 3 -nsmall 2.5} "whole number"

# trip_point.tcl with known answers

figures trip_known trip_point.tcl "trip_known.txt $trip_arguments" \
    {untrimmed_trip_ua 10.6 trimmed_trip_ua 9.4 untrimmed_error_ua 0.6 trip_error_ua -0.6}
figures trip_known_swapped trip_point.tcl "trip_known_swapped.txt $trip_arguments" \
    {untrimmed_trip_ua 9.4 trimmed_trip_ua 10.6 untrimmed_error_ua -0.6 trip_error_ua 0.6}
figures trip_first_low trip_point.tcl "trip_first_low.txt $trip_arguments" \
    {untrimmed_trip_ua 9.8 trimmed_trip_ua 10.4 untrimmed_error_ua -0.2 trip_error_ua 0.4}
figures trip_first_high trip_point.tcl "trip_first_high.txt $trip_arguments" \
    {untrimmed_trip_ua 10.4 trimmed_trip_ua 9.8 untrimmed_error_ua 0.4 trip_error_ua -0.2}
figures trip_other_target trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 2e-6 -target 9.4e-6} \
    {untrimmed_trip_ua 10.6 trimmed_trip_ua 9.4 untrimmed_error_ua 1.2 trip_error_ua 0}

# count is gated by ready: the untrimmed trip point is read on disc and the trimmed one on count,
# so an edge on the other signal in either window must not move the answer
figures trip_reads_disc_then_count trip_point.tcl "trip_disc_count_differ.txt $trip_arguments" \
    {untrimmed_trip_ua 10.6 trimmed_trip_ua 9.4 untrimmed_error_ua 0.6 trip_error_ua -0.6}
figures_and_note trip_untrimmed_disc_silent trip_point.tcl "trip_untrimmed_disc_silent.txt $trip_arguments" \
    {trimmed_trip_ua 9.4 trip_error_ua -0.6} "disc does not rise in the untrimmed window"
fault trip_trimmed_count_silent trip_point.tcl "trip_trimmed_count_silent.txt $trip_arguments" \
    "count does not rise in the trimmed window"

# trip_point.tcl faults

figures_and_note trip_untrimmed_high_at_start trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1.6e-6 2e-6 -target 10e-6} \
    {trimmed_trip_ua 9.4 trip_error_ua -0.6} "already high"
figures_and_note trip_untrimmed_no_crossing trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 1.55e-6 -target 10e-6} \
    {trimmed_trip_ua 9.4 trip_error_ua -0.6} "does not rise"
fault trip_trimmed_high_at_release trip_point.tcl "trip_count_high_at_release.txt $trip_arguments" \
    "already high at the release"
fault trip_no_release trip_point.tcl "trip_no_release.txt $trip_arguments" "ready never rises"
fault trip_release_in_untrimmed trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 2.6e-6 -target 10e-6} "before the untrimmed window ends"
fault trip_ready_drop trip_point.tcl "trip_ready_drop.txt $trip_arguments" "ready is low at 3.21e-06 s"
fault trip_window_past_data trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 5e-6 -target 10e-6} "not inside the data"
fault trip_window_before_data trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed -1e-6 2e-6 -target 10e-6} "not inside the data"
fault trip_window_reversed trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 2e-6 1e-6 -target 10e-6} "must end after it starts"
fault trip_window_one_value trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 -target 10e-6} "needs two values"
fault trip_target_missing trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 2e-6} "-target is missing"
fault trip_target_suffix trip_point.tcl \
    {trip_known.txt -vdd 1.2 -untrimmed 1e-6 2e-6 -target 10u} "not a number"
fault trip_no_arguments trip_point.tcl {} "no arguments"
fault trip_no_iramp_column trip_point.tcl "counts_known.txt $trip_arguments" "no column 'iramp'"
fault trip_no_disc_column trip_point.tcl "bad_no_disc.txt $trip_arguments" "no column 'disc'"

# matched_caps.tcl with known sums, a pair in both orders and broken inputs

figures matched_known matched_caps.tcl {matched_known.spice tia out rout postamp s1p s1n} \
    {out_ff 13 rout_ff 14.5 out_rout_ratio 1.1154 s1p_ff 5 s1n_ff 6 s1p_s1n_ratio 1.2}
figures matched_swapped matched_caps.tcl {matched_known.spice tia rout out postamp s1n s1p} \
    {rout_ff 14.5 out_ff 13 rout_out_ratio 0.8966 s1n_ff 6 s1p_ff 5 s1n_s1p_ratio 0.8333}
fault matched_missing_net matched_caps.tcl {matched_known.spice tia out nosuch} "no capacitor on net nosuch in tia"
fault matched_garbled matched_caps.tcl {matched_garbled.spice postamp s1p s1n} \
    "line 4: cannot read capacitor 'Cw1 s1n vss 5.0e-'"
fault matched_missing_cell matched_caps.tcl {matched_known.spice bias out rout} "no subcircuit bias"
fault matched_missing_file matched_caps.tcl {no_such.spice tia out rout} "no such file"
fault matched_pair_cut matched_caps.tcl {matched_known.spice tia out} "give each pair as CELL NET NET"
fault matched_net_twice matched_caps.tcl {matched_known.spice tia out rout tia out rout} "net out given twice"
fault matched_no_arguments matched_caps.tcl {} "no arguments"

# merge_fingers.tcl: a netlist whose merged form is known, and broken inputs

proc merged {name case summary expected} {
    global tests
    close [file tempfile placeholder]
    file delete $placeholder
    set out [file join [file dirname $placeholder] fait_merged_[pid].spice]
    if {[catch {run_script merge_fingers.tcl [list $case $out]} result]} {
        report $name $result
        return
    }
    lassign $result code output errors
    if {$code != 0 || [string trim $errors] ne ""} {
        report $name "exit $code, [string trim $errors]"
    } elseif {[string trim $output] ne $summary} {
        report $name "printed '[string trim $output]', expected '$summary'"
    } elseif {![file isfile $out]} {
        report $name "wrote no netlist"
    } else {
        set channel [open $out]
        set written [split [string trim [read $channel]] \n]
        close $channel
        report $name [expr {[join $written \n] eq [join $expected \n] ? "" : "wrote [join $written { | }]"}]
    }
    file delete $out
}

merged merge_known merge_known.spice "merge_known.spice: 4 fingers, 1 dummies dropped, 2 devices written" {
    {* two fingers of one device with their ends swapped, a dummy, a longer finger, a MIM and a wire}
    {.subckt cell a b g vss}
    {X0 a g b vss sg13_lv_nmos ad=2e-12 pd=8e-06 as=5e-12 ps=1.4e-05 w=1e-05 l=1e-06 ng=2 pre_layout=0}
    {X3 a g b vss sg13_lv_nmos ad=1e-12 pd=4e-06 as=1e-12 ps=4e-06 w=5e-06 l=2e-06 ng=1 pre_layout=0}
    {X4 a b cap_cmim l=10u w=10u}
    {C0 a vss 1.5f}
    {.ends cell}
}
fault merge_multiplier merge_fingers.tcl {merge_multiplier.spice merged.spice} "unexpected parameter m"
fault merge_garbled merge_fingers.tcl {merge_garbled.spice merged.spice} "cannot read the value of w"
fault merge_no_subckt merge_fingers.tcl {merge_no_subckt.spice merged.spice} "holds no subcircuit"
fault merge_missing_file merge_fingers.tcl {no_such.spice merged.spice} "no netlist at"
fault merge_no_arguments merge_fingers.tcl {} "usage"

# Waveform faults, for both scripts

foreach {script arguments} [list count_pulses.tcl $count_arguments trip_point.tcl $trip_arguments] {
    set prefix [file rootname $script]
    fault $prefix/missing_file $script "no_such_wave.txt $arguments" "no such file"
    fault $prefix/empty_file $script "bad_empty.txt $arguments" "file is empty"
    fault $prefix/header_only $script "bad_header_only.txt $arguments" "0 data rows"
    fault $prefix/no_names $script "bad_no_names.txt $arguments" "not column names"
    fault $prefix/missing_column $script "bad_no_ready.txt $arguments" "no column 'ready'"
    fault $prefix/column_twice $script "bad_column_twice.txt $arguments" "'count' appears 2 times"
    fault $prefix/garbled_number $script "bad_garbled.txt $arguments" "column count: '1.2.0' is not a number"
    fault $prefix/nan $script "bad_nan.txt $arguments" "'nan' is not a number"
    fault $prefix/ragged_row $script "bad_ragged.txt $arguments" "line 4 has 3 fields"
    fault $prefix/time_backwards $script "bad_time_backwards.txt $arguments" "does not increase"
    fault $prefix/time_repeated $script "bad_time_repeated.txt $arguments" "does not increase"
}

# scripts/extblock.py on a small GDS that the test draws itself

# Runs a KLayout script with the given arguments and returns its exit code and output
proc run_python {script arguments} {
    set status [catch {exec $::env(PYTHON_EXE) $script {*}$arguments 2>@1} output options]
    set code 0
    if {$status != 0} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            error "could not run $script: $output"
        }
    }
    return [list $code $output]
}

proc extblock_test {name variant steps} {
    global tests scripts
    close [file tempfile placeholder]
    file delete $placeholder
    set gds [file join [file dirname $placeholder] fait_extblock_[pid]_$variant.gds]
    set problem ""
    if {[catch {
        lassign [run_python [file join $tests cases extblock_layout.py] [list $variant $gds]] code output
        if {$code != 0} {
            error "could not draw the case: $output"
        }
        foreach {command arguments expected_code words} $steps {
            lassign [run_python [file join $scripts extblock.py] [list $command $gds {*}$arguments]] code output
            if {$code != $expected_code} {
                set problem "$command exit $code, expected $expected_code: $output"
                break
            }
            if {[string first $words $output] < 0} {
                set problem "$command: expected '$words' in: $output"
                break
            }
        }
    } message]} {
        set problem $message
    }
    file delete $gds
    report $name $problem
}

set pair [file join $tests cases extblock_pair.spice]
if {![info exists env(PYTHON_EXE)]} {
    report extblock "PYTHON_EXE is not set, so KLayout cannot run"
} else {
    extblock_test extblock/added bare [list \
        add {} 0 "EXTBlock -0.200 -0.780 1.200 4.780\nEXTBlock 2.800 -0.780 4.200 4.780" \
        check [list $pair] 0 "2 EXTBlock shapes, 2 rppd devices"]
    extblock_test extblock/correct correct [list check [list $pair] 0 "2 EXTBlock shapes, 2 rppd devices"]
    extblock_test extblock/one_removed one_removed [list \
        check [list $pair] 1 "1 EXTBlock shapes against 2 rppd devices"]
    extblock_test extblock/none bare [list check [list $pair] 1 "has no EXTBlock of its own"]
    extblock_test extblock/no_schematic correct [list check [list [file join $tests cases no_such.spice]] 1 \
        "error: no schematic"]
    extblock_test extblock/garbled_schematic correct [list \
        check [list [file join $tests cases extblock_garbled.spice]] 1 "line 4: cannot read 'xr2 rppd'"]
    extblock_test extblock/no_rppd mos_only [list \
        add {} 0 "no rppd body, no EXTBlock added" \
        check [list [file join $tests cases extblock_mos.spice]] 0 "0 EXTBlock shapes, 0 rppd devices"]
    extblock_test extblock/no_rppd_drawn mos_only [list \
        add {} 0 "no rppd body, no EXTBlock added" \
        check [list $pair] 1 "0 EXTBlock shapes against 2 rppd devices"]
}

# make -n counts on a copy of the tracked tree with no build folder must build the model that the
# channel's configuration loads, and the logic object and extracted blocks with it

proc dry_run_problem {target wanted} {
    global tests
    set root [file dirname $tests]
    close [file tempfile placeholder]
    file delete $placeholder
    set copy [file join [file dirname $placeholder] fait_dry_run_[pid]]
    file mkdir $copy
    set problem ""
    if {[catch {
        set files [split [string trim [exec git -C $root ls-files]] \n]
        foreach name $files {
            if {![file exists [file join $root $name]]} continue
            file mkdir [file join $copy [file dirname $name]]
            file copy [file join $root $name] [file join $copy $name]
        }
        set output [exec make -n -C $copy $target 2>@1]
        foreach {what pattern} $wanted {
            if {![regexp -line $pattern $output]} {
                set problem "make -n $target does not $what"
                break
            }
        }
    } message]} {
        set problem $message
    }
    file delete -force $copy
    return $problem
}

report make_counts_dry_run [dry_run_problem counts {
    "build the model" {openvaf .*fait_channel\.va -o build/model/fait_channel\.osdi}
    "build the logic object" {iverilog .*-o build/cosim/fait_cal_cosim\.vvp}
    "extract the blocks" {signoff extract signoff/\$block\.toml|signoff extract signoff/tia\.toml}
    "run the count testbench" {signoff sim signoff/fait\.toml counts}
}]

# The trip testbench times its armed dark pulse from the logic's sample, which is the window's
# length less the synchroniser's two cycles

proc sample_problem {} {
    global tests
    set root [file dirname $tests]
    foreach {name path pattern} [list window [file join $root rtl fait_cal.sv] \
            {WINDOW_CYCLES\s*=\s*8'd(\d+)} sample [file join $root benches trip.sp] \
            {^\.param sample_cycles = (\d+)$}] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regexp -line $pattern $text -> value($name)]} {
            return "no $name length in [file tail $path]"
        }
    }
    if {$value(sample) != $value(window) - 2} {
        return "the trip testbench samples after $value(sample) cycles, the logic after [expr {$value(window) - 2}]"
    }
    return ""
}
report trip_sample_matches_logic [sample_problem]

# Channel model measurement procs, in their own interpreter

set channel [open |[list $tclsh [file join $tests model_tests.tcl] 2>@1]]
set model_passed ""
while {[gets $channel line] >= 0} {
    if {![regexp {^(\d+) passed, (\d+) failed$} $line -> model_passed model_failed]} {
        puts $line
    }
}
catch {close $channel}
if {$model_passed eq ""} {
    report model_tests "stopped before its summary"
} else {
    incr passed $model_passed
    incr failed $model_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
