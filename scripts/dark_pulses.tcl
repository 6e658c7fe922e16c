#!/usr/bin/env tclsh
# Calibration under a seeded Poisson train of single-photon dark pulses, then the trimmed trip point

set root [pwd]
source [file join $root scripts model_lib.tcl]

# The detector's single-photon pulse: 20 uA peak, 1 ns rise, 10 ns decay, 2.1e-13 C
set photon_peak 20e-6
set photon_charge [expr {$photon_peak*(0.5e-9 + 10e-9)}]
set span 14e-6
set target 10e-6
# Tcl's rand() after srand() gives nearly equal first draws for adjacent seeds, so the trains are
# drawn one after the other from one seed and train N is the N-th
set train_seed 20261221

proc need_env {name} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

set folder [need_env SIGNOFF_DIR]
set idark [number [need_env SIGNOFF_IDARK] SIGNOFF_IDARK]
set train [number [need_env SIGNOFF_TRAIN] SIGNOFF_TRAIN]
set vdd [number [need_env SIGNOFF_VDD] SIGNOFF_VDD]
if {$train < 1 || $train != round($train)} {
    fail "SIGNOFF_TRAIN must be a whole number from 1, not $train"
}
set train [expr {int(round($train))}]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file exists $stdcells]} {
    fail "the kit's standard cell netlist is missing: $stdcells"
}

set rate [expr {$idark/$photon_charge}]
expr {srand($train_seed)}
for {set k 1} {$k <= $train} {incr k} {
    set times [poisson_times $rate $span]
}
write_file [file join $folder pulses.inc] \
    "[pulse_source $times $photon_peak {vpulses pulses 0}]\n.csparam half_supply=[expr {$vdd/2}]\n"

set deck [file join $folder dark_pulses.sp]
set text [join [file_lines [file join $root benches dark_pulses.sp]] \n]
write_file $deck [string map [list \$SIGNOFF_HEADER [need_env SIGNOFF_HEADER] \
    \$SIGNOFF_NETLIST [need_env SIGNOFF_NETLIST] \$STDCELLS $stdcells \$ROOT $root] $text]
set values [run_ngspice $deck]
foreach name {ready_s code trip_ua} {
    value $values $name
}
set ready [dict get $values ready_s]
set counted 0
foreach time $times {
    if {$time < $ready} {
        incr counted
    }
}
puts "rate_mcps = [format %.3f [expr {$rate/1e6}]]"
puts "pulses_before_ready = $counted"
puts "code = [format %.0f [dict get $values code]]"
puts "trip_ua = [format %.4f [dict get $values trip_ua]]"
puts "trip_error_ua = [format %.4f [expr {[dict get $values trip_ua] - $target*1e6}]]"
