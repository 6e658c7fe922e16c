FAIT trim DAC range and step referred to the input
.include detector.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc fait_analog
xdet in detector
iin 0 in dc 0
iref vdd iref 10u
xload count disc vdd 0 sg13g2_buf_1

* code through the logic's output buffers
vb4 c4 0 0
vb3 c3 0 0
vb2 c2 0 0
vb1 c1 0 0
vb0 c0 0 0
vhalf chalf 0 0
xbuf_b4 b4 c4 vdd 0 sg13g2_buf_1
xbuf_b3 b3 c3 vdd 0 sg13g2_buf_1
xbuf_b2 b2 c2 vdd 0 sg13g2_buf_1
xbuf_b1 b1 c1 vdd 0 sg13g2_buf_1
xbuf_b0 b0 c0 vdd 0 sg13g2_buf_1
xbuf_half half chalf vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1

.csparam supply = {vdd}
* the discriminator latches partway through each sweep, which needs more Newton iterations
.options itl1=500 itl2=500

.control
* trip point against code: 0 and 31 give the range, 15 and 16 the step across the MSB,
* 0 and 1 the step at the top; the half-unit cell is then moved at code 31
foreach code 0 1 15 16 31
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alter vb4 dc = bit4*supply
  alter vb3 dc = bit3*supply
  alter vb2 dc = bit2*supply
  alter vb1 dc = bit1*supply
  alter vb0 dc = bit0*supply
  dc iin 0 25u 0.02u
  let vd = v(xdut.outp) - v(xdut.outn)
  meas dc trip when vd=0 cross=1 > /dev/null
  let trip_ua = trip*1e6
  set trip_$code = $&trip_ua
end
alter vhalf dc = supply
dc iin 0 25u 0.02u
let vd = v(xdut.outp) - v(xdut.outn)
meas dc trip when vd=0 cross=1 > /dev/null
let trip_half = trip*1e6
let trip_0 = $trip_0
let trip_1 = $trip_1
let trip_15 = $trip_15
let trip_16 = $trip_16
let trip_31 = $trip_31

let dac_top_ua = trip_0
let dac_bottom_ua = trip_half
let dac_range_ua = (trip_0 - trip_31)/2
let dac_step_ua = (trip_0 - trip_31)/31
let dac_msb_step_ua = trip_15 - trip_16
let dac_top_step_ua = trip_0 - trip_1
let dac_half_ua = trip_31 - trip_half
let untrimmed_ua = trip_16
echo "dac_top_ua = $&dac_top_ua"
echo "dac_bottom_ua = $&dac_bottom_ua"
echo "dac_range_ua = $&dac_range_ua"
echo "dac_step_ua = $&dac_step_ua"
echo "dac_msb_step_ua = $&dac_msb_step_ua"
echo "dac_top_step_ua = $&dac_top_step_ua"
echo "dac_half_ua = $&dac_half_ua"
echo "untrimmed_ua = $&untrimmed_ua"
.endc
.end
