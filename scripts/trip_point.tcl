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
    set usage "trip_point.tcl WAVE -vdd V -untrimmed T0 T1 -trimmed T2 T3 -target AMPERES"
    set options {-vdd 1 -untrimmed 2 -trimmed 2 -target 1}
    lassign [parse_arguments $arguments $options $usage] path values
    set vdd [positive_argument -vdd [dict get $values -vdd]]
    set target [number_argument -target [dict get $values -target]]
    foreach window {untrimmed trimmed} {
        lassign [dict get $values -$window] first last
        set first [number_argument -$window $first]
        set last [number_argument -$window $last]
        if {$first >= $last} {
            fail "-$window: the window must end after it starts ([show $first] to [show $last] s)"
        }
        set bounds($window) [list $first $last]
    }

    array set wave [read_wave $path {time iramp count ready disc}]
    set threshold [expr {$vdd / 2.0}]

    # Windows inside the data
    set data_start [lindex $wave(time) 0]
    set data_end [lindex $wave(time) end]
    foreach window {untrimmed trimmed} {
        lassign $bounds($window) first last
        if {$first < $data_start || $last > $data_end} {
            fail "$path: the $window window ([show $first] to [show $last] s) is not inside the data ([show $data_start] to [show $data_end] s)"
        }
    }

    # Ready high through the trimmed window
    lassign $bounds(trimmed) first last
    set low [first_low $wave(time) $wave(ready) $threshold $first $last]
    if {$low ne ""} {
        fail "$path: ready is low at [show $low] s, inside the trimmed window ([show $first] to [show $last] s)"
    }

    # count is gated by ready, so before calibration only the discriminator shows the trip
    set current(untrimmed) [trip_current $path wave disc $threshold untrimmed {*}$bounds(untrimmed)]
    set current(trimmed) [trip_current $path wave count $threshold trimmed {*}$bounds(trimmed)]

    puts "untrimmed_trip_ua = [microamps $current(untrimmed)]"
    puts "trimmed_trip_ua = [microamps $current(trimmed)]"
    puts "untrimmed_error_ua = [microamps [expr {$current(untrimmed) - $target}]]"
    puts "trip_error_ua = [microamps [expr {$current(trimmed) - $target}]]"
}

run_main $argv
