#!/usr/bin/env tclsh
# Calibration of the channel model under seeded Poisson dark counts, for the confirming search and
# for the single-sample search of commit a7a445e
# Usage: tclsh scripts/cal_yield.tcl [JOBS], 3 jobs by default

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

set reference_current 10e-6
set calibrations 1000
set dark_rates {1e6 3e6 10e6}
# The untrimmed trip point (code 10000) is drawn evenly over 8 to 13.5 uA, which takes in the
# -1.73 to +3.15 uA about 10 uA of the clean-clone sign-off of e3e2514 with some room.
set untrimmed_low 8e-6
set untrimmed_high 13.5e-6
set offset_seed 1
set photon_peak 20e-6
# a calibration that neither releases nor fails within its limit is counted as neither
set time_limits {confirming 8e-6 single 9e-6}
set window_count 3
set folder [file join $root build calyield]
set card_path [file join $root tests cases logic_channel.inc]
set single_commit a7a445e

# Seeded draws

# Tcl's rand() after srand() is a fixed sequence. Adjacent seeds give nearly equal first draws, so
# every stream is drawn in one go from one seed.
proc offsets {card} {
    global calibrations offset_seed untrimmed_low untrimmed_high
    expr {srand($offset_seed)}
    set mid_scale [firing_level $card 16 0]
    set offsets {}
    for {set k 0} {$k < $calibrations} {incr k} {
        set untrimmed [expr {$untrimmed_low + ($untrimmed_high - $untrimmed_low)*rand()}]
        lappend offsets [expr {$untrimmed - $mid_scale}]
    }
    return $offsets
}

# Start times of a Poisson train from 0 to span
proc poisson_times {rate span} {
    set times {}
    set time [expr {-log(1 - rand())/$rate}]
    while {$time < $span} {
        lappend times $time
        set time [expr {$time - log(1 - rand())/$rate}]
    }
    return $times
}

# One design at one rate

proc logic_object {design run} {
    global root single_commit
    set object [file join $run fait_cal_cosim.vvp]
    if {$design eq "confirming"} {
        set sources [list [file join $root rtl fait_cal_cosim.sv] [file join $root rtl fait_cal.sv]]
    } else {
        set sources {}
        foreach name {fait_cal_cosim.sv fait_cal.sv} {
            set path [file join $run $name]
            if {[catch {exec git -C $root show $single_commit:rtl/$name} text]} {
                fail "no rtl/$name at $single_commit: $text"
            }
            write_file $path "$text\n"
            lappend sources $path
        }
    }
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s fait_cal_cosim -o $object {*}$sources 2>@1} message]} {
        fail "iverilog failed on the $design logic: $message"
    }
    return $object
}

proc run_design {design rate seed} {
    global root folder card_path time_limits photon_peak
    set card [read_card $card_path]
    set limit [dict get $time_limits $design]
    set run [file join $folder [format "%s_%gmcps" $design [expr {$rate/1e6}]]]
    file delete -force $run
    file mkdir $run
    logic_object $design $run
    set model [file join $root build model fait_channel.osdi]
    if {![file exists $model]} {
        fail "missing $model (make model)"
    }
    write_file [file join $run .spiceinit] "osdi '$model'\n"
    set ::env(SPICE_USERINIT_DIR) $run
    file copy [file join $root benches model calyield.sp] $run
    file copy [file join $root benches reference_steering.inc] $run
    set logic [expr {$design eq "confirming" ? "calyield_logic.inc" : "calyield_single.inc"}]
    file copy [file join $root benches model $logic] [file join $run logic.inc]

    set offsets [offsets $card]
    expr {srand($seed)}
    set table [list "calibration offset_ua pulses code outcome windows end_us error_ua"]
    set index 0
    foreach offset $offsets {
        incr index
        set times [poisson_times $rate $limit]
        write_file [file join $run pulses.inc] "[pulse_source $times $photon_peak]\n"
        write_file [file join $run case.inc] [join [list ".param vdd=1.2" ".include '$card_path'" \
            ".param i_offset=$offset" ".csparam half_supply=0.6 time_limit=$limit"] \n]\n
        set values [run_ngspice [file join $run calyield.sp]]
        foreach name {final_code final_ready final_fail windows_seen end_s} {
            value $values $name
        }
        dict with values {}
        if {$final_ready > 0.5 && $final_fail < 0.5} {
            set outcome ready
        } elseif {$final_fail > 0.5 && $final_ready < 0.5} {
            set outcome fail
        } else {
            set outcome neither
        }
        set code [expr {round($final_code)}]
        set error [expr {[firing_level $card $code 1] + $offset - 10e-6}]
        lappend table [format "%d %.4f %d %d %s %d %.3f %.4f" $index [expr {$offset*1e6}] \
            [llength $times] $code $outcome [expr {round($windows_seen)}] [expr {$end_s*1e6}] \
            [expr {$error*1e6}]]
    }
    write_file [file join $run results.txt] "[join $table \n]\n"
}

# Summary

proc read_results {path} {
    set lines [file_lines $path]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 8 || [lindex $line 4] ni {ready fail neither}} {
            fail "[file tail [file dirname $path]]: unreadable line '$line'"
        }
        lappend rows $line
    }
    return $rows
}

# Per-window hit probability from the extra windows of the quiet trials: a trial that must not
# fire opens 1, 2 or 3 windows with odds 1, p and p^2, and is cleared when all 3 are hit, which
# changes the code. Over the calibrations that end on their dark-free code, the mean number of
# extra windows per quiet trial is p(1 + 2p)/(1 + p + p^2).
proc window_hit_probability {card rows} {
    global reference_current
    set extra 0
    set quiet 0
    foreach row $rows {
        lassign $row - offset - code outcome windows
        lassign [calibrate $card [expr {$reference_current - $offset*1e-6}]] expected - - - sequence
        if {$code != $expected || $outcome ne "ready"} continue
        incr extra [expr {$windows - [llength $sequence]}]
        foreach window $sequence {
            if {![lindex $window 3]} {
                incr quiet
            }
        }
    }
    if {$quiet == 0} {
        fail "no quiet trial to estimate the window hit probability from"
    }
    set mean [expr {double($extra)/$quiet}]
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set p [expr {($low + $high)/2}]
        if {$p*(1 + 2*$p)/(1 + $p + $p*$p) < $mean} {
            set low $p
        } else {
            set high $p
        }
    }
    return [expr {($low + $high)/2}]
}

# Figures of one design at one rate: calibrations released more than 1 uA off, failed, or neither,
# the worst error of a released one, the mean number of windows and the range of release times
proc statistics {rows} {
    set off 0
    set failed 0
    set neither 0
    set worst 0.0
    set windows 0
    set end_min Inf
    set end_max 0.0
    foreach row $rows {
        lassign $row - - - - outcome count end error
        incr windows $count
        if {$outcome eq "ready"} {
            if {abs($error) > 1.0} {
                incr off
            }
            if {abs($error) > abs($worst)} {
                set worst $error
            }
            set end_min [expr {min($end_min, $end)}]
            set end_max [expr {max($end_max, $end)}]
        } elseif {$outcome eq "fail"} {
            incr failed
        } else {
            incr neither
        }
    }
    return [dict create off $off failed $failed neither $neither worst $worst \
        windows_mean [expr {double($windows)/[llength $rows]}] end_min $end_min end_max $end_max]
}

# The law of independent windows: a kept bit is lost only when all its windows are hit, so the
# fraction off scales with the window hit probability to the power of the windows a trial has.
# Returns the exposure of one window and the fraction carried from the rate to 1 Mcps.
proc carried_to_1mcps {off_fraction hit_probability rate windows} {
    set exposure [expr {-log(1 - $hit_probability)/$rate}]
    set hit_1mcps [expr {1 - exp(-1e6*$exposure)}]
    return [list $exposure [expr {$off_fraction*pow($hit_1mcps/$hit_probability, $windows)}]]
}

proc summary {} {
    global folder dark_rates calibrations card_path window_count
    set card [read_card $card_path]
    set lines [list "design rate_mcps calibrations off_1ua off_fraction cal_fail neither worst_error_ua windows_mean end_min_us end_max_us"]
    set carried [list "" "carried to 1 Mcps by the law of independent windows (confirming search)" \
        "from_mcps window_hit exposure_ns off_fraction_1mcps"]
    foreach design {confirming single} {
        foreach rate $dark_rates {
            set name [format "%s_%gmcps" $design [expr {$rate/1e6}]]
            set rows [read_results [file join $folder $name results.txt]]
            if {[llength $rows] != $calibrations} {
                fail "$name: [llength $rows] calibrations, expected $calibrations"
            }
            set figures [statistics $rows]
            dict with figures {}
            set fraction [expr {double($off)/$calibrations}]
            lappend lines [format "%s %g %d %d %.4f %d %d %+.3f %.2f %.3f %.3f" $design \
                [expr {$rate/1e6}] $calibrations $off $fraction $failed $neither $worst \
                $windows_mean $end_min $end_max]
            puts "${name}_off_1ua = $off"
            puts "${name}_cal_fail = $failed"
            puts "${name}_neither = $neither"
            puts "${name}_worst_error_ua = [format %.3f $worst]"
            puts "${name}_end_min_us = [format %.3f $end_min]"
            puts "${name}_end_max_us = [format %.3f $end_max]"
            if {$design eq "confirming"} {
                set p [window_hit_probability $card $rows]
                lassign [carried_to_1mcps $fraction $p $rate $window_count] exposure to_1mcps
                puts "${name}_window_hit = [format %.4f $p]"
                puts "${name}_exposure_ns = [format %.1f [expr {$exposure*1e9}]]"
                if {$rate > 1e6} {
                    lappend carried [format "%g %.4f %.1f %.2e" [expr {$rate/1e6}] $p \
                        [expr {$exposure*1e9}] $to_1mcps]
                    puts "${name}_carried_off_fraction = [format %.3e $to_1mcps]"
                }
            }
        }
    }
    write_file [file join $folder summary.txt] "[join [concat $lines $carried] \n]\n"
    puts [join [concat $lines $carried] \n]
}

# Jobs, a few at a time

proc start_job {job} {
    global running script
    set channel [open "|[list [info nameofexecutable] $script run {*}$job] 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel $job
    fileevent $channel readable [list job_output $channel]
}

proc job_output {channel} {
    global running failures
    if {[gets $channel line] >= 0} {
        puts "[lindex [dict get $running $channel] 0] [lindex [dict get $running $channel] 1]: $line"
        return
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            puts stderr "job [dict get $running $channel] failed: $message"
            incr failures
        }
        dict unset running $channel
        set ::job_done 1
    }
}

proc main {arguments} {
    global folder dark_rates script running failures
    if {[lindex $arguments 0] eq "run"} {
        lassign $arguments - design rate seed
        run_design $design $rate $seed
        return
    }

    set jobs [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : 3}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "the number of jobs must be a whole number above zero, not '$jobs'"
    }
    file mkdir $folder
    set queue {}
    set seed 0
    foreach rate $dark_rates {
        incr seed
        foreach design {confirming single} {
            lappend queue [list $design $rate $seed]
        }
    }
    set running [dict create]
    set failures 0
    set started [clock seconds]
    set cpu [children_cpu]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start_job [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::job_done
    }
    if {$failures > 0} {
        fail "$failures jobs failed"
    }
    puts "wall_s = [expr {[clock seconds] - $started}]"
    puts "cpu_s = [format %.0f [expr {[children_cpu] - $cpu}]]"
    summary
}

set script [file normalize [info script]]

# main only when run as a script, not when the tests source it
if {[info script] eq $::argv0} {
    main $argv
}
