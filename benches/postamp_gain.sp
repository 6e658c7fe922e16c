FAIT post-amplifier differential gain at 1 MHz, driven by the TIA and loaded by the discriminator
.include detector.inc
.include reference.inc
.include code_mid.inc
.include ../circuits/bias.spice
.include ../circuits/tia.spice
.include ../circuits/trim_dac.spice
.include ../circuits/discriminator.spice
.include ../circuits/fait_afe.spice

* the channel as in the other testbenches; only the post-amplifier is the drawn cell here
vdd vdd 0 {vdd}
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc 0 fait_analog
xdet in detector
iin 0 in dc 0 ac 1
* reference current held off by ref_en, parked on its dummy
xref vdd iref reference
xload count disc vdd 0 sg13g2_buf_1

.control
* trip point at mid-scale code
dc iin 0 25u 0.05u
let vd = v(xdut.outp) - v(xdut.outn)
meas dc itrip when vd=0 cross=1
if itrip < 1e-7
  echo "error: no trip point found"
  quit 1
end
alter iin dc = $&itrip

* small signal about the trip point
ac dec 20 1e5 1e7
let gain = db((v(xdut.outp) - v(xdut.outn))/(v(xdut.out) - v(xdut.ref)))
meas ac gain_db find gain at=1e6
.endc
.end
