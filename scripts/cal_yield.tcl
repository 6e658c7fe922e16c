#!/usr/bin/env tclsh
# Calibration of the channel model under seeded Poisson dark counts
# Usage: tclsh scripts/cal_yield.tcl [JOBS], 3 jobs by default

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

set reference_current 10e-6
set calibrations 1000
# The specification's detector gives 1.6 Mcps at 37 C and 4.8 Mcps at 70 C; 3 and 10 Mcps give
# failures often enough to count.
set dark_rates {1.6e6 3e6 4.8e6 10e6}
set target_rates {1.6e6 4.8e6}
# The untrimmed trip point (code 10000) is drawn evenly over 8 to 13.5 uA, which takes in the
# -1.73 to +3.15 uA about 10 uA of the clean-clone sign-off of e3e2514 with some room.
set untrimmed_low 8e-6
set untrimmed_high 13.5e-6
set offset_seed 1
# each rate's calibrations run as this many jobs; every job draws the rate's whole pulse stream
# and runs its own share, so the record does not depend on how it was shared out
set shares 8
set photon_peak 20e-6
# a calibration that neither releases nor fails within its limit is counted as neither; the
# slowest release (four bits cleared, dark windows at 10 Mcps) is near 10 us
set time_limit 14e-6
set folder [file join $root build calyield]
set card_path [file join $root tests cases logic_channel.inc]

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

# One share of the calibrations at one rate

proc logic_object {run} {
    global root
    set object [file join $run fait_cal_cosim.vvp]
    set sources [list [file join $root rtl fait_cal_cosim.sv] [file join $root rtl fait_cal.sv]]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s fait_cal_cosim -o $object {*}$sources 2>@1} message]} {
        fail "iverilog failed on the logic: $message"
    }
    return $object
}

proc share_folder {rate share} {
    global folder
    return [file join $folder [format "%gmcps" [expr {$rate/1e6}]] "share_$share"]
}

proc run_share {rate seed share} {
    global root card_path time_limit photon_peak calibrations shares
    set card [read_card $card_path]
    set limit $time_limit
    set run [share_folder $rate $share]
    set first [expr {$share*$calibrations/$shares + 1}]
    set last [expr {($share + 1)*$calibrations/$shares}]
    file delete -force $run
    file mkdir $run
    logic_object $run
    set model [file join $root build model fait_channel.osdi]
    if {![file exists $model]} {
        fail "missing $model (make model)"
    }
    write_file [file join $run .spiceinit] "osdi '$model'\n"
    set ::env(SPICE_USERINIT_DIR) $run
    file copy [file join $root benches model calyield.sp] $run
    file copy [file join $root benches reference_steering.inc] $run
    file copy [file join $root benches model calyield_logic.inc] [file join $run logic.inc]

    set offsets [offsets $card]
    expr {srand($seed)}
    set table [list "calibration offset_ua pulses code outcome windows end_us error_ua"]
    set index 0
    foreach offset $offsets {
        incr index
        set times [poisson_times $rate $limit]
        if {$index < $first || $index > $last} continue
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
# fire opens k + 1 windows with odds p^k, and is cleared when all N are hit, which changes the
# code. Over the calibrations that end on their dark-free code, the mean number of extra windows
# per quiet trial is the sum of k p^k over the sum of p^k, for k from 0 to N - 1.
proc extra_windows_mean {p windows} {
    set weighted 0.0
    set total 0.0
    for {set k 0} {$k < $windows} {incr k} {
        set weighted [expr {$weighted + $k*pow($p, $k)}]
        set total [expr {$total + pow($p, $k)}]
    }
    return [expr {$weighted/$total}]
}

proc window_hit_probability {card rows} {
    global reference_current window_count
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
        if {[extra_windows_mean $p $window_count] < $mean} {
            set low $p
        } else {
            set high $p
        }
    }
    return [expr {($low + $high)/2}]
}

# Figures at one rate: calibrations released more than 1 uA off, failed, or neither,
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
# Returns the exposure of one window and the fraction carried from the rate to the target.
proc carried {off_fraction hit_probability rate windows target} {
    set exposure [expr {-log(1 - $hit_probability)/$rate}]
    set hit_target [expr {1 - exp(-$target*$exposure)}]
    return [list $exposure [expr {$off_fraction*pow($hit_target/$hit_probability, $windows)}]]
}

proc read_rate {rate} {
    global folder shares
    set rows {}
    for {set share 0} {$share < $shares} {incr share} {
        lappend rows {*}[read_results [file join [share_folder $rate $share] results.txt]]
    }
    return $rows
}

proc summary {} {
    global folder dark_rates target_rates calibrations card_path window_count
    set card [read_card $card_path]
    set lines [list "rate_mcps calibrations off_1ua off_fraction cal_fail neither worst_error_ua windows_mean end_min_us end_max_us"]
    set carried [list "" "carried by the law of independent windows" \
        "from_mcps window_hit exposure_ns to_mcps off_fraction"]
    foreach rate $dark_rates {
        set name [format "%gmcps" [expr {$rate/1e6}]]
        set rows [read_rate $rate]
        if {[llength $rows] != $calibrations} {
            fail "$name: [llength $rows] calibrations, expected $calibrations"
        }
        set figures [statistics $rows]
        dict with figures {}
        set fraction [expr {double($off)/$calibrations}]
        lappend lines [format "%g %d %d %.4f %d %d %+.3f %.2f %.3f %.3f" [expr {$rate/1e6}] \
            $calibrations $off $fraction $failed $neither $worst $windows_mean $end_min $end_max]
        puts "${name}_off_1ua = $off"
        puts "${name}_cal_fail = $failed"
        puts "${name}_neither = $neither"
        puts "${name}_worst_error_ua = [format %.3f $worst]"
        puts "${name}_end_min_us = [format %.3f $end_min]"
        puts "${name}_end_max_us = [format %.3f $end_max]"
        set p [window_hit_probability $card $rows]
        puts "${name}_window_hit = [format %.4f $p]"
        foreach target $target_rates {
            if {$target >= $rate || $off == 0} continue
            lassign [carried $fraction $p $rate $window_count $target] exposure to_target
            set to_name [format "%gmcps" [expr {$target/1e6}]]
            puts "${name}_exposure_ns = [format %.1f [expr {$exposure*1e9}]]"
            puts "${name}_carried_to_${to_name} = [format %.3e $to_target]"
            lappend carried [format "%g %.4f %.1f %g %.2e" [expr {$rate/1e6}] $p \
                [expr {$exposure*1e9}] [expr {$target/1e6}] $to_target]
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
    global folder dark_rates script running failures shares
    if {[lindex $arguments 0] eq "run"} {
        lassign $arguments - rate seed share
        run_share $rate $seed $share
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
        for {set share 0} {$share < $shares} {incr share} {
            lappend queue [list $rate $seed $share]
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
