# Extracted capacitance of matched nets: tclsh matched_caps.tcl NETLIST CELL NET NET [CELL NET NET ...]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

source [file join [file dirname [info script]] spice_value.tcl]

# Capacitors of every subcircuit: {cell {{net net farads} ...}}
proc read_capacitors {path} {
    if {![file isfile $path]} {
        fail "no such file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                fail "$path line $number: continuation with nothing before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend cards [list $number $line]
        }
    }

    set cells [dict create]
    set cell ""
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                fail "$path line $number: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq "" || [dict exists $cells $cell]} {
                fail "$path line $number: subcircuit '$cell' has no name or comes twice"
            }
            dict set cells $cell {}
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {[string index $first 0] eq "c" && $cell ne ""} {
            if {[llength $words] != 4 || [set farads [spice_value [lindex $words 3]]] eq "" || $farads < 0} {
                fail "$path line $number: cannot read capacitor '$line'"
            }
            dict lappend cells $cell [list [lindex $words 1] [lindex $words 2] $farads]
        }
    }
    if {$cell ne ""} {
        fail "$path: subcircuit $cell has no .ends"
    }
    return $cells
}

# Every capacitor with the net on one side; one across the net itself loads nothing
proc net_total {capacitors cell net} {
    set total 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {($a eq $net) != ($b eq $net)} {
            set total [expr {$total + $farads}]
            incr found
        }
    }
    if {!$found || $total <= 0} {
        fail "no capacitor on net $net in $cell"
    }
    return $total
}

if {![llength $argv]} {
    fail "no arguments: NETLIST CELL NET NET \[CELL NET NET ...\]"
}
set pairs [lrange $argv 1 end]
if {![llength $pairs] || [llength $pairs] % 3} {
    fail "after the netlist, give each pair as CELL NET NET"
}
set cells [read_capacitors [lindex $argv 0]]

set figures {}
foreach {cell first second} $pairs {
    if {![dict exists $cells $cell]} {
        fail "no subcircuit $cell in [lindex $argv 0]"
    }
    if {$first eq $second} {
        fail "pair $first $second names one net twice"
    }
    set capacitors [dict get $cells $cell]
    set totals {}
    foreach net [list $first $second] {
        if {[dict exists $figures ${net}_ff]} {
            fail "net $net given twice"
        }
        set total [net_total $capacitors $cell $net]
        dict set figures ${net}_ff [format %.3f [expr {$total * 1e15}]]
        lappend totals $total
    }
    dict set figures ${first}_${second}_ratio [format %.4f [expr {[lindex $totals 1] / [lindex $totals 0]}]]
}

dict for {name value} $figures {
    puts "$name = $value"
}
