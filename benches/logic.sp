FAIT calibration logic around the channel model
* case.inc sets vdd, the channel's parameters (the logic card) and this case's i_offset
.include case.inc

.model chan fait_channel vin_dc={vin_dc} r_in={r_in} rt={rt} f_tia={f_tia}
+ gain={gain} f_post={f_post} v_lim={v_lim} v_cm={v_cm}
+ in_white={in_white} en={en} cin={cin}
+ i_top={i_top} w4={w4} w3={w3} w2={w2} w1={w1} w0={w0} w_half={w_half} i_offset={i_offset}
+ v_hyst={v_hyst} v_sharp={v_sharp} t_disc={t_disc}

vdd vdd 0 {vdd}

* detector and pad on the input
cdet in 0 2.3p
nchannel in outp outn disc trim4 trim3 trim2 trim1 trim0 ready vdd 0 chan

* 50 MHz clock and power-on reset through 1 kOhm, released at 0.1 us
vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
cclk clk 0 10f
vrst rst_src 0 pwl(0 0 0.1u 0 0.1001u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 10f

* 10 uA reference steered onto the input by ref_en, ramping on and off over about 50 ns
rsteer ref_en steer 20k
csteer steer 0 1p
bref 0 in i = 10u*v(steer)/{vdd}

* calibration logic
abridge_in [clk rst_n disc] [clk_d rst_n_d disc_d] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acal [clk_d rst_n_d disc_d] [trim4_d trim3_d trim2_d trim1_d trim0_d ref_en_d dark_d ready_d] logic_cal
.model logic_cal d_cosim simulation="ivlng" sim_args=["fait_cal_cosim.vvp"] delay=50p
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d ref_en_d dark_d ready_d]
+ [trim4 trim3 trim2 trim1 trim0 ref_en dark ready] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
save v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ref_en) v(dark) v(ready) v(steer) v(disc)
tran 1n 9u 0 2n
* logic levels as fractions of the supply
let supply = v(vdd)[0]
let ref_level = v(ref_en)/supply
let dark_level = v(dark)/supply
let ready_level = v(ready)/supply

* final code
let final_code = 0
foreach bit 4 3 2 1 0
  let final_code = 2*final_code + (v(trim$bit)[length(time)-1] gt supply/2)
end
echo "final_code = $&final_code"

* reference pulses: exactly five rises, the sixth must not be found
let ref_rise_5 = -1
let ref_rise_6 = -1
meas tran ref_rise_5 when ref_level=0.5 rise=5
meas tran ref_rise_6 when ref_level=0.5 rise=6
echo "ref_rise_5_s = $&ref_rise_5"
echo "ref_rise_6_s = $&ref_rise_6"

* first trial with the detector dark and the channel not released
let ref_first = -1
meas tran ref_first when ref_level=0.5 rise=1
let dark_at_first = -1
let ready_at_first = -1
meas tran dark_at_first find dark_level at=ref_first
meas tran ready_at_first find ready_level at=ref_first
echo "ref_first_s = $&ref_first"
echo "dark_at_first = $&dark_at_first"
echo "ready_at_first = $&ready_at_first"

* release: ready rises once, after the last trial, with the reference gone and dark falling
let ready_rise = -1
let ready_rise_2 = -1
let ready_fall = -1
let dark_fall = -1
let ref_last_fall = -1
meas tran ready_rise when ready_level=0.5 rise=1
meas tran ready_rise_2 when ready_level=0.5 rise=2
meas tran ready_fall when ready_level=0.5 fall=1
meas tran dark_fall when dark_level=0.5 fall=1
meas tran ref_last_fall when ref_level=0.5 fall=5
let steer_at_ready = -1
meas tran steer_at_ready find v(steer) at=ready_rise
let reference_at_ready_ua = 10*steer_at_ready/supply
echo "ready_rise_s = $&ready_rise"
echo "ready_rise_2_s = $&ready_rise_2"
echo "ready_fall_s = $&ready_fall"
echo "dark_fall_s = $&dark_fall"
echo "ref_last_fall_s = $&ref_last_fall"
echo "reference_at_ready_ua = $&reference_at_ready_ua"

* reference and dark after the release
let after_release = ready_rise + 20n
let ref_after = -1
let dark_after = -1
meas tran ref_after max ref_level from=after_release to=9u
meas tran dark_after max dark_level from=after_release to=9u
echo "ref_after = $&ref_after"
echo "dark_after = $&dark_after"
.endc
.end
