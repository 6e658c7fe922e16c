* calibration logic that confirms every fired trial and checks both ends of the range
abridge_in [clk rst_n standby disc] [clk_d rst_n_d standby_d disc_d] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acal [clk_d rst_n_d standby_d disc_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d half_d ref_en_d dark_d ready_d cal_fail_d] logic_cal
.model logic_cal d_cosim simulation="ivlng" sim_args=["fait_cal_cosim.vvp"] delay=50p
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d half_d ref_en_d dark_d ready_d cal_fail_d]
+ [trim4 trim3 trim2 trim1 trim0 half ref_en dark ready cal_fail] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
