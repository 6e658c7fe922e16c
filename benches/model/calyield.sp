FAIT calibration under dark counts on the channel model
* case.inc sets vdd, the channel's parameters, this calibration's offset and the time limit;
* logic.inc holds the calibration logic under test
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

.param ref_scale=1 ramp_scale=1
.include reference_steering.inc

* dark counts
.include pulses.inc

* no standby during calibration
vstandby standby 0 0

.include logic.inc

.control
set num_threads=1
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ref_en) v(ready) v(cal_fail)
stop when v(ready) > $&half_supply
stop when v(cal_fail) > $&half_supply
tran 0.5n $&time_limit 0 2n
let last = length(time) - 1
let supply = 2*half_supply
let final_code = 0
foreach bit 4 3 2 1 0
  let final_code = 2*final_code + (v(trim$bit)[last] gt half_supply)
end
let final_ready = v(ready)[last]/supply
let final_fail = v(cal_fail)[last]/supply
let above = v(ref_en) gt half_supply
let samples = length(above)
let rises = (above[1,samples-1] - above[0,samples-2]) gt 0.5
let windows_seen = mean(rises)*(samples - 1)
let end_time = time[last]
echo "final_code = $&final_code"
echo "final_ready = $&final_ready"
echo "final_fail = $&final_fail"
echo "windows_seen = $&windows_seen"
echo "end_s = $&end_time"
.endc
.end
