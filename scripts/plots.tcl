#!/usr/bin/env tclsh
# Datasheet plots from the waveforms of the last sign-off run, drawn with gnuplot

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]
set runs [file join $root build signoff fait spec]
set out [file join $root doc]

proc need {path} {
    if {![file exists $path]} {
        fail "$path is missing; run the sign-off first (make signoff)"
    }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

# One curve a corner against frequency, from each corner's run of a testbench
proc corner_plot {png bench file columns logscale range key ylabel title} {
    global runs out
    set lines {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set path [need [file join $runs $bench $corner $file]]
        lappend lines "'$path' every ::1 using $columns with lines lw 2 title '$corner'"
    }
    gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out $png]'
set logscale $logscale
set format x '%.0e'
set key $key
set xrange \[$range\]
set grid
set xlabel 'Frequency (Hz)'
set ylabel '$ylabel'
set title \"$title\"
plot [join $lines {, }]"
}

proc main {arguments} {
    global runs out root

    # the run is named by the date of its report
    set report [need [file join $root build signoff fait report.json]]
    set run "extracted channel, signoff run of [clock format [file mtime $report] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"

    # transimpedance against frequency at each corner
    corner_plot zt.png zt zt_ac.txt {1:2} x {1e5:3e9} {bottom left} \
        {Transimpedance (dBOhm)} "Channel transimpedance about the trip point\\n($run)"

    # input-referred noise density at each corner
    corner_plot noise.png noise noise_in.txt {1:($2*1e12)} xy {1e3:2e8} {top left} \
        {Input-referred noise (pA/sqrt(Hz))} "Input-referred noise density about the trip point\\n($run)"

    # pulse train at the typical corner, timed from the release as the testbench times it
    set path [need [file join $runs counts tt counts.txt]]
    array set wave [read_wave $path {time ready}]
    set release [lindex [rising_edges $wave(time) $wave(ready) 0.6] 0]
    if {$release eq ""} {
        fail "$path: ready never rises"
    }
    gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out counts.png]'
set grid
set xrange \[0.25:1.2\]
set xlabel 'Time after ready rises (us)'
set ylabel 'Post-amplifier output (mV)'
set y2label 'count (V)'
set y2tics
set y2range \[-0.1:4\]
set ytics nomirror
set title \"Twenty 20 uA and ten 5 uA pulses after calibration, tt\\n($run)\"
plot '$path' every ::1 using ((\$1 - $release)*1e6):4 with lines lw 1 title 'outp - outn', \
     '$path' every ::1 using ((\$1 - $release)*1e6):2 axes x1y2 with lines lw 1 title 'count'"
}

run_main {}
