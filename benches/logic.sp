FAIT calibration logic around the channel model
* case.inc sets vdd, the channel's parameters (the logic card), this case's i_offset, its
* reference and discriminator faults, its dark pulses, its standby source and the figures the
* checks need; origin is the reset release or the fall of standby that starts the calibration
* under test, and every edge is looked for after it
.include case.inc

.model chan fait_channel vin_dc={vin_dc} r_in={r_in} rt={rt} f_tia={f_tia}
+ gain={gain} f_post={f_post} v_lim={v_lim} v_cm={v_cm}
+ in_white={in_white} en={en} cin={cin}
+ i_top={i_top} w4={w4} w3={w3} w2={w2} w1={w1} w0={w0} w_half={w_half} i_offset={i_offset}
+ v_hyst={v_hyst} v_sharp={v_sharp} t_disc={t_disc}

vdd vdd 0 {vdd}

* detector and pad on the input
cdet in 0 2.3p
nchannel in outp outn disc trim4 trim3 trim2 trim1 trim0 half vdd 0 chan

* 50 MHz clock, and power-on reset through 1 kOhm, released at 0.11 us between two clock edges
vclk clk_src 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
cclk clk 0 10f
vrst rst_src 0 pwl(0 0 0.11u 0 0.1101u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 10f
* case.inc drives standby_src
rstandby standby_src standby 1k
cstandby standby 0 10f

.include reference_steering.inc

* discriminator as the logic sees it, or held high
bdisc disc_logic 0 v = {disc_stuck}*{vdd} + (1 - {disc_stuck})*v(disc)

* calibration logic
abridge_in [clk rst_n standby disc_logic] [clk_d rst_n_d standby_d disc_d] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
acal [clk_d rst_n_d standby_d disc_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d half_d ref_en_d dark_d ready_d cal_fail_d] logic_cal
.model logic_cal d_cosim simulation="ivlng" sim_args=["fait_cal_cosim.vvp"] delay=50p
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d half_d ref_en_d dark_d ready_d cal_fail_d]
+ [trim4 trim3 trim2 trim1 trim0 half ref_en dark ready cal_fail] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set num_threads=1
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half) v(ref_en) v(dark) v(ready) v(cal_fail)
+ v(disc) v(disc_logic) v(reference_ua)

* run to the origin, then until ready or cal_fail rises, then on for long enough to see that
* nothing changes
stop when time > $&origin
tran 0.5n $&time_limit 0 2n
delete all
stop when v(ready) > $&half_supply
stop when v(cal_fail) > $&half_supply
resume
let end_time = time[length(time) - 1]
let after_end = end_time + 400n
delete all
stop when time > $&after_end
resume
let last = length(time) - 1

* logic levels as fractions of the supply
let supply = 2*half_supply
let ref_level = v(ref_en)/supply
let dark_level = v(dark)/supply
let ready_level = v(ready)/supply
let fail_level = v(cal_fail)/supply
let half_level = v(half)/supply
let disc_level = v(disc_logic)/supply

* final state
let final_code = 0
foreach bit 4 3 2 1 0
  let final_code = 2*final_code + (v(trim$bit)[last] gt supply/2)
end
let final_half = half_level[last]
let final_ready = ready_level[last]
let final_fail = fail_level[last]
let final_dark = dark_level[last]
let final_ref = ref_level[last]
echo "final_code = $&final_code"
echo "final_half = $&final_half"
echo "final_ready = $&final_ready"
echo "final_fail = $&final_fail"
echo "final_dark = $&final_dark"
echo "final_ref = $&final_ref"

* reference windows: how many, and the last of the predicted number
let above = (ref_level gt 0.5)*(time gt origin)
let samples = length(above)
let rises = (above[1,samples-1] - above[0,samples-2]) gt 0.5
let windows_seen = mean(rises)*(samples - 1)
let window_last = -1
let window_last_fall = -1
meas tran window_last when ref_level=0.5 rise=$&windows td=$&origin
meas tran window_last_fall when ref_level=0.5 fall=$&windows td=$&origin
echo "windows_seen = $&windows_seen"
echo "window_last_s = $&window_last"
echo "window_last_fall_s = $&window_last_fall"

* first window with the detector dark, the channel not released and the half unit in place
let window_first = -1
meas tran window_first when ref_level=0.5 rise=1 td=$&origin
let dark_at_first = -1
let ready_at_first = -1
let half_at_first = -1
let fail_at_first = -1
meas tran dark_at_first find dark_level at=window_first
meas tran ready_at_first find ready_level at=window_first
meas tran half_at_first find half_level at=window_first
meas tran fail_at_first find fail_level at=window_first
echo "window_first_s = $&window_first"
echo "dark_at_first = $&dark_at_first"
echo "ready_at_first = $&ready_at_first"
echo "half_at_first = $&half_at_first"
echo "fail_at_first = $&fail_at_first"

* edges of ready, cal_fail, dark and half; a search that finds none leaves -1
let ready_rise = -1
let ready_rise_2 = -1
let ready_fall = -1
let fail_rise = -1
let fail_fall = -1
let dark_fall = -1
let half_rise = -1
let half_fall = -1
meas tran ready_rise when ready_level=0.5 rise=1 td=$&origin
meas tran ready_rise_2 when ready_level=0.5 rise=2 td=$&origin
meas tran ready_fall when ready_level=0.5 fall=1 td=$&origin
meas tran fail_rise when fail_level=0.5 rise=1 td=$&origin
meas tran fail_fall when fail_level=0.5 fall=1 td=$&origin
meas tran dark_fall when dark_level=0.5 fall=1 td=$&origin
meas tran half_rise when half_level=0.5 rise=1 td=$&origin
meas tran half_fall when half_level=0.5 fall=1 td=$&origin
echo "ready_rise_s = $&ready_rise"
echo "ready_rise_2_s = $&ready_rise_2"
echo "ready_fall_s = $&ready_fall"
echo "fail_rise_s = $&fail_rise"
echo "fail_fall_s = $&fail_fall"
echo "dark_fall_s = $&dark_fall"
echo "half_rise_s = $&half_rise"
echo "half_fall_s = $&half_fall"
echo "end_s = $&end_time"

* reference current left when the calibration ended, and the outputs after it
let reference_at_end_ua = -1
meas tran reference_at_end_ua find v(reference_ua) at=end_time
let settled = end_time + 20n
let ref_after = -1
let reference_after_ua = -1
let dark_after_max = -1
let dark_after_min = -1
let ready_after_max = -1
meas tran ref_after max ref_level from=settled to=after_end
meas tran reference_after_ua max v(reference_ua) from=settled to=after_end
meas tran dark_after_max max dark_level from=settled to=after_end
meas tran dark_after_min min dark_level from=settled to=after_end
meas tran ready_after_max max ready_level from=settled to=after_end
echo "reference_at_end_ua = $&reference_at_end_ua"
echo "ref_after = $&ref_after"
echo "reference_after_ua = $&reference_after_ua"
echo "dark_after_max = $&dark_after_max"
echo "dark_after_min = $&dark_after_min"
echo "ready_after_max = $&ready_after_max"

* standby: from just after it rises to its fall, the logic held at its start with the reference
* off; cases without standby set the span to the first 2 ns
let code_level = 16*(v(trim4) gt half_supply) + 8*(v(trim3) gt half_supply)
+ + 4*(v(trim2) gt half_supply) + 2*(v(trim1) gt half_supply) + (v(trim0) gt half_supply)
let held_from = standby_rise + 2n
let held_to = origin - 1n
if held_to <= held_from
  let held_to = held_from + 1n
end
let held_ref_max = -1
let held_ready_max = -1
let held_fail_max = -1
let held_half_max = -1
let held_dark_min = -1
let held_code_min = -1
let held_code_max = -1
meas tran held_ref_max max ref_level from=held_from to=held_to
meas tran held_ready_max max ready_level from=held_from to=held_to
meas tran held_fail_max max fail_level from=held_from to=held_to
meas tran held_half_max max half_level from=held_from to=held_to
meas tran held_dark_min min dark_level from=held_from to=held_to
meas tran held_code_min min code_level from=held_from to=held_to
meas tran held_code_max max code_level from=held_from to=held_to
echo "held_ref_max = $&held_ref_max"
echo "held_ready_max = $&held_ready_max"
echo "held_fail_max = $&held_fail_max"
echo "held_half_max = $&held_half_max"
echo "held_dark_min = $&held_dark_min"
echo "held_code_min = $&held_code_min"
echo "held_code_max = $&held_code_max"

* dark pulses: the window each should land in, and the discriminator just before the pulse, just
* after it, and at that window's sample
let pulse_time = vector(pulse_count + 1)
let pulse_window = vector(pulse_count + 1)
let pulse_sample = vector(pulse_count + 1)
if pulse_count > 0
  let pulse_time[1] = pulse_1_time
  let pulse_window[1] = pulse_1_window
  let pulse_sample[1] = pulse_1_sample
end
if pulse_count > 1
  let pulse_time[2] = pulse_2_time
  let pulse_window[2] = pulse_2_window
  let pulse_sample[2] = pulse_2_sample
end
if pulse_count > 2
  let pulse_time[3] = pulse_3_time
  let pulse_window[3] = pulse_3_window
  let pulse_sample[3] = pulse_3_sample
end
if pulse_count > 3
  let pulse_time[4] = pulse_4_time
  let pulse_window[4] = pulse_4_window
  let pulse_sample[4] = pulse_4_sample
end
if pulse_count > 4
  let pulse_time[5] = pulse_5_time
  let pulse_window[5] = pulse_5_window
  let pulse_sample[5] = pulse_5_sample
end
if pulse_count > 5
  let pulse_time[6] = pulse_6_time
  let pulse_window[6] = pulse_6_window
  let pulse_sample[6] = pulse_6_sample
end
if pulse_count > 6
  let pulse_time[7] = pulse_7_time
  let pulse_window[7] = pulse_7_window
  let pulse_sample[7] = pulse_7_sample
end
let pulse = 1
while pulse <= pulse_count
  let at_pulse = pulse_time[pulse]
  let before_pulse = at_pulse - 0.5n
  let after_pulse = at_pulse + 4n
  let at_sample = pulse_sample[pulse]
  let number = pulse_window[pulse]
  let window_rise = -1
  let window_fall = -1
  let ref_at_pulse = -1
  let disc_before = -1
  let disc_after = -1
  let disc_sample = -1
  meas tran window_rise when ref_level=0.5 rise=$&number td=$&origin
  meas tran window_fall when ref_level=0.5 fall=$&number td=$&origin
  meas tran ref_at_pulse find ref_level at=at_pulse
  meas tran disc_before find disc_level at=before_pulse
  meas tran disc_after find disc_level at=after_pulse
  meas tran disc_sample find disc_level at=at_sample
  echo "pulse_window_rise_s_$&pulse = $&window_rise"
  echo "pulse_window_fall_s_$&pulse = $&window_fall"
  echo "pulse_ref_$&pulse = $&ref_at_pulse"
  echo "pulse_disc_before_$&pulse = $&disc_before"
  echo "pulse_disc_after_$&pulse = $&disc_after"
  echo "pulse_disc_sample_$&pulse = $&disc_sample"
  let pulse = pulse + 1
end
.endc
.end
