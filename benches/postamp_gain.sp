FAIT post-amplifier differential gain at 1 MHz, driven by the TIA and loaded by the discriminator
.include detector.inc
.include code_mid.inc
.include ../circuits/bias.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/discriminator.spice

* channel around the post-amplifier, connected as in fait_analog
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn ithr bias
xtia vdd 0 in in out ref iref ref_en vbp ithr ithr tia
xpost vdd 0 ref out outp outn s1p s1n vbn postamp
xdac vdd 0 b0 b1 b2 b3 b4 half s1p s1n vbn trim_dac
xdisc vdd 0 outp outn disc vbn discriminator
xload count disc vdd 0 sg13g2_buf_1

* wire estimates between the blocks
cw_out out 0 15f
cw_ref ref 0 15f
cw_vbn vbn 0 30f
cw_vbp vbp 0 20f
cw_ithr ithr 0 10f
cw_disc disc 0 5f

xdet in detector
iin 0 in dc 0 ac 1
* reference current held off by ref_en, parked on its dummy
iref vdd iref 10u

.control
* trip point at mid-scale code
dc iin 0 25u 0.05u
let vd = v(outp) - v(outn)
meas dc itrip when vd=0 cross=1
if itrip < 1e-7
  echo "error: no trip point found"
  quit 1
end
alter iin dc = $&itrip

* small signal about the trip point
ac dec 20 1e5 1e7
let gain = db((v(outp) - v(outn))/(v(out) - v(ref)))
meas ac gain_db find gain at=1e6
.endc
.end
