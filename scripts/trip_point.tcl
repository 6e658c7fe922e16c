#!/usr/bin/env tclsh
# Finds the FAIT trip point before and after calibration from the trip bench's current ramps

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# Earliest time in [first, last] at which a signal is below a level, or nothing
proc first_low {times values level first last} {
    if {[value_at $times $values $first] < $level} {
        return $first
    }
    foreach time $times value $values {
        if {$time >= $last} {
            break
        }
        if {$time > $first && $value < $level} {
            return $time
        }
    }
    if {[value_at $times $values $last] < $level} {
        return $last
    }
    return ""
}

# Figures go out in uA with fixed decimals, so a zero never prints as 1e-15 or -0.0000.
proc microamps {amperes} {
    set text [format %.4f [expr {$amperes * 1e6}]]
    if {[regexp {^-0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# First rising crossing of a signal inside a window, and iramp at that instant
proc trip_current {path wave signal threshold window first last} {
    upvar 1 $wave data
    if {[value_at $data(time) $data($signal) $first] >= $threshold} {
        fail "$path: $signal is already high at the start of the $window window ([show $first] s), so the ramp starts above the trip point"
    }
    foreach edge [rising_edges $data(time) $data($signal) $threshold] {
        if {$edge > $first && $edge <= $last} {
            return [value_at $data(time) $data(iramp) $edge]
        }
    }
    fail "$path: $signal does not rise in the $window window ([show $first] to [show $last] s)"
}

proc main {arguments} {
    set usage "trip_point.tcl WAVE -vdd V -untrimmed T0 T1 -target AMPERES"
    set options {-vdd 1 -untrimmed 2 -target 1}
    lassign [parse_arguments $arguments $options $usage] path values
    set vdd [positive_argument -vdd [dict get $values -vdd]]
    set target [number_argument -target [dict get $values -target]]
    lassign [dict get $values -untrimmed] first last
    set first [number_argument -untrimmed $first]
    set last [number_argument -untrimmed $last]
    if {$first >= $last} {
        fail "-untrimmed: the window must end after it starts ([show $first] to [show $last] s)"
    }

    array set wave [read_wave $path {time iramp count ready disc}]
    set threshold [expr {$vdd / 2.0}]
    set data_start [lindex $wave(time) 0]
    set data_end [lindex $wave(time) end]
    if {$first < $data_start || $last > $data_end} {
        fail "$path: the untrimmed window ([show $first] to [show $last] s) is not inside the data ([show $data_start] to [show $data_end] s)"
    }

    # The trimmed window runs from the release to the end of the data, because calibration
    # takes longer for some codes than for others.
    set release [lindex [rising_edges $wave(time) $wave(ready) $threshold] 0]
    if {$release eq ""} {
        fail "$path: ready never rises through [show $threshold] V, so there is no trimmed window"
    }
    if {$release <= $last} {
        fail "$path: ready rises at [show $release] s, before the untrimmed window ends at [show $last] s"
    }
    set after [lsearch -bisect -real $wave(time) $release]
    set low [first_low $wave(time) $wave(ready) $threshold [lindex $wave(time) [expr {$after + 1}]] $data_end]
    if {$low ne ""} {
        fail "$path: ready is low at [show $low] s, after the release at [show $release] s"
    }

    # count is gated by ready, so before calibration only the discriminator shows the trip, and a
    # discriminator already high at the release would raise count with ready
    if {[value_at $wave(time) $wave(disc) $release] >= $threshold} {
        fail "$path: disc is already high at the release ([show $release] s), so the trimmed ramp starts above the trip point"
    }
    set trimmed [trip_current $path wave count $threshold trimmed $release $data_end]
    puts "trimmed_trip_ua = [microamps $trimmed]"
    puts "trip_error_ua = [microamps [expr {$trimmed - $target}]]"

    # The untrimmed figure is reported only, so a window that shows no trip leaves it out and
    # says why, and the trimmed figure above still stands.
    try {
        set untrimmed [trip_current $path wave disc $threshold untrimmed $first $last]
    } trap FAIT {message} {
        puts stderr "no untrimmed figure: $message"
        return
    }
    puts "untrimmed_trip_ua = [microamps $untrimmed]"
    puts "untrimmed_error_ua = [microamps [expr {$untrimmed - $target}]]"
}

run_main $argv
