#!/usr/bin/env tclsh
# Counts FAIT output pulses against the large and small pulse trains of the count bench

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc count_argument {option text} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 1} {
        fail "$option: '$text' is not a whole number of 1 or more"
    }
    return [scan $text %d]
}

# Window k is [start + k*spacing, start + (k+1)*spacing), or -1 outside the train
proc window_index {time start spacing number} {
    set index [expr {int(floor(($time - $start) / $spacing))}]

    # The division can round an edge that sits on a boundary into the wrong window, so we
    # settle it against the same window starts that the bench uses.
    if {$time < $start + $index * $spacing} {
        incr index -1
    } elseif {$time >= $start + ($index + 1) * $spacing} {
        incr index
    }

    if {$index < 0 || $index >= $number} {
        return -1
    }
    return $index
}

# Counting

proc main {arguments} {
    set usage "count_pulses.tcl WAVE -vdd V -reset T -large DELAY -small DELAY -spacing T -nlarge N -nsmall N ?-wake?"
    set options {-vdd 1 -reset 1 -large 1 -small 1 -spacing 1 -nlarge 1 -nsmall 1 -wake 0}
    lassign [parse_arguments $arguments $options $usage {-wake}] path values
    set wake [dict exists $values -wake]
    set vdd [positive_argument -vdd [dict get $values -vdd]]
    set reset [number_argument -reset [dict get $values -reset]]
    set large_delay [positive_argument -large [dict get $values -large]]
    set small_delay [positive_argument -small [dict get $values -small]]
    set spacing [positive_argument -spacing [dict get $values -spacing]]
    set large_number [count_argument -nlarge [dict get $values -nlarge]]
    set small_number [count_argument -nsmall [dict get $values -nsmall]]
    set large_end [expr {$large_delay + $large_number * $spacing}]
    set small_end [expr {$small_delay + $small_number * $spacing}]
    if {$large_delay < $small_end && $small_delay < $large_end} {
        fail "the large windows ([show $large_delay] to [show $large_end] s after the release) overlap the small ones ([show $small_delay] to [show $small_end] s)"
    }

    set columns [expr {$wake ? {time count ready standby} : {time count ready}}]
    array set wave [read_wave $path $columns]
    set threshold [expr {$vdd / 2.0}]

    # Release: the trains start at fixed delays after it, because calibration takes longer for
    # some codes than for others
    set release [lindex [rising_edges $wave(time) $wave(ready) $threshold] 0]
    if {$release eq ""} {
        fail "$path: ready never rises through [show $threshold] V, so there is no release"
    }
    if {$reset < [lindex $wave(time) 0] || $reset >= $release} {
        fail "the reset release at [show $reset] s is not inside the data before the release at [show $release] s"
    }

    # With -wake the trains follow the release after standby, and count must stay low from the
    # rise of standby to that release
    if {$wake} {
        set cold_us [expr {($release - $reset)*1e6}]
        set sleep [lindex [rising_edges $wave(time) $wave(standby) $threshold] 0]
        if {$sleep eq ""} {
            fail "$path: standby never rises through [show $threshold] V"
        }
        set falling [lmap level $wave(standby) {expr {-$level}}]
        set wake_start ""
        foreach edge [rising_edges $wave(time) $falling [expr {-$threshold}]] {
            if {$edge > $sleep} {
                set wake_start $edge
                break
            }
        }
        if {$wake_start eq ""} {
            fail "$path: standby never falls after it rose at [show $sleep] s"
        }
        set release ""
        foreach edge [rising_edges $wave(time) $wave(ready) $threshold] {
            if {$edge > $wake_start} {
                set release $edge
                break
            }
        }
        if {$release eq ""} {
            fail "$path: ready never rises after standby falls at [show $wake_start] s"
        }
        set wake_us [expr {($release - $wake_start)*1e6}]
        set reset $sleep
    }
    set large_start [expr {$release + $large_delay}]
    set small_start [expr {$release + $small_delay}]
    set large_end [expr {$release + $large_end}]
    set small_end [expr {$release + $small_end}]

    # A train cut short by the end of the data would hide missing or extra counts.
    set data_end [lindex $wave(time) end]
    foreach train {large small} end [list $large_end $small_end] {
        if {$end > $data_end} {
            fail "$path: the $train windows end at [show $end] s, after the data ends at [show $data_end] s"
        }
    }

    # count must stay low from reset until the release, so no counter sees the calibration
    # (a count already high as standby rises belongs to a pulse before it)
    set early_counts 0
    if {!$wake && [value_at $wave(time) $wave(count) $reset] >= $threshold} {
        incr early_counts
    }
    foreach edge [rising_edges $wave(time) $wave(count) $threshold] {
        if {$edge > $reset && $edge <= $release} {
            incr early_counts
        }
    }

    set large_windows [lrepeat $large_number 0]
    set small_counts 0
    set extra_counts 0

    # A pulse that began before the release and is still high at it has no edge of its own
    # to count, so it is booked as one extra count here.
    if {[value_at $wave(time) $wave(count) $release] >= $threshold} {
        incr extra_counts
    }

    # Edges after the release
    foreach edge [rising_edges $wave(time) $wave(count) $threshold] {
        if {$edge <= $release} {
            continue
        }
        set index [window_index $edge $large_start $spacing $large_number]
        if {$index >= 0} {
            lset large_windows $index [expr {[lindex $large_windows $index] + 1}]
        } elseif {[window_index $edge $small_start $spacing $small_number] >= 0} {
            incr small_counts
        } else {
            incr extra_counts
        }
    }

    set large_counts 0
    set miscounts [expr {$small_counts + $extra_counts}]
    foreach edges $large_windows {
        incr large_counts $edges
        incr miscounts [expr {abs($edges - 1)}]
    }

    puts "large_counts = $large_counts"
    puts "small_counts = $small_counts"
    puts "extra_counts = $extra_counts"
    puts "miscounts = $miscounts"
    puts "early_counts = $early_counts"
    if {$wake} {
        puts "cold_us = [format %.4f $cold_us]"
        puts "wake_us = [format %.4f $wake_us]"
        puts "wake_extra_us = [format %.4f [expr {$wake_us - $cold_us}]]"
    }
}

run_main $argv
