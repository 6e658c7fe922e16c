# Timing and antenna figures of the routed fait_cal, read by flow.tcl

set results $::env(FAIT_RESULTS)
set reports $::env(FAIT_REPORTS)

# Design and parasitics
define_corners slow fast typ hot
read_liberty -corner slow $::env(FAIT_SLOW_LIB)
read_liberty -corner fast $::env(FAIT_FAST_LIB)
read_liberty -corner typ $::env(FAIT_TYP_LIB)
read_liberty -corner hot $::env(FAIT_HOT_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Constraints as committed, with the tree built
set ::clock_tree_built 1
read_sdc $::env(FAIT_SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst slack at each corner
# An empty timing graph gives an infinite slack, which must never pass as a figure.
set figures {}
foreach corner {slow fast} {
    foreach {side check} {max setup min hold} {
        set slack [sta::worst_slack -corner $corner -$side]
        if {abs($slack) > 1e3} {
            error "no constrained $check path at the $corner corner"
        }
        dict set figures ${check}_slack_${corner} $slack
        report_checks -path_delay $side -corner $corner -format full_clock_expanded \
            -fields {slew cap fanout} -digits 3 > $reports/figures_${check}_${corner}.rpt
    }
}

# Violation counts
# The fanout count crashes OpenSTA unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/figures_electrical.rpt
dict set figures setup_endpoints [sta::endpoint_violation_count max]
dict set figures hold_endpoints [sta::endpoint_violation_count min]
dict set figures max_slew [sta::max_slew_violation_count]
dict set figures max_capacitance [sta::max_capacitance_violation_count]
dict set figures max_fanout [sta::max_fanout_violation_count]
dict set figures antennas [check_antennas -report_file $reports/figures_antennas.rpt]

# Leakage for the standby estimate: the kit's typical Liberty (1.2 V, 25 C) and its hottest
# (slow, 1.35 V, 125 C), which lies above the channel's 70 C and 1.32 V
foreach {corner supply} {typ 1.2 hot 1.35} {
    set leakage [lindex [sta::design_power [sta::find_scene $corner]] 2]
    dict set figures leakage_${corner}_na [format %.3f [expr {$leakage/$supply*1e9}]]
}

# Supply current with the 50 MHz clock running into the logic held in reset, as it would be in
# standby if the system did not stop the clock: the typical Liberty, default activity
dict set figures clocked_typ_ua [format %.3f [expr {[lindex [sta::design_power [sta::find_scene typ]] 3]/1.2*1e6}]]

# Standard cells, fill left out
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller]} { incr cells }
}
dict set figures cells $cells

set out [open $::env(FAIT_FIGURES) w]
dict for {name value} $figures { puts $out "$name $value" }
close $out
