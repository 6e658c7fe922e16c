# Argument parsing and wrdata reading shared by the FAIT measurement scripts

proc fail {message} {
    return -code error -errorcode FAIT $message
}

# Times and levels in messages, without the float noise
proc show {value} {
    return [format %.6g $value]
}

# Arguments

# Every option must be given, except those listed as optional
proc parse_arguments {arguments options usage {optional {}}} {
    if {[llength $arguments] == 0} {
        fail "no arguments; usage: $usage"
    }
    set path [lindex $arguments 0]
    if {[string match -* $path]} {
        fail "the waveform file must come first; usage: $usage"
    }

    set values [dict create]
    set index 1
    while {$index < [llength $arguments]} {
        set option [lindex $arguments $index]
        if {![dict exists $options $option]} {
            fail "unknown argument '$option'; usage: $usage"
        }
        if {[dict exists $values $option]} {
            fail "$option is given twice"
        }
        set width [dict get $options $option]
        set given [lrange $arguments $index+1 $index+$width]
        if {[llength $given] < $width || [llength [lsearch -all -glob $given {-[a-z]*}]] > 0} {
            fail "$option needs [lindex {{} {a value} {two values}} $width]; usage: $usage"
        }
        dict set values $option $given
        incr index [expr {$width + 1}]
    }

    foreach option [dict keys $options] {
        if {![dict exists $values $option] && $option ni $optional} {
            fail "$option is missing; usage: $usage"
        }
    }
    return [list $path $values]
}

proc number_argument {option text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]{1,2})?$} $text]} {
        fail "$option: '$text' is not a number (write 25e-9, not 25n)"
    }
    return [scan $text %g]
}

proc positive_argument {option text} {
    set value [number_argument $option $text]
    if {$value <= 0} {
        fail "$option: must be above zero, not $text"
    }
    return $value
}

# Waveform

# ngspice names a column v(count) or count depending on how wrdata was called
proc column_name {text} {
    set name [string tolower $text]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc read_wave {path wanted} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open ($channel)"
    }
    set lines [split [read $channel] \n]
    close $channel

    # Header
    set start 0
    while {$start < [llength $lines] && [string trim [lindex $lines $start]] eq ""} {
        incr start
    }
    if {$start == [llength $lines]} {
        fail "$path: file is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE](?:-[0-9]{1,3}|\+?[0-9]{1,2}))?}
    if {[regexp "^$number\$" [lindex $header 0]]} {
        fail "$path: the first line holds numbers, not column names (set wr_vecnames before wrdata)"
    }
    set names [lmap text $header {column_name $text}]
    set columns {}
    foreach name $wanted {
        set found [lsearch -all -exact $names $name]
        if {[llength $found] == 0} {
            fail "$path: no column '$name' (header: $header)"
        }
        if {[llength $found] > 1} {
            fail "$path: column '$name' appears [llength $found] times (header: $header)"
        }
        lappend columns [lindex $found 0]
    }

    # Rows
    set width [llength $header]
    set row_pattern "^\\s*${number}(?:\\s+${number}){[expr {$width - 1}]}\\s*\$"
    set row_format [string repeat "%g " $width]
    set time_column [lindex $columns 0]
    set previous -Inf
    foreach name $wanted {
        set data($name) {}
    }
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp $row_pattern $line]} {
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            set line_number [expr {$index + 1}]
            if {[llength $fields] != $width} {
                fail "$path: line $line_number has [llength $fields] fields, the header has $width"
            }
            foreach field $fields text $header {
                if {![regexp "^$number\$" $field]} {
                    fail "$path: line $line_number, column $text: '$field' is not a number"
                }
            }
        }
        set row [scan $line $row_format]
        set time [lindex $row $time_column]
        if {$time <= $previous} {
            fail "$path: line [expr {$index + 1}]: time [show $time] s does not increase on [show $previous] s"
        }
        set previous $time
        foreach name $wanted column $columns {
            lappend data($name) [lindex $row $column]
        }
    }
    if {[llength $data(time)] < 2} {
        fail "$path: [llength $data(time)] data rows, at least 2 are needed"
    }
    return [array get data]
}

# Rising crossings of a level, each timed by linear interpolation
proc rising_edges {times values level} {
    set edges {}
    set last_time -Inf
    set last_value Inf
    foreach time $times value $values {
        if {$last_value < $level && $value >= $level} {
            lappend edges [expr {$last_time + ($time - $last_time) * ($level - $last_value) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

proc value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time_low [lindex $times $low]
    set value_low [lindex $values $low]
    set fraction [expr {($time - $time_low) / ([lindex $times $high] - $time_low)}]
    return [expr {$value_low + $fraction * ([lindex $values $high] - $value_low)}]
}

# Entry point: faults found by the script end it with a message and exit 1
proc run_main {arguments} {
    try {
        main $arguments
    } trap FAIT {message} {
        puts stderr "error: $message"
        exit 1
    } on error {message} {
        puts stderr "error: internal fault: $message"
        exit 1
    }
    exit 0
}
