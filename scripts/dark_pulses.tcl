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

set folder [need_env SIGNOFF_DIR]
set idark [number [need_env SIGNOFF_IDARK] SIGNOFF_IDARK]
set train [number [need_env SIGNOFF_TRAIN] SIGNOFF_TRAIN]
set vdd [number [need_env SIGNOFF_VDD] SIGNOFF_VDD]
if {$train < 1 || $train != round($train)} {
    fail "SIGNOFF_TRAIN must be a whole number from 1, not $train"
}
set train [expr {int(round($train))}]

set rate [expr {$idark/$photon_charge}]
expr {srand($train_seed)}
for {set k 1} {$k <= $train} {incr k} {
    set times [poisson_times $rate $span]
}
# The dark current is carried by the pulses alone, so its DC part is set to zero after the
# corner's own value.
write_file [file join $folder case.inc] [join [list [pulse_source $times $photon_peak {vpulses pulses 0}] \
    ".param idark = 0" ".csparam half_supply=[expr {$vdd/2}]"] \n]\n

set deck [write_deck [file join $root benches trimmed_trip.sp] $folder [signoff_paths $root]]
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
