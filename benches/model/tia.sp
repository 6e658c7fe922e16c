FAIT model fit: TIA alone, loaded by the post-amplifier input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/benches/detector.inc
.include $ROOT/benches/reference.inc
.include $ROOT/benches/code_mid.inc
.include $ROOT/circuits/fait_afe.spice

* TIA with its bias, the post-amplifier inputs on out and ref, the channel's wire estimates
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn ithr 0 vdd bias
xtia vdd 0 in in out ref iref ref_en vbp ithr ithr vdd tia
xpost vdd 0 ref out outp outn s1p s1n vbn 0 vdd postamp
* no discriminator here, so its wire estimate goes to ground rather than float
xwires 0 out ref vbn vbp ithr 0 s1p s1n outp outn fait_wires

xdet in detector
iin 0 in dc 0 ac 1
* reference current held off by ref_en, parked on its dummy
xref vdd iref reference

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(in) v(out) v(ref)

* DC transfer against the test current
dc iin 0 25u 0.05u
let signal = v(ref) - v(out)
wrdata tia_dc.txt v(in) v(out) v(ref) signal

* small signal 10 uA above dark
alter iin dc = 10u
ac dec 40 1e3 1e10
let tia_zt = mag(v(ref) - v(out))
wrdata tia_ac.txt tia_zt

* input-referred noise on the same grid
* the save list is cleared first, because under it the noise analysis saves nothing
delete all
noise v(ref, out) iin dec 40 1e3 1e9 1
setplot previous
wrdata tia_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
