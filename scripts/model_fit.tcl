#!/usr/bin/env tclsh
# FAIT channel model: fit from block runs at one corner, then the model against the channel

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]
set templates [file join $root benches model]

# bench detector and pad (the detector model's cdet and cpad)
set detector_capacitance 2.3e-12
# calibration reference, above dark
set reference_current 10e-6
# band of the noise fit, above the replica filter's and the flicker noise's hump
set noise_fit_band {5e6 300e6}
# band of the specification's noise row, and of the false-count estimate
set noise_band {1e3 200e6}
set rice_band {1e3 1e9}

# A deck is copied into the run folder with its include paths filled in, so that the files
# it reads and writes by a bare name (levels.inc, the model card, the tables) stay there.
proc spice {name} {
    global templates paths run_dir
    return [run_ngspice [write_deck [file join $templates $name.sp] $run_dir $paths]]
}

proc table {name} {
    global run_dir
    return [read_table [file join $run_dir $name]]
}

# in^2 = a + b f^2 by least squares on the relative error
proc fit_noise {frequencies densities band} {
    lassign $band low high
    set suu 0.0; set suv 0.0; set svv 0.0; set su 0.0; set sv 0.0; set n 0
    foreach f $frequencies density $densities {
        if {$f < $low || $f > $high} continue
        if {$density <= 0} {
            fail "the noise density at [format %.4g $f] Hz is not above zero ($density)"
        }
        set u [expr {1.0/($density*$density)}]
        set v [expr {$f*$f*$u}]
        set suu [expr {$suu + $u*$u}]
        set suv [expr {$suv + $u*$v}]
        set svv [expr {$svv + $v*$v}]
        set su [expr {$su + $u}]
        set sv [expr {$sv + $v}]
        incr n
    }
    if {$n < 5} {
        fail "too few noise points in the fit band"
    }
    set determinant [expr {$suu*$svv - $suv*$suv}]
    set a [expr {($su*$svv - $sv*$suv)/$determinant}]
    set b [expr {($suu*$sv - $suv*$su)/$determinant}]
    if {$a <= 0 || $b <= 0} {
        fail "the noise spectrum does not fit white plus f^2 (a $a, b $b)"
    }
    set worst 0.0
    foreach f $frequencies density $densities {
        if {$f < $low || $f > $high} continue
        set worst [expr {max($worst, abs(sqrt($a + $b*$f*$f)/$density - 1))}]
    }
    return [list $a $b $worst]
}

proc figure {name value {format %.5g}} {
    puts "$name = [format $format $value]"
}

# Run folder, netlists and the corner's dark current from signoff's environment
proc setup_run {} {
    global root run_dir paths
    set run_dir [need_env SIGNOFF_DIR]
    set paths [signoff_paths $root]
    return [dict create corner [need_env SIGNOFF_CORNER] idark [number [need_env SIGNOFF_IDARK] SIGNOFF_IDARK]]
}

# TIA alone: transresistance at DC and 1 MHz, input resistance, levels, bandwidth
proc fit_tia {idark} {
    global reference_current detector_capacitance
    set pi [expr {acos(-1)}]
    spice tia
    set dc [table tia_dc.txt]
    set current [column $dc i-sweep]
    set signal [column $dc signal]
    set input [column $dc v(in)]
    set low [expr {$reference_current - 2e-6}]
    set high [expr {$reference_current + 2e-6}]
    set rt_dc [expr {([at $current $signal $high] - [at $current $signal $low])/($high - $low)}]
    set r_in [expr {([at $current $input $high] - [at $current $input $low])/($high - $low)}]
    if {$rt_dc <= 0 || $r_in <= 0} {
        fail "the TIA's transfer has the wrong sign (rt $rt_dc, r_in $r_in)"
    }
    set in_level [at $current $input $reference_current]

    set ac [table tia_ac.txt]
    set frequencies [column $ac frequency]
    set zt [column $ac tia_zt]
    set rt [at $frequencies $zt 1e6]
    set bandwidth [falls_through $frequencies $zt [expr {$rt/sqrt(2)}] 1e6]

    # The model's input is r_in against the detector, a pole of its own ahead of f_tia, so
    # f_tia is set to give the TIA run's -3 dB point with that pole in front.
    set input_pole [expr {1/(2*$pi*$r_in*$detector_capacitance)}]
    set share [expr {2/(1 + pow($bandwidth/$input_pole, 2)) - 1}]
    if {$share < 0.05} {
        fail "r_in against the detector ([format %.3g $input_pole] Hz) is alone slower than the TIA run"
    }

    return [dict create current $current signal $signal rt_dc $rt_dc r_in $r_in \
        in_level $in_level out_level [at $current [column $dc v(out)] $reference_current] \
        ref_level [at $current [column $dc v(ref)] $reference_current] \
        vin_dc [expr {$in_level - $r_in*($reference_current + $idark)}] \
        frequencies $frequencies zt $zt rt $rt bandwidth $bandwidth \
        f_tia [expr {$bandwidth/sqrt($share)}]]
}

# Post-amplifier alone at the TIA run's levels: zero-output point of each code bit and of the
# half unit, discriminator edges, gain, pole, output limit and hysteresis
proc fit_postamp {tia} {
    global run_dir reference_current
    set channel [open [file join $run_dir levels.inc] w]
    puts $channel "* TIA levels at [format %.3g $reference_current] A of test current, from tia.sp in this folder"
    puts $channel ".param in_level=[dict get $tia in_level] ref_level=[dict get $tia ref_level] out_level=[dict get $tia out_level]"
    close $channel
    set post [spice postamp]

    # a level on out, as the test current at which the TIA's out reaches it
    set current [dict get $tia current]
    set signal [dict get $tia signal]
    set ref_level [dict get $tia ref_level]
    set trip_current {}
    foreach code {0 1 2 4 8 16 32} {
        dict set trip_current $code [at $signal $current [expr {$ref_level - [value $post zero_$code]}]]
    }

    set ac [table postamp_ac.txt]
    set frequencies [column $ac frequency]
    set post_gain [column $ac post_gain]
    set gain [at $frequencies $post_gain 1e6]
    set v_lim [expr {([value $post vd_high] - [value $post vd_low])/2}]
    set v_hyst [expr {[value $post rise_vd] - [value $post fall_vd]}]
    if {$v_hyst <= 0 || $v_hyst >= 2*$v_lim} {
        fail "a discriminator hysteresis of [format %.4g $v_hyst] V does not fit inside the output limit"
    }

    return [dict create trip_current $trip_current \
        rise_current [at $signal $current [expr {$ref_level - [value $post rise_out]}]] \
        fall_current [at $signal $current [expr {$ref_level - [value $post fall_out]}]] \
        gain $gain f_post [falls_through $frequencies $post_gain [expr {$gain/sqrt(2)}] 1e6] \
        v_lim $v_lim v_cm [value $post output_cm] v_hyst $v_hyst]
}

# The model fires where its tanh brings the post-amplifier to +v_hyst/2. Its threshold is
# placed so that this matches the discriminator's rising edge in the block run, which is
# what calibration trims. The edge's offset from the zero-output point is taken at mid-scale
# code and held for every code.
proc fit_threshold {tia post} {
    set trip_current [dict get $post trip_current]
    set top [dict get $trip_current 0]
    set card [dict create rt [dict get $tia rt] gain [dict get $post gain] v_lim [dict get $post v_lim] \
        v_hyst [dict get $post v_hyst] i_top $top w_half 0]
    foreach bit {4 3 2 1 0} {
        dict set card w$bit 0
    }
    set model_half_width [expr {[firing_level $card 0 0] - $top}]
    set rise_offset [expr {[dict get $post rise_current] - [dict get $trip_current 16]}]
    dict set card i_top [expr {$top + $rise_offset - $model_half_width}]
    foreach bit {4 3 2 1 0} {
        dict set card w$bit [expr {$top - [dict get $trip_current [expr {1 << $bit}]]}]
    }
    dict set card w_half [expr {$top - [dict get $trip_current 32]}]
    return $card
}

# Input-referred noise of the block runs: the TIA run's own, and the post-amplifier's through
# the TIA. The white and f^2 terms are fitted above the low-frequency hump.
proc fit_input_noise {tia} {
    global noise_fit_band noise_band detector_capacitance
    set pi [expr {acos(-1)}]
    set noise [table tia_noise.txt]
    set frequencies [column $noise frequency]
    set tia_densities [column $noise inoise_spectrum]
    set post_noise [table postamp_noise.txt]
    set post_frequencies [column $post_noise frequency]
    set post_densities [column $post_noise inoise_spectrum]
    set ac_frequencies [dict get $tia frequencies]
    set tia_zt [dict get $tia zt]
    set densities {}
    for {set k 0} {$k < [llength $frequencies]} {incr k} {
        set f [lindex $frequencies $k]
        if {abs([lindex $post_frequencies $k]/$f - 1) > 1e-6 || abs([lindex $ac_frequencies $k]/$f - 1) > 1e-6} {
            fail "the noise and AC grids of the block runs differ at $f Hz"
        }
        set tia_density [lindex $tia_densities $k]
        set post_density [expr {[lindex $post_densities $k]/[lindex $tia_zt $k]}]
        lappend densities [expr {sqrt($tia_density*$tia_density + $post_density*$post_density)}]
    }
    set block_noise [expr {sqrt([integrate $frequencies \
        [lmap density $densities {expr {$density*$density}}] {*}$noise_band])}]
    lassign [fit_noise $frequencies $densities $noise_fit_band] white_squared slope fit_error

    # cin is the bench's detector and pad, so en also carries the TIA's own input capacitance
    set cin $detector_capacitance
    return [dict create block_noise $block_noise fit_error $fit_error in_white [expr {sqrt($white_squared)}] \
        en [expr {sqrt($slope)/(2*$pi*$cin)}] cin $cin]
}

proc write_card {path corner idark tia post card noise} {
    global run_dir
    set channel [open $path w]
    puts $channel "* FAIT channel model at corner $corner, written by scripts/model_fit.tcl"
    puts $channel "* (signoff sim signoff/fait.toml model --corner $corner) from the TIA and post-amplifier runs in"
    puts $channel "* $run_dir"
    puts $channel ".model channel_model fait_channel"
    puts $channel "+ vin_dc=[format %.6g [dict get $tia vin_dc]] r_in=[format %.6g [dict get $tia r_in]]"
    puts $channel "+ rt=[format %.6g [dict get $tia rt]] f_tia=[format %.6g [dict get $tia f_tia]]"
    puts $channel "+ gain=[format %.6g [dict get $post gain]] f_post=[format %.6g [dict get $post f_post]] v_lim=[format %.6g [dict get $post v_lim]] v_cm=[format %.6g [dict get $post v_cm]]"
    puts $channel "+ in_white=[format %.6g [dict get $noise in_white]] en=[format %.6g [dict get $noise en]] cin=[format %.6g [dict get $noise cin]]"
    puts $channel "+ i_top=[format %.6g [dict get $card i_top]]"
    puts $channel "+ w4=[format %.6g [dict get $card w4]] w3=[format %.6g [dict get $card w3]] w2=[format %.6g [dict get $card w2]]"
    puts $channel "+ w1=[format %.6g [dict get $card w1]] w0=[format %.6g [dict get $card w0]] w_half=[format %.6g [dict get $card w_half]]"
    puts $channel "+ i_offset=[format %.6g $idark]"
    puts $channel "+ v_hyst=[format %.6g [dict get $post v_hyst]] v_sharp=10e-3 t_disc=0.5e-9"
    close $channel
}

# The card at the same corner: trip point, transimpedance, bandwidth, and its noise
proc run_model {} {
    global noise_band
    set printed [spice model]
    set ac [table model_ac.txt]
    set frequencies [column $ac frequency]
    set zt [column $ac model_zt]
    set zt_1mhz [at $frequencies $zt 1e6]
    set noise [table model_noise.txt]
    set noise_frequencies [column $noise frequency]
    return [dict create itrip [value $printed model_itrip] zt $zt_1mhz \
        bandwidth [falls_through $frequencies $zt [expr {$zt_1mhz/sqrt(2)}] 1e6] \
        noise_frequencies $noise_frequencies output_noise [column $noise onoise_spectrum] \
        input_noise [expr {sqrt([integrate $noise_frequencies \
            [lmap density [column $noise inoise_spectrum] {expr {$density*$density}}] {*}$noise_band])}]]
}

# The channel, for comparison only: it runs after the card is written and the model has run,
# and nothing that makes the card reads it
proc compare_channel {} {
    set printed [spice channel]
    set ac [table channel_ac.txt]
    set frequencies [column $ac frequency]
    set zt [column $ac channel_zt]
    set zt_1mhz [at $frequencies $zt 1e6]
    return [dict create itrip [value $printed channel_itrip] zt $zt_1mhz \
        bandwidth [falls_through $frequencies $zt [expr {$zt_1mhz/sqrt(2)}] 1e6]]
}

# Model less channel (trip point, in A) and model over reference less one (the rest)
proc model_errors {model channel noise} {
    return [dict create \
        zt_db [expr {20*log10([dict get $model zt]/[dict get $channel zt])}] \
        itrip [expr {[dict get $model itrip] - [dict get $channel itrip]}] \
        bandwidth [expr {[dict get $model bandwidth]/[dict get $channel bandwidth] - 1}] \
        noise [expr {[dict get $model input_noise]/[dict get $noise block_noise] - 1}]]
}

# False counts by Rice's formula, from the model's noise at the discriminator input, against
# the firing level that calibration gives on the card
proc false_counts {card_path model} {
    global reference_current rice_band
    lassign [calibrate [read_card $card_path] $reference_current] code firing
    set frequencies [dict get $model noise_frequencies]
    set spectrum [lmap density [dict get $model output_noise] {expr {$density*$density}}]
    set moment [lmap f $frequencies power $spectrum {expr {$f*$f*$power}}]
    set m0 [integrate $frequencies $spectrum {*}$rice_band]
    set m2 [integrate $frequencies $moment {*}$rice_band]
    set f_rms [expr {sqrt($m2/$m0)}]
    set sigma [expr {sqrt($m0)/[dict get $model zt]}]
    set sigmas [expr {$firing/$sigma}]
    return [dict create code $code firing $firing sigma $sigma f_rms $f_rms sigmas $sigmas \
        log10_rate [expr {log10($f_rms) - $sigmas*$sigmas/(2*log(10))}]]
}

proc print_figures {tia post card noise model channel errors rice} {
    figure zt_error_db [dict get $errors zt_db] %.4f
    figure zt_model_dbohm [expr {20*log10([dict get $model zt])}] %.4f
    figure zt_channel_dbohm [expr {20*log10([dict get $channel zt])}] %.4f
    figure bw_model_mhz [expr {[dict get $model bandwidth]/1e6}]
    figure bw_channel_mhz [expr {[dict get $channel bandwidth]/1e6}]
    figure bw_error_pct [expr {[dict get $errors bandwidth]*100}] %.3f
    figure itrip_model_ua [expr {[dict get $model itrip]*1e6}]
    figure itrip_channel_ua [expr {[dict get $channel itrip]*1e6}]
    figure itrip_error_ua [expr {[dict get $errors itrip]*1e6}] %.4f
    figure rt_kohm [expr {[dict get $tia rt]/1e3}]
    figure rt_dc_kohm [expr {[dict get $tia rt_dc]/1e3}]
    figure r_in_ohm [dict get $tia r_in]
    figure vin_dc_v [dict get $tia vin_dc]
    figure tia_bw_mhz [expr {[dict get $tia bandwidth]/1e6}]
    figure f_tia_mhz [expr {[dict get $tia f_tia]/1e6}]
    figure gain_db [expr {20*log10([dict get $post gain])}]
    figure f_post_mhz [expr {[dict get $post f_post]/1e6}]
    figure v_lim_mv [expr {[dict get $post v_lim]*1e3}]
    figure v_cm_v [dict get $post v_cm]
    figure in_white_pa [expr {[dict get $noise in_white]*1e12}]
    figure en_nv [expr {[dict get $noise en]*1e9}]
    figure cin_pf [expr {[dict get $noise cin]*1e12}]
    figure noise_fit_error_pct [expr {[dict get $noise fit_error]*100}]
    figure block_noise_na [expr {[dict get $noise block_noise]*1e9}]
    figure model_noise_na [expr {[dict get $model input_noise]*1e9}]
    figure noise_error_pct [expr {[dict get $errors noise]*100}] %.3f
    figure hyst_mv [expr {[dict get $post v_hyst]*1e3}]
    figure hyst_ua [expr {([dict get $post rise_current] - [dict get $post fall_current])*1e6}]
    figure i_top_ua [expr {[dict get $card i_top]*1e6}]
    foreach bit {4 3 2 1 0} {
        figure w${bit}_ua [expr {[dict get $card w$bit]*1e6}]
    }
    figure w_half_ua [expr {[dict get $card w_half]*1e6}]
    set msb_step [dict get $card w4]
    foreach bit {3 2 1 0} {
        set msb_step [expr {$msb_step - [dict get $card w$bit]}]
    }
    figure msb_step_ua [expr {$msb_step*1e6}]
    figure cal_code [dict get $rice code] %d
    figure firing_level_ua [expr {[dict get $rice firing]*1e6}]
    figure sigma_na [expr {[dict get $rice sigma]*1e9}]
    figure f_rms_mhz [expr {[dict get $rice f_rms]/1e6}]
    figure threshold_sigmas [dict get $rice sigmas]
    figure false_count_log10_hz [dict get $rice log10_rate] %.1f
    figure cpu_s [children_cpu] %.1f
}

proc main {} {
    global run_dir
    set run [setup_run]
    set idark [dict get $run idark]

    set tia [fit_tia $idark]
    set post [fit_postamp $tia]
    set card [fit_threshold $tia $post]
    set noise [fit_input_noise $tia]
    set card_path [file join $run_dir fait_channel.mod]
    write_card $card_path [dict get $run corner] $idark $tia $post $card $noise

    set model [run_model]
    set channel [compare_channel]
    set errors [model_errors $model $channel $noise]
    set rice [false_counts $card_path $model]
    print_figures $tia $post $card $noise $model $channel $errors $rice
}

# main only when run as a script, not when the tests source it
if {[info script] eq $::argv0} {
    main
}
