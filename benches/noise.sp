FAIT input-referred noise about the trip point
.include detector.inc
.include code_mid.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc fait_analog
xdet in detector
iin 0 in dc 0 ac 1
iref vdd iref 10u
xload count disc vdd 0 sg13g2_buf_1

.control
dc iin 0 25u 0.05u
let vd = v(xdut.outp) - v(xdut.outn)
meas dc itrip when vd=0 cross=1
alter iin dc = $&itrip
noise v(xdut.outp, xdut.outn) iin dec 40 1e3 200e6 1
setplot noise2
let in_rms_na = inoise_total*1e9
echo "in_rms_na = $&in_rms_na"

* share of the feedback resistor in the output noise at 1 MHz, to show that rppd is not silent
setplot noise1
let rf_density = onoise_n.xdut.xtia.xrf1.nr1
* 40 points a decade from 1 kHz puts 1 MHz at index 120
let f120 = frequency[120]
if abs(f120/1e6 - 1) > 1e-3
  echo "error: noise grid does not hold 1 MHz"
  quit 1
end
let rf_share_pct = 100*(rf_density[120]/onoise_spectrum[120])^2
echo "rf_share_pct = $&rf_share_pct"
.endc
.end
