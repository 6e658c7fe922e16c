FAIT TIA cell loop gain with the detector, pad and post-amplifier load, broken at the npn base
.include ../circuits/bias.spice
.include ../circuits/postamp.spice
.include ../circuits/trim_dac.spice
.include ../circuits/discriminator.spice
.include detector.inc
.include reference.inc
.include code_mid.inc
.include loop_channel.inc

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn ithr 0 vdd bias
cw_ithr ithr 0 10f

* input node x, base y
xtia vdd 0 x y out ref iref ref_en vbp ithr ithr vdd tia
xdet x detector
vt y x dc 0 ac 1
it 0 x dc 0 ac 0

.control
.include loop_gain.inc
.endc
.end
