FAIT trim DAC settling after the MSB code step, into the post-amplifier
.include detector.inc
.include reference.inc
.include ../circuits/bias.spice
.include ../circuits/tia.spice
.include ../circuits/postamp.spice
.include ../circuits/discriminator.spice
.include ../circuits/fait_afe.spice

* The first run finds the trip currents of codes 01111 and 10000 on two ramps. The second holds
* the input halfway between them, where the post-amplifier output stays linear, and steps the
* code from 01111 to 10000 at step_up and back at step_down.
.param ramp = 1
.param ihold = 0
.param step_up = 1.2u
.param step_down = 10u

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
* the test current carries its value in volts on iramp and ihold
bin 0 in i = v(iramp) + v(ihold)
viramp iramp 0 pwl(0 0 0.1u 0 1.1u {25e-6*ramp} 1.2u 0 1.3u 0 2.3u {25e-6*ramp} 2.4u 0)
vihold ihold 0 pwl(0 0 0.1u 0 0.3u {ihold})
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

* code through the logic's output buffers, every bit on the same edge as from one register
vb4 c4 0 pwl(0 0 {step_up} 0 {step_up + 1n} {vdd} {step_down} {vdd} {step_down + 1n} 0)
vb3 c3 0 pwl(0 {vdd} {step_up} {vdd} {step_up + 1n} 0 {step_down} 0 {step_down + 1n} {vdd})
xbuf_b4 b4 c4 vdd 0 sg13g2_buf_1
xbuf_b3 b3 c3 vdd 0 sg13g2_buf_1
xbuf_b2 b2 c3 vdd 0 sg13g2_buf_1
xbuf_b1 b1 c3 vdd 0 sg13g2_buf_1
xbuf_b0 b0 c3 vdd 0 sg13g2_buf_1
xbuf_half half 0 vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1

.control
* trip currents
tran 0.5n 2.4u 0 0.5n
let vd = v(xdut.outp) - v(xdut.outn)
let trip_15 = -1
let trip_16 = -1
meas tran trip_15 find v(iramp) when vd=0 rise=1 td=0.1u
meas tran trip_16 find v(iramp) when vd=0 rise=1 td=1.3u
if trip_15 lt 1e-6 or trip_16 lt 1e-6
  echo "error: no trip point on one of the ramps"
  quit 1
end
let middle = (trip_15 + trip_16)/2

* code steps at the midpoint; 400 ns windows, well past the 160 ns code-settle time
alterparam ramp = 0
alterparam ihold = $&middle
alterparam step_up = 0.8u
alterparam step_down = 1.2u
reset
tran 0.5n 1.6u 0 0.5n
let vd = v(xdut.outp) - v(xdut.outn)
let up_at = 0.8e-6
let down_at = 1.2e-6
let end_at = 1.6e-6

* settled values over the last 40 ns of each window, the first one before the up step
let before = 10
let after_up = 10
let after_down = 10
meas tran before avg vd from=0.76u to=0.8u
meas tran after_up avg vd from=1.16u to=1.2u
meas tran after_down avg vd from=1.56u to=1.6u
if abs(before) gt 1 or abs(after_up) gt 1 or abs(after_down) gt 1
  echo "error: a settled value was not measured"
  quit 1
end

* The band is a tenth of the step just taken, which is one LSB (about 0.3 uA at the input), so
* a code left within it moves the calibrated trip by under 30 nA.
let code_step = abs(after_up - after_down)
let band = code_step/10
if code_step lt 1e-4
  echo "error: the code step does not move the output"
  quit 1
end
if abs(before - after_down) gt band
  echo "error: code 01111 does not return to its value before the step"
  quit 1
end

* last time the output leaves the band in each window
let error_up = abs(vd - after_up)*(time gt up_at)*(time lt down_at)
let error_down = abs(vd - after_down)*(time gt down_at)
let left_up = 0
let left_down = 0
meas tran left_up when error_up=band cross=last
meas tran left_down when error_down=band cross=last
if left_up le up_at or left_up ge down_at or left_down le down_at or left_down ge end_at
  echo "error: the output never settles inside the band"
  quit 1
end

let settle_up_ns = (left_up - up_at)*1e9
let settle_down_ns = (left_down - down_at)*1e9
let dac_settle_ns = settle_up_ns
if settle_down_ns gt settle_up_ns
  let dac_settle_ns = settle_down_ns
end
let dac_code_step_mv = code_step*1e3
echo "dac_settle_up_ns = $&settle_up_ns"
echo "dac_settle_down_ns = $&settle_down_ns"
echo "dac_settle_ns = $&dac_settle_ns"
echo "dac_code_step_mv = $&dac_code_step_mv"
.endc
.end
