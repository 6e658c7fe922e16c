#!/usr/bin/env tclsh
# Count-rate pile-up of the calibrated channel model under Poisson trains of photon events
# Usage: tclsh scripts/pileup.tcl [CORNER], tt by default

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

set reference_current 10e-6
set rates {1e6 3e6 10e6 30e6 100e6}
set events_per_rate 1000
set photon_peak 20e-6
# photons in one event: 1, 2 or 3, with these probabilities
set photon_odds {1 0.7 2 0.2 3 0.1}
# the first event comes after the start, and the record runs on past the last one
set lead 100e-9
set tail 200e-9
# each event's current is sampled every 1 ns for 80 ns, after which it is under 0.04% of its peak
set sample_step 1e-9
set sample_span 80e-9

proc photon {t} {
    if {$t <= 0} {
        return 0.0
    } elseif {$t <= 1e-9} {
        return [expr {$t/1e-9}]
    }
    return [expr {exp(-($t - 1e-9)/10e-9)}]
}

# Seeded Poisson train: event times and photon numbers
proc train {rate seed} {
    global events_per_rate photon_odds lead
    expr {srand($seed)}
    set time $lead
    set events {}
    for {set k 0} {$k < $events_per_rate} {incr k} {
        set draw [expr {rand()}]
        set photons 0
        set sum 0.0
        foreach {number odds} $photon_odds {
            set sum [expr {$sum + $odds}]
            if {$draw < $sum} {
                set photons $number
                break
            }
        }
        if {$photons == 0} {
            set photons [lindex $photon_odds end-1]
        }
        lappend events [list $time $photons]
        set time [expr {$time - log(1 - rand())/$rate}]
    }
    return $events
}

# The train as one piecewise-linear current in uA, summed on the union of every event's own
# sample times
proc current_samples {events} {
    global photon_peak sample_step sample_span
    set times {0.0}
    foreach event $events {
        set start [lindex $event 0]
        for {set t 0.0} {$t <= $sample_span + 1e-15} {set t [expr {$t + $sample_step}]} {
            lappend times [expr {$start + $t}]
        }
    }
    set times [lsort -real -unique $times]
    set points {}
    set previous -1.0
    set first 0
    foreach time $times {
        # samples closer than 1 ps are merged, because the file source needs rising times
        if {$time - $previous < 1e-12} continue
        set previous $time
        while {$first < [llength $events] && [lindex $events $first 0] < $time - $sample_span - 1e-9} {
            incr first
        }
        set current 0.0
        for {set k $first} {$k < [llength $events]} {incr k} {
            lassign [lindex $events $k] start photons
            if {$start >= $time} break
            set current [expr {$current + $photons*$photon_peak*[photon [expr {$time - $start}]]}]
        }
        lappend points [format "%.12g %.6g" $time [expr {$current*1e6}]]
    }
    return $points
}

proc rising_edges {path vdd} {
    set edges 0
    set channel [open $path]
    gets $channel
    set previous 0.0
    while {[gets $channel line] >= 0} {
        set level [lindex $line 1]
        if {$previous < $vdd/2 && $level >= $vdd/2} {
            incr edges
        }
        set previous $level
    }
    close $channel
    return $edges
}

proc main {corner} {
    global root rates reference_current tail

    set card_path [model_card $root $corner]
    set card [read_card $card_path]
    set parameters [corner_parameters $card_path]
    set vdd [dict get $parameters vdd]
    lassign [calibrate $card $reference_current] code firing

    set folder [file join $root build pileup $corner]
    file mkdir $folder
    file copy -force $card_path [file join $folder fait_channel.mod]
    set channel [open [file join $root benches model pileup.sp]]
    set template [string map [list \$ROOT $root] [read $channel]]
    close $channel

    set lines [list \
        "# count-rate pile-up of the channel model at $corner, written by scripts/pileup.tcl (make pileup)" \
        "# model card: [file normalize $card_path]" \
        "# code $code with the half unit moved, firing at [format %.3f [expr {$firing*1e6}]] uA; no noise" \
        "rate_mcps seed events photons counts counts_per_event dead_time_ns cpu_s"]
    set index 0
    foreach rate $rates {
        incr index
        set seed $index
        set events [train $rate $seed]
        set photons 0
        foreach event $events {
            incr photons [lindex $event 1]
        }
        set stop [expr {[lindex $events end 0] + $tail}]

        set run [file join $folder [format "rate_%g" [expr {$rate/1e6}]]]
        file mkdir $run
        file copy -force $card_path [file join $run fait_channel.mod]
        write_file [file join $run pileup.sp] $template
        write_file [file join $run corner.inc] [format \
            "* supply, temperature and dark current of the card's corner\n.param vdd=%s idark=%s\n.temp %s\n" \
            $vdd [dict get $parameters idark] [dict get $parameters temp]]
        set stimulus [list "* generated by scripts/pileup.tcl: [format %g $rate] events/s, seed $seed"]
        foreach bit {4 3 2 1 0} {
            lappend stimulus "vb$bit b$bit 0 dc [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend stimulus "vhalf half 0 dc $vdd"
        lappend stimulus ".csparam stop_time=[format %.12g $stop]"
        write_file [file join $run train.inc] "[join $stimulus \n]\n"
        write_file [file join $run train.txt] "[join [current_samples $events] \n]\n"

        set cpu [children_cpu]
        run_ngspice [file join $run pileup.sp]
        set counts [rising_edges [file join $run pileup_disc.txt] $vdd]
        if {$counts == 0} {
            fail "no counts at [format %g $rate] events/s"
        }
        set ratio [expr {double($counts)/[llength $events]}]
        # the dead time that a paralysable counter would need for this loss
        set dead_time [expr {-log($ratio)/$rate}]
        lappend dead_times $dead_time
        lappend lines [format "%g %d %d %d %d %.4f %.2f %.1f" [expr {$rate/1e6}] $seed [llength $events] $photons \
            $counts $ratio [expr {$dead_time*1e9}] [expr {[children_cpu] - $cpu}]]
        puts [lindex $lines end]
    }
    write_file [file join $folder pileup.txt] "[join $lines \n]\n"
    set dead_time [lindex [lsort -real $dead_times] [expr {[llength $dead_times]/2}]]
    puts "dead_time_median_ns = [format %.2f [expr {$dead_time*1e9}]]"

    # plot
    set png [expr {$corner eq "tt" ? [file join $root doc pileup.png] : [file join $folder pileup.png]}]
    set card_time [clock format [file mtime $card_path] -format {%Y-%m-%d %H:%M} -gmt 1]
    set script "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '$png'
set grid
set logscale x
set samples 200
set key top right
set yrange \[0:1.1\]
set xlabel 'Mean event rate (Mcps)'
set ylabel 'Counts per event'
set title \"Channel model, $corner, code $code: counts per event under Poisson trains\\n(make pileup, card of the $corner model run of $card_time UTC)\"
plot '[file join $folder pileup.txt]' using 1:6 with points pt 7 ps 0.8 title 'model, $::events_per_rate events a rate', \\
     exp(-x*1e6*$dead_time) with lines lw 1 title 'paralysable, median dead time [format %.1f [expr {$dead_time*1e9}]] ns'"
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

main [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
