FAIT main TIA loop gain, broken at the npn base
.include detector.inc
.include reference.inc
.include code_mid.inc
.include loop_channel.inc

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn ithr 0 vdd bias
cw_ithr ithr 0 10f

* the input node is x, the base y
xtia vdd 0 x y out ref iref ref_en vbp ithr ithr vdd tia
xdet x detector
vt y x dc 0 ac 1
it 0 x dc 0 ac 0

.control
.include loop_gain.inc
.endc
.end
