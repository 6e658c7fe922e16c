* channel under test with its detector, clock and output loads; the testbench supplies vdd,
* the reset source rst_src and the reference current into iref
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
* 100 MOhm stands for the reference source's output resistance
rref vdd iref 100meg
xdut vdd 0 in iref clk rst_n count ready dark cal_fail fait_afe
xdet in detector
xload_count count_load count vdd 0 sg13g2_buf_1
xload_ready ready_load ready vdd 0 sg13g2_buf_1
xload_dark dark_load dark vdd 0 sg13g2_buf_1
xload_cal_fail cal_fail_load cal_fail vdd 0 sg13g2_buf_1
