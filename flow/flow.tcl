# Calibration logic through the stock OpenROAD flow, with its routed figures

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set flow [file join $root flow]

if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
set cores 4
if {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne ""} { set cores $env(NUM_CORES) }

# Yosys's abc hangs in a long TMPDIR
set env(TMPDIR) /tmp

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    set tool [file tail [lindex $args 0]]
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set why "exited with status [lindex $code 2]" }
            CHILDKILLED { set why "was killed by [lindex $code 2]" }
            default     { set why "failed: $message" }
        }
        if {![catch {open $log} channel]} {
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts stderr [join [lrange $lines end-30 end] \n]
        }
        fail "$tool $why (log in $log)"
    }
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Flow
file delete -force $work
file mkdir $work
set start [clock seconds]
run $work/flow.log make -C $work -f $env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=$cores

set results $work/results/ihp-sg13g2/fait_cal/base
set reports $work/reports/ihp-sg13g2/fait_cal/base
set logs $work/logs/ihp-sg13g2/fait_cal/base
foreach name {6_final.odb 6_final.spef} {
    if {![file isfile $results/$name]} { fail "the flow wrote no $name" }
}

# Timing and antennas
set env(FAIT_RESULTS) $results
set env(FAIT_REPORTS) $reports
set env(FAIT_FIGURES) $work/figures.txt
set env(FAIT_SDC_FILE) $flow/constraint.sdc
set env(FAIT_SLOW_LIB) $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set env(FAIT_FAST_LIB) $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
set env(FAIT_TYP_LIB) $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set env(FAIT_HOT_LIB) $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p35V_125C.lib
run $work/figures.log openroad -no_init -no_splash -exit -threads $cores $flow/figures.tcl

set figures {}
foreach line [split [string trim [read_text $work/figures.txt]] \n] {
    if {[llength $line] != 2} { fail "unreadable figure line '$line'" }
    dict set figures {*}$line
}
set slacks {setup_slack_slow setup_slack_fast hold_slack_slow hold_slack_fast}
set counts {setup_endpoints hold_endpoints max_slew max_capacitance max_fanout antennas cells}
set leakages {leakage_typ_na leakage_hot_na clocked_typ_ua}
foreach name [concat $slacks $counts $leakages] {
    if {![dict exists $figures $name]} { fail "figures.tcl gave no $name" }
    set type [expr {$name in $counts ? "integer" : "double"}]
    if {![string is $type -strict [dict get $figures $name]]} {
        fail "$name is not a number: '[dict get $figures $name]'"
    }
}

# Detailed-route DRC
# The report is empty when the route is clean, so its count must match the
# router's own last tally before it is trusted.
set drc [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
set tallies [regexp -all -inline {Number of violations = (\d+)} [read_text $logs/5_2_route.log]]
if {![llength $tallies]} { fail "no violation count in the detailed route log" }
if {[lindex $tallies end] != $drc} {
    fail "the route log counts [lindex $tallies end] DRC violations and its report $drc"
}

# PDK DRC on the final GDS, one thread. The deck takes the thread count of its density run from
# --density_thr even with density left out, so that is held to one as well.
# Density is left out because the block's metal fill is the chip's, not this macro's.
set drc_dir $work/drc
file mkdir $drc_dir
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
run $drc_dir/drc.log $python $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=$results/6_final.gds --topcell=fait_cal --run_dir=$drc_dir/run --mp=1 --no_density \
    --density_thr=1
set kit_drc [regexp -all -inline -line {^.*Number of DRC errors for maximum rule set: (\d+)\s*$} \
    [read_text $drc_dir/drc.log]]
if {[llength $kit_drc] != 2} { fail "no error count in the PDK DRC log $drc_dir/drc.log" }
set kit_drc [lindex $kit_drc 1]

# Figures
# The slacks are the worst over the slow and fast corners, timed by OpenSTA on
# 6_final.odb with the flow's SPEF, the committed constraints and a 5% derate.
# The violations add the router's DRC count, the PDK deck's DRC count, the antenna nets of check_antennas
# on the final database, the setup and hold violating endpoints, and the max
# slew, capacitance and fanout violations of the same timing.
set setup [expr {min([dict get $figures setup_slack_slow], [dict get $figures setup_slack_fast])}]
set hold [expr {min([dict get $figures hold_slack_slow], [dict get $figures hold_slack_fast])}]
set violations [expr {$drc + $kit_drc}]
foreach name {antennas setup_endpoints hold_endpoints max_slew max_capacitance max_fanout} {
    incr violations [dict get $figures $name]
}

set detail [lmap name $slacks { dict get $figures $name }]
puts stderr [format "flow: %d cells in %d s, setup %.3f and %.3f ns, hold %.3f and %.3f ns (slow, fast), PDK DRC %d" \
    [dict get $figures cells] [expr {[clock seconds] - $start}] {*}$detail $kit_drc]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = $violations"
# the logic's leakage, an estimate from the Liberty for the standby figure
puts [format "leakage_typ_na = %.2f" [dict get $figures leakage_typ_na]]
puts [format "leakage_hot_na = %.2f" [dict get $figures leakage_hot_na]]
puts [format "clocked_typ_ua = %.2f" [dict get $figures clocked_typ_ua]]
