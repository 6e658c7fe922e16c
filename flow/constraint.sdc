# fait_cal constraints

source /opt/signoff/sdc.tcl

# Clock
set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n standby disc}]
set_load 0.01 [all_outputs]

# Outputs to the analog switch buffers
set outputs [get_ports {trim[*] half ref_en dark ready cal_fail}]
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Asynchronous inputs
# rst_n, standby and disc have no timing relation to clk; the two resets share one
# two-flop synchroniser and disc has its own. Only their wire and buffer delay is
# bounded, and hold is not checked.
set_input_delay 0.0 -clock clk [get_ports {rst_n standby disc}]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {rst_n standby disc}] -to [all_registers]
set_false_path -hold -from [get_ports {rst_n standby disc}]
