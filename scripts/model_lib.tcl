# Shared by the channel model's fit and its long records: ngspice runs, tables, the model card

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what is not a finite number ($value)"
    }
    return [expr {double($value)}]
}

# ngspice

# Runs a deck from its own folder, so that the tables it writes land beside it, and fails on
# any error in its log. Echoed results, "name = value" one a line, come back as a dict.
proc run_ngspice {deck} {
    set folder [file dirname $deck]
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o $log [file tail $deck] >/dev/null 2>@1} message]
    cd $here
    if {![file exists $log]} {
        fail "ngspice wrote no log for $name: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b|simulation\(s\) aborted|timestep too small|\sfailed!} $line]} {
            fail "$name: $line (see $log)"
        }
    }
    if {$status != 0} {
        fail "ngspice stopped on $name: $message (see $log)"
    }

    # a measure that found no point leaves the -999 that the deck set before it
    set values [printed_values $text $name]
    dict for {key value} $values {
        if {$value == -999} {
            fail "$name: the measure behind $key found no point"
        }
    }
    return $values
}

# Results echoed as "name = value", one a line, each a finite number
proc printed_values {text where} {
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $key [number $value "$where: $key"]
    }
    return $values
}

proc value {values key} {
    if {![dict exists $values $key]} {
        fail "no value for $key"
    }
    return [dict get $values $key]
}

# CPU time of the finished children (ngspice), from /proc
proc children_cpu {} {
    if {[catch {open /proc/self/stat} channel]} {
        return 0
    }
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    # cutime and cstime are fields 16 and 17 of the line, counted from the pid
    return [expr {([lindex $fields 14] + [lindex $fields 15])/100.0}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Command benches under signoff

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff sim or signoff run"
    }
    return $::env($name)
}

# The include paths of a deck template: signoff's header and netlist for the corner, the kit's
# standard cells and the project's root
proc signoff_paths {root} {
    set stdcells [file join [need_env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $stdcells]} {
        fail "the kit's standard cell netlist is missing: $stdcells"
    }
    return [list \$SIGNOFF_HEADER [need_env SIGNOFF_HEADER] \$SIGNOFF_NETLIST \
        [need_env SIGNOFF_NETLIST] \$STDCELLS $stdcells \$ROOT $root]
}

# A deck template copied into a run folder with its include paths filled in
proc write_deck {template folder paths} {
    set deck [file join $folder [file tail $template]]
    write_file $deck "[string map $paths [join [file_lines $template] \n]]\n"
    return $deck
}

# Tables

# Lines of a file that a run wrote
proc file_lines {path} {
    if {![file exists $path]} {
        fail "[file tail $path] was not written"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# wrdata with wr_vecnames and wr_singlescale: a header of names, then rows of numbers
proc read_table {path} {
    set lines [file_lines $path]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        fail "[file tail $path] is empty"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set items [regexp -all -inline {\S+} $line]
        if {[llength $items] != [llength $names]} {
            fail "[file tail $path]: line $line_number has [llength $items] fields, the header has [llength $names]"
        }
        foreach name $names item $items {
            dict lappend table $name [number $item "[file tail $path] $name"]
        }
    }
    if {[llength [dict get $table [lindex $names 0]]] < 2} {
        fail "[file tail $path] holds no data"
    }
    return $table
}

proc column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name"
    }
    return [dict get $table $name]
}

# Traces

# Times of the rising edges of a two-column trace (time, level) through half the supply, each
# the time of the first sample on or above it. A trace that starts high has no edge at its start.
# The file is read a line at a time, because a long record runs to millions of rows.
proc rising_edge_times {path vdd} {
    set name [file tail $path]
    if {![file exists $path]} {
        fail "$name was not written"
    }
    set channel [open $path]
    set header [regexp -all -inline {\S+} [gets $channel]]
    if {[llength $header] == 0} {
        close $channel
        fail "$name is empty"
    }
    if {[llength $header] != 2 || [string is double -strict [lindex $header 0]]} {
        close $channel
        fail "$name: the first line must name two columns, time and level, not '[join $header]'"
    }

    set half [expr {$vdd/2.0}]
    set edges {}
    set previous Inf
    set rows 0
    while {[gets $channel line] >= 0} {
        incr rows
        # nan and inf are the only words that pass as numbers, and both contain an n
        if {[catch {llength $line} fields] || $fields != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [set level [lindex $line 1]]] || [string match -nocase *n* $line]} {
            close $channel
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2} {
                fail "$name: line [expr {$rows + 1}] has [llength $fields] fields, the header has 2"
            }
            fail "$name: line [expr {$rows + 1}]: '[join $fields]' is not a finite time and level"
        }
        if {$previous < $half && $level >= $half} {
            lappend edges [lindex $line 0]
        }
        set previous $level
    }
    close $channel
    if {$rows < 2} {
        fail "$name holds no data"
    }
    return $edges
}

# Photon pulses

# The detector's photon pulse of unit peak, t after it starts: 1 ns linear rise, 10 ns decay
proc photon {t} {
    if {$t <= 0} {
        return 0.0
    } elseif {$t <= 1e-9} {
        return [expr {$t/1e-9}]
    }
    return [expr {exp(-($t - 1e-9)/10e-9)}]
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

# Photon pulses starting at the given times as one PWL current into in, each sampled every 1 ns
# for 80 ns after its start (then under 0.04% of its peak) and summed on the union of their
# sample times; element names the source and its nodes
proc pulse_source {times {peak 20e-6} {element "ipulses 0 in"}} {
    if {[llength $times] == 0} {
        return "* no dark pulse in this calibration"
    }
    set times [lsort -real $times]
    set samples {}
    foreach start $times {
        for {set k 0} {$k <= 80} {incr k} {
            lappend samples [expr {$start + $k*1e-9}]
        }
    }
    set lines [list "$element pwl(0 0"]
    set first 0
    set previous -1.0
    foreach time [lsort -real -unique $samples] {
        # samples closer than 1 ps are merged, because the PWL source needs rising times
        if {$time - $previous < 1e-12} continue
        set previous $time
        while {$first < [llength $times] && [lindex $times $first] < $time - 81e-9} {
            incr first
        }
        set current 0.0
        for {set k $first} {$k < [llength $times]} {incr k} {
            set age [expr {$time - [lindex $times $k]}]
            if {$age <= 0} {
                break
            } elseif {$age <= 80.5e-9} {
                set current [expr {$current + $peak*[photon $age]}]
            }
        }
        lappend lines [format "+ %.12g %.6g" $time $current]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Numerics

# y at x on a sampled curve, linear between samples; xs monotonic either way
proc at {xs ys x} {
    set n [llength $xs]
    for {set k 1} {$k < $n} {incr k} {
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        if {($x - $x0)*($x - $x1) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
        }
    }
    fail "[format %.6g $x] lies outside the sampled range [format %.6g [lindex $xs 0]] to [format %.6g [lindex $xs end]]"
}

# first frequency above start where a magnitude falls through level, interpolated in log f
proc falls_through {frequencies magnitudes level start} {
    set previous_f ""
    foreach f $frequencies m $magnitudes {
        if {$f >= $start} {
            if {$previous_f ne "" && $previous_m >= $level && $m < $level} {
                set fraction [expr {($previous_m - $level)/($previous_m - $m)}]
                return [expr {$previous_f*pow($f/$previous_f, $fraction)}]
            }
            set previous_f $f
            set previous_m $m
        }
    }
    fail "the response never falls to [format %.4g $level] above [format %.3g $start] Hz"
}

# trapezoids over the samples that lie inside [from, to]
proc integrate {xs ys from to} {
    set sum 0.0
    set intervals 0
    set n [llength $xs]
    for {set k 1} {$k < $n} {incr k} {
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        if {$x0 >= $from && $x1 <= $to} {
            set sum [expr {$sum + 0.5*([lindex $ys [expr {$k - 1}]] + [lindex $ys $k])*($x1 - $x0)}]
            incr intervals
        }
    }
    if {$intervals == 0} {
        fail "no two samples lie inside [format %.4g $from] to [format %.4g $to]"
    }
    return $sum
}

# Model card

proc read_card {path} {
    if {![file exists $path]} {
        fail "no model card at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set card [dict create]
    foreach line [split $text \n] {
        if {[string match {\**} $line]} continue
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set card $key [number $value "$path: $key"]
        }
    }
    foreach key {rt gain v_lim v_hyst i_top w4 w3 w2 w1 w0 w_half} {
        if {![dict exists $card $key]} {
            fail "$path has no $key"
        }
    }
    foreach key {rt gain v_lim v_hyst} {
        if {[dict get $card $key] <= 0} {
            fail "$path: $key must be above zero, not [dict get $card $key]"
        }
    }
    if {[dict get $card v_hyst] >= 2*[dict get $card v_lim]} {
        fail "$path: v_hyst ([dict get $card v_hyst] V) must be below twice v_lim ([dict get $card v_lim] V)"
    }
    return $card
}

# Test current at which the model fires for a code, counted from the dark baseline. The
# post-amplifier's tanh must reach +v_hyst/2 above the code's threshold.
proc firing_level {card code half} {
    dict with card {
        set ratio [expr {$v_hyst/2/$v_lim}]
        set level [expr {$i_top + $v_lim*0.5*log((1 + $ratio)/(1 - $ratio))/($gain*$rt)}]
        foreach bit {4 3 2 1 0} {
            if {$code & (1 << $bit)} {
                set level [expr {$level - [set w$bit]}]
            }
        }
        if {$half} {
            set level [expr {$level - $w_half}]
        }
    }
    return $level
}

# The calibration sequence of the datasheet on the card. A window fires when the reference is
# above the trial's firing level, or when a dark pulse hits it (hits holds window numbers, counted
# from 1 over the whole calibration). A trial that stays quiet keeps its bit at once, and one that
# fires clears it only when all window_count of its windows fire. A search that ends at 00000
# tries that code once more and fails if it is confirmed; one that ends at 11111 tries it once
# more with the half unit moved and fails unless it is confirmed.
# Returns the code, its firing level with the half unit moved, the closest that any trial's
# firing level came to the reference, the outcome (ready or fail), the windows as
# {edge code half fired}, and the edge at which ready or cal_fail rises. Edges are the clock's
# rising edges counted from the first one after the reset release, and a window's edge is the
# one that switches the reference on.
set window_count 7

proc calibrate {card reference {hits {}}} {
    global window_count
    # reset synchroniser 2, start wait 128, code settling 8
    set edge 138
    set window_cycles 7
    set gap_cycles 2
    set code_cycles 8
    set release_cycles 8
    set windows_per_trial $window_count

    set code 0
    set margin Inf
    set outcome ready
    set windows {}
    foreach step {4 3 2 1 0 check} {
        set half 0
        if {$step ne "check"} {
            set trial [expr {$code | (1 << $step)}]
        } elseif {$code == 0} {
            set trial 0
        } elseif {$code == 31} {
            set trial 31
            set half 1
        } else {
            break
        }
        set level [firing_level $card $trial $half]
        set margin [expr {min($margin, abs($level - $reference))}]

        set fired 0
        while {$fired < $windows_per_trial} {
            set number [expr {[llength $windows] + 1}]
            set fires [expr {$reference > $level || $number in $hits}]
            lappend windows [list $edge $trial $half $fires]
            if {!$fires} {
                break
            }
            incr fired
            if {$fired < $windows_per_trial} {
                incr edge [expr {$window_cycles + $gap_cycles}]
            }
        }
        set confirmed [expr {$fired == $windows_per_trial}]
        set last $edge
        incr edge [expr {$window_cycles + $code_cycles}]

        if {$step ne "check"} {
            if {!$confirmed} {
                set code $trial
            }
        } elseif {$confirmed != ($code == 31)} {
            set outcome fail
        }
    }

    if {$outcome eq "ready"} {
        set end [expr {$last + $window_cycles + $release_cycles}]
    } else {
        set end [expr {$last + $window_cycles}]
    }
    return [list $code [firing_level $card $code 1] $margin $outcome $windows $end]
}

# The card of a model run at a corner, made by that run if the folder has none
proc model_card {root corner} {
    set folder [file join $root build signoff fait.sim.model spec model $corner]
    set card [file join $folder fait_channel.mod]
    if {![file exists $card]} {
        puts "no model card for $corner; running signoff sim signoff/fait.toml model --corner $corner"
        set here [pwd]
        cd $root
        set status [catch {exec signoff sim signoff/fait.toml model --corner $corner >@stdout 2>@stderr} message]
        cd $here
        if {$status != 0 || ![file exists $card]} {
            fail "the model run at $corner made no card ($message); run 'make cosim model layout' and then 'signoff sim signoff/fait.toml model --corner $corner'"
        }
    }
    return $card
}

# Supply and dark current of the corner, from the run's own header
proc corner_parameters {card} {
    set header [file join [file dirname $card] header.spice]
    if {![file exists $header]} {
        fail "no header beside $card"
    }
    set channel [open $header]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    foreach key {vdd idark} {
        if {![regexp -line "^\\.param $key=(\\S+)" $text - value]} {
            fail "$header sets no $key"
        }
        dict set parameters $key [number $value "$header: $key"]
    }
    if {![regexp -line {^\.temp (\S+)} $text - temperature]} {
        fail "$header sets no temperature"
    }
    dict set parameters temp [number $temperature "$header: temp"]
    return $parameters
}
