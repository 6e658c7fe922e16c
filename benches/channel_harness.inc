* channel under test with its detector, reference, clock and output loads; the testbench
* supplies vdd, the reset source rst_src and standby
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
xref vdd iref reference
* the reference reaches iref through a pad
ciref iref 0 0.3p
riref iref 0 1g
xdut vdd 0 in iref clk rst_n standby count ready dark cal_fail fait_afe
xdet in detector
xload_count count_load count vdd 0 sg13g2_buf_1
xload_ready ready_load ready vdd 0 sg13g2_buf_1
xload_dark dark_load dark vdd 0 sg13g2_buf_1
xload_cal_fail cal_fail_load cal_fail vdd 0 sg13g2_buf_1
