#!/usr/bin/env tclsh
# Threshold drift after trim: calibrate at the corner's temperature, hold the code, and take the
# trip point again at 37 and 70 C, each with the detector's dark current for its temperature

set root [pwd]
source [file join $root scripts model_lib.tcl]

set temperatures {37 70}
set target 10e-6

# The detector's dark current, log-linear from 0.1 uA at 0 C to 1 uA at 70 C
proc dark_current {temperature} {
    return [expr {0.1e-6*pow(10, $temperature/70.0)}]
}

set folder [need_env SIGNOFF_DIR]
set vdd [number [need_env SIGNOFF_VDD] SIGNOFF_VDD]
set temperature [number [need_env SIGNOFF_TEMP] SIGNOFF_TEMP]
set paths [signoff_paths $root]

# Calibration at the corner, with its own DC dark current
set folder_cal [file join $folder calibration]
file mkdir $folder_cal
write_file [file join $folder_cal case.inc] \
    "vpulses pulses 0 0\n.csparam half_supply=[expr {$vdd/2}]\n"
set values [run_ngspice [write_deck [file join $root benches trimmed_trip.sp] $folder_cal $paths]]
set code [expr {round([value $values code])}]
set calibrated [value $values trip_ua]
puts "code = $code"
puts "trip_calibrated_ua = [format %.4f $calibrated]"

# The held code at the calibration's temperature and at each other one
set bits {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend bits ".param code_b$bit=[expr {($code >> $bit) & 1}]"
}
foreach temp [concat [list $temperature] $temperatures] {
    set name [format "held_%g" $temp]
    set run [file join $folder $name]
    file mkdir $run
    write_file [file join $run case.inc] [join [concat [list ".temp $temp" \
        ".param idark=[dark_current $temp]" ".csparam half_supply=[expr {$vdd/2}]"] $bits] \n]\n
    set trip([format %g $temp]) [value [run_ngspice [write_deck \
        [file join $root benches held_code.sp] $run $paths]] trip_ua]
}
set reference $trip([format %g $temperature])
puts "trip_held_[format %g $temperature]c_ua = [format %.4f $reference]"
foreach temp $temperatures {
    set held $trip([format %g $temp])
    puts "trip_held_${temp}c_ua = [format %.4f $held]"
    puts "drift_${temp}c_ua = [format %.4f [expr {$held - $reference}]]"
    puts "drift_${temp}c_pct_per_k = [format %.3f \
        [expr {100*($held - $reference)/$reference/($temp - $temperature)}]]"
}
