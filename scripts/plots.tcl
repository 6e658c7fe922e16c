#!/usr/bin/env tclsh
# Datasheet plots from the waveforms of the last sign-off run, drawn with gnuplot

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff fait spec]
set out [file join $root doc]

proc fail {message} {
    error $message
}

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

proc main {} {
    global runs out root

    # the run is named by the date of its report
    set report [need [file join $root build signoff fait report.json]]
    set run "extracted TIA and post-amplifier, signoff run of [clock format [file mtime $report] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"

    # transimpedance against frequency at each corner
    set lines {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set path [need [file join $runs zt $corner zt_ac.txt]]
        lappend lines "'$path' every ::1 using 1:2 with lines lw 2 title '$corner'"
    }
    gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out zt.png]'
set logscale x
set format x '%.0e'
set key bottom left
set xrange \[1e5:3e9\]
set grid
set xlabel 'Frequency (Hz)'
set ylabel 'Transimpedance (dBOhm)'
set title \"Channel transimpedance about the trip point\\n($run)\"
plot [join $lines {, }]"

    # input-referred noise density at each corner
    set lines {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set path [need [file join $runs noise $corner noise_in.txt]]
        lappend lines "'$path' every ::1 using 1:(\$2*1e12) with lines lw 2 title '$corner'"
    }
    gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out noise.png]'
set logscale xy
set format x '%.0e'
set key top left
set xrange \[1e3:2e8\]
set grid
set xlabel 'Frequency (Hz)'
set ylabel 'Input-referred noise (pA/sqrt(Hz))'
set title \"Input-referred noise density about the trip point\\n($run)\"
plot [join $lines {, }]"

    # pulse train at the typical corner
    set path [need [file join $runs counts tt counts.txt]]
    gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $out counts.png]'
set grid
set xrange \[8.95:9.9\]
set xlabel 'Time (us)'
set ylabel 'Post-amplifier output (mV)'
set y2label 'count (V)'
set y2tics
set y2range \[-0.1:4\]
set ytics nomirror
set title \"Twenty 20 uA and ten 5 uA pulses after calibration, tt\\n($run)\"
plot '$path' every ::1 using (\$1*1e6):4 with lines lw 1 title 'outp - outn', \
     '$path' every ::1 using (\$1*1e6):2 axes x1y2 with lines lw 1 title 'count'"
}

if {[catch main message]} {
    puts stderr "error: $message"
    exit 1
}
