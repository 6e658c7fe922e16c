FAIT reference turn-on at the TIA output, through the pad on iref, with a held mid-scale code
.include detector.inc
.include reference.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
xref vdd iref reference
ciref iref 0 0.3p
riref iref 0 1g
xload count disc vdd 0 sg13g2_buf_1

* mid-scale code with the half unit as during calibration, through buffers like the logic's
xbuf_b4 b4 vdd vdd 0 sg13g2_buf_1
xbuf_b3 b3 0 vdd 0 sg13g2_buf_1
xbuf_b2 b2 0 vdd 0 sg13g2_buf_1
xbuf_b1 b1 0 vdd 0 sg13g2_buf_1
xbuf_b0 b0 0 vdd 0 sg13g2_buf_1
xbuf_half half 0 vdd 0 sg13g2_buf_1

* ref_en as the logic drives it: a 140 ns window after a long rest, the 40 ns gap before a
* confirmation window, then a window held on until the step has settled
vref_src ref_src 0 pwl(0 0 1u 0 1.0001u {vdd} 1.14u {vdd} 1.1401u 0 1.18u 0 1.1801u {vdd})
xbuf_ref ref_en ref_src vdd 0 sg13g2_buf_1
.csparam half_supply={vdd/2}

.control
save v(xdut.out) v(ref_en) v(iref) v(in)
tran 0.1n 1.7u 0 0.2n
meas tran t_on1 when v(ref_en)=$&half_supply rise=1
meas tran t_on2 when v(ref_en)=$&half_supply rise=2
let t_rest = t_on1 - 1n
* the first window is read up to 20 ns before ref_en falls, whose kick belongs to the turn-off
let t_end1 = t_on1 + 120n
let t_end = t_on2 + 500n
meas tran out_rest find v(xdut.out) at=t_rest
meas tran out_final find v(xdut.out) at=t_end
meas tran low1 min v(xdut.out) from=t_on1 to=t_end1
meas tran low2 min v(xdut.out) from=t_on2 to=t_end
let step = out_rest - out_final
if step < 10m
  echo "error: the TIA output moved $&step V when the reference turned on"
  quit 1
end

* peak of either window's step over the settled step
let peak = max(out_rest - low1, out_rest - low2)
let overshoot_pct = (peak/step - 1)*100
echo "overshoot_pct = $&overshoot_pct"

* the logic reads the discriminator 100 ns after ref_en rises; the worse window counts
let t_sample1 = t_on1 + 100n
let t_sample2 = t_on2 + 100n
meas tran out_sample1 find v(xdut.out) at=t_sample1
meas tran out_sample2 find v(xdut.out) at=t_sample2
let error1 = ((out_rest - out_sample1)/step - 1)*100
let error2 = ((out_rest - out_sample2)/step - 1)*100
let sample_error_pct = error1
if abs(error2) > abs(error1)
  let sample_error_pct = error2
end
echo "sample_error_pct = $&sample_error_pct"

* how the first window's step comes on
let out_half = out_rest - step/2
let out_most = out_rest - 0.99*step
meas tran t_half when v(xdut.out)=$&out_half fall=1 from=t_on1
meas tran t_most when v(xdut.out)=$&out_most fall=1 from=t_on1
let half_ns = (t_half - t_on1)*1e9
let settle_ns = (t_most - t_on1)*1e9
echo "half_ns = $&half_ns"
echo "settle_ns = $&settle_ns"

* the pin against the input, parked and on, and its step at turn-on
meas tran iref_rest find v(iref) at=t_rest
meas tran in_rest find v(in) at=t_rest
meas tran iref_on find v(iref) at=t_end
meas tran in_on find v(in) at=t_end
let pin_rest_mv = (iref_rest - in_rest)*1e3
let pin_on_mv = (iref_on - in_on)*1e3
let pin_step_mv = (iref_on - iref_rest)*1e3
echo "pin_rest_mv = $&pin_rest_mv"
echo "pin_on_mv = $&pin_on_mv"
echo "pin_step_mv = $&pin_step_mv"
.endc
.end
