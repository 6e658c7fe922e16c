FAIT replica TIA loop gain, broken at the npn base
.include detector.inc
.include reference.inc
.include code_mid.inc
.include loop_channel.inc

vdd vdd 0 {vdd}
xdet in detector

* the replica input (ithr) is x, its base y
xbias vdd 0 vbp vbn x 0 vdd bias
cw_ithr x 0 10f
xtia vdd 0 in in out ref iref ref_en vbp x y vdd tia
vt y x dc 0 ac 1
it 0 x dc 0 ac 0

.control
.include loop_gain.inc
.endc
.end
