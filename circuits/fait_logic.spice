* FAIT calibration logic, fait_cal in Icarus through the XSPICE d_cosim model

.subckt fait_logic vdd vss clk rst_n standby disc trim4 trim3 trim2 trim1 trim0 half ref_en dark ready
+ cal_fail

* Input buffers
xbuf_clk clk_in clk vdd vss sg13g2_buf_1
xbuf_rst_n rst_n_in rst_n vdd vss sg13g2_buf_1
xbuf_standby standby_in standby vdd vss sg13g2_buf_1
xbuf_disc disc_in disc vdd vss sg13g2_buf_1

* Analog to digital
* The bridges take the supply from the bench's .param vdd and are referenced
* to node 0, so vss must be the bench ground.
abridge_in [clk_in rst_n_in standby_in disc_in] [clk_d rst_n_d standby_d disc_d] fait_logic_adc
.model fait_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* Calibration logic
* The Icarus shim maps the first bit of each list to the MSB of the vector, so
* the input is digital_in[3:0] = {clk, rst_n, standby, disc} and the output is
* digital_out[9:0] = {trim4, trim3, trim2, trim1, trim0, half, ref_en, dark, ready, cal_fail}.
* The object is built by "make cosim". Note that d_cosim holds every output low
* through the DC operating point, and the reset values (trim 10000, dark high)
* only appear about 0.1 ns into a transient.
* ngspice lowercases the path in sim_args, so it is given relative to the project
* root, and a testbench must cd to the root before its first analysis.
acal [clk_d rst_n_d standby_d disc_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d half_d ref_en_d dark_d ready_d cal_fail_d] fait_logic_cal
.model fait_logic_cal d_cosim simulation="ivlng"
+ sim_args=["build/cosim/fait_cal_cosim.vvp"] delay=50p

* Digital to analog
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d half_d ref_en_d dark_d ready_d cal_fail_d]
+ [trim4_out trim3_out trim2_out trim1_out trim0_out half_out ref_en_out dark_out ready_out
+ cal_fail_out]
+ fait_logic_dac
.model fait_logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Output buffers
xbuf_trim4 trim4 trim4_out vdd vss sg13g2_buf_1
xbuf_trim3 trim3 trim3_out vdd vss sg13g2_buf_1
xbuf_trim2 trim2 trim2_out vdd vss sg13g2_buf_1
xbuf_trim1 trim1 trim1_out vdd vss sg13g2_buf_1
xbuf_trim0 trim0 trim0_out vdd vss sg13g2_buf_1
xbuf_half half half_out vdd vss sg13g2_buf_1
xbuf_ref_en ref_en ref_en_out vdd vss sg13g2_buf_1
xbuf_dark dark dark_out vdd vss sg13g2_buf_1
xbuf_ready ready ready_out vdd vss sg13g2_buf_1
xbuf_cal_fail cal_fail cal_fail_out vdd vss sg13g2_buf_1

.ends fait_logic
