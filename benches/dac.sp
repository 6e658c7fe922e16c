FAIT trim DAC range and step referred to the input
.include detector.inc
.include reference.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
* test current ramps carry their value in volts on iramp
bin 0 in i = v(iramp)
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

* code through the logic's output buffers. The six cases (codes 0, 1, 15, 16 and 31, then 31
* with the half-unit cell moved) follow one another in one transient, 1.2 us each, with the test
* current ramped from 0 to 25 uA over 1 us in each. A DC sweep per case would solve a fresh
* operating point each time, and with the npns' self-heating on some of those failed at 70 C.
vb4 c4 0 pwl(0 0 3.6u 0 3.601u {vdd})
vb3 c3 0 pwl(0 0 2.4u 0 2.401u {vdd} 3.6u {vdd} 3.601u 0 4.8u 0 4.801u {vdd})
vb2 c2 0 pwl(0 0 2.4u 0 2.401u {vdd} 3.6u {vdd} 3.601u 0 4.8u 0 4.801u {vdd})
vb1 c1 0 pwl(0 0 2.4u 0 2.401u {vdd} 3.6u {vdd} 3.601u 0 4.8u 0 4.801u {vdd})
vb0 c0 0 pwl(0 0 1.2u 0 1.201u {vdd} 3.6u {vdd} 3.601u 0 4.8u 0 4.801u {vdd})
vhalf chalf 0 pwl(0 0 6u 0 6.001u {vdd})
viramp iramp 0 pwl(0 0 0.1u 0 1.1u 25e-6 1.2u 0
+ 1.3u 0 2.3u 25e-6 2.4u 0
+ 2.5u 0 3.5u 25e-6 3.6u 0
+ 3.7u 0 4.7u 25e-6 4.8u 0
+ 4.9u 0 5.9u 25e-6 6u 0
+ 6.1u 0 7.1u 25e-6 7.2u 0)
xbuf_b4 b4 c4 vdd 0 sg13g2_buf_1
xbuf_b3 b3 c3 vdd 0 sg13g2_buf_1
xbuf_b2 b2 c2 vdd 0 sg13g2_buf_1
xbuf_b1 b1 c1 vdd 0 sg13g2_buf_1
xbuf_b0 b0 c0 vdd 0 sg13g2_buf_1
xbuf_half half chalf vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1

.control
* 0.5 ns step limit, as in the trip and count testbenches: a longer step into the
* discriminator's edge gave NaN on an npn's self-heating node and stalled the run
tran 0.5n 7.2u 0 0.5n
let vd = v(xdut.outp) - v(xdut.outn)

* first rising crossing after each case's start, which must fall inside that case's ramp
foreach case 0 1 2 3 4 5
  let start = $case*1.2e-6
  meas tran trip find v(iramp) when vd=0 rise=1 td=$&start
  meas tran crossing when vd=0 rise=1 td=$&start
  if (crossing - start) lt 0.1e-6 or (crossing - start) gt 1.1e-6
    echo "error: case $case has no crossing inside its ramp"
    quit 1
  end
  let trip_$case = trip
end

let dac_top_ua = trip_0*1e6
let dac_bottom_ua = trip_5*1e6
let dac_range_ua = (trip_0 - trip_4)/2*1e6
let dac_step_ua = (trip_0 - trip_4)/31*1e6
let dac_msb_step_ua = (trip_2 - trip_3)*1e6
let dac_top_step_ua = (trip_0 - trip_1)*1e6
let dac_half_ua = (trip_4 - trip_5)*1e6
let untrimmed_ua = trip_3*1e6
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
