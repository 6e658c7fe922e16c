#!/usr/bin/env tclsh
# Parallel MOS fingers of an extracted netlist merged into one device: merge_fingers.tcl IN OUT

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

source [file join [file dirname [info script]] spice_value.tcl]

# One extracted MOS line as a dict, or "" when the line is something else. Only lines with
# exactly the parameters that Magic writes are taken, so nothing unexpected is merged.
# pre_layout=0 must stay on the merged device: left at the PDK's default of 1, the model adds
# its own overlap and fringe capacitance estimates on top of the extracted wiring.
proc parse_mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 13 || ![string match -nocase {x*} [lindex $words 0]]} {
        return ""
    }
    lassign $words name drain gate source bulk model
    if {![regexp {^sg13_(lv|hv)_(n|p)mos$} $model]} {
        return ""
    }
    set device [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
            fail "cannot read '$pair' in: $line"
        }
        if {$key eq "pre_layout"} {
            if {$text ne "0"} { fail "unexpected $pair in: $line" }
            continue
        }
        if {$key ni {ad pd as ps w l}} {
            fail "unexpected parameter $key in: $line"
        }
        set number [spice_value $text]
        if {$number eq ""} {
            fail "cannot read the value of $key in: $line"
        }
        dict set device $key $number
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $device $key]} { fail "no $key in: $line" }
    }
    return $device
}

if {[llength $argv] != 2} {
    fail "usage: merge_fingers.tcl IN OUT"
}
lassign $argv in out
if {![file isfile $in]} {
    fail "no netlist at $in"
}
set channel [open $in]
set lines [split [read $channel] \n]
close $channel
if {![llength [lsearch -all -regexp $lines {^\.subckt }]]} {
    fail "$in holds no subcircuit"
}

# Fingers sharing gate, bulk, model, length, finger width and the pair of source and drain nets
# are one device. A device with every terminal on one net carries nothing and is dropped.
set kept {}
set groups [dict create]
set dropped 0
set fingers 0
foreach line $lines {
    if {[string index [string trim $line] 0] eq "+"} {
        fail "$in: continuation lines are not expected"
    }
    set device [parse_mos $line]
    if {$device eq ""} {
        lappend kept [list line $line]
        continue
    }
    incr fingers
    dict with device {
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$ends $l $w]
    }
    if {![dict exists $groups $key]} {
        lappend kept [list group $key]
        dict set groups $key [list]
    }
    # junction areas follow the net, whichever side the finger calls drain
    set first [lindex $ends 0]
    if {[dict get $device drain] eq $first} {
        dict set device a1 [dict get $device ad]
        dict set device p1 [dict get $device pd]
        dict set device a2 [dict get $device as]
        dict set device p2 [dict get $device ps]
    } else {
        dict set device a1 [dict get $device as]
        dict set device p1 [dict get $device ps]
        dict set device a2 [dict get $device ad]
        dict set device p2 [dict get $device pd]
    }
    dict lappend groups $key $device
}

set channel [open $out w]
set devices 0
foreach entry $kept {
    lassign $entry kind content
    if {$kind eq "line"} {
        puts $channel $content
        continue
    }
    set members [dict get $groups $content]
    lassign $content model gate bulk first second l w
    set sums [dict create a1 0 p1 0 a2 0 p2 0]
    foreach member $members {
        foreach key {a1 p1 a2 p2} {
            dict set sums $key [expr {[dict get $sums $key] + [dict get $member $key]}]
        }
    }
    set count [llength $members]
    set name [dict get [lindex $members 0] name]
    puts $channel [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g ng=%d pre_layout=0" \
        $name $first $gate $second $bulk $model [dict get $sums a1] [dict get $sums p1] \
        [dict get $sums a2] [dict get $sums p2] [expr {$w*$count}] $l $count]
    incr devices
}
close $channel
puts "[file tail $in]: $fingers fingers, $dropped dummies dropped, $devices devices written"
