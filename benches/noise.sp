FAIT input-referred noise about the trip point
.include detector.inc
.include reference.inc
.include code_mid.inc
.include ../circuits/fait_afe.spice

vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
iin 0 in dc 0 ac 1
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1
* device temperature in kelvin, for the resistor's thermal noise
btemp tk 0 v = temper + 273.15
rtemp tk 0 1k

.control
* trip point at mid-scale code
dc iin 0 25u 0.05u
let vd = v(xdut.outp) - v(xdut.outn)
meas dc itrip when vd=0 cross=1
let kelvin = v(tk)[0]

alter iin dc = $&itrip
noise v(xdut.outp, xdut.outn) iin dec 40 1e3 200e6 1
setplot noise2
let in_rms_na = inoise_total*1e9
echo "in_rms_na = $&in_rms_na"

* share of the feedback resistor's 4kT/Rf in the input noise at 1 MHz. Extraction renumbers
* devices, so Rf is taken as the TIA's transresistance rather than by its noise contribution.
* Over 100% would mean less input noise than the feedback resistor alone makes.
setplot noise1
* 40 points a decade from 1 kHz puts 1 MHz at index 120
let f120 = frequency[120]
if abs(f120/1e6 - 1) > 1e-3
  echo "error: noise grid does not hold 1 MHz"
  quit 1
end
let in_density = inoise_spectrum[120]

* input-referred density for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata noise_in.txt inoise_spectrum
ac lin 1 1e6 1e6
let rf_ohm = mag(v(xdut.out))
let rf_share_pct = 100*4*1.380649e-23*dc1.kelvin/rf_ohm/noise1.in_density^2
echo "rf_ohm = $&rf_ohm"
echo "rf_share_pct = $&rf_share_pct"
.endc
.end
