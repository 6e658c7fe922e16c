FAIT threshold s-curve on the channel model
.include fait_channel.mod
.include corner.inc
.include $ROOT/benches/detector.inc
.include stimulus.inc

vdd vdd 0 {vdd}
nchannel in outp outn disc b4 b3 b2 b1 b0 half vdd 0 channel_model
xdet in detector

* photon pulses, 1 ns linear rise and 10 ns decay, one a period at its block's amplitude (in uA)
.func photon(t) {(t > 0)*(t <= 1n)*t/1n + (t > 1n)*exp(-max(t - 1n, 0)/10n)}
bphoton 0 in i = 1e-6*v(amplitude)*photon(time - period*floor(time/period) - delay)

.control
pre_set num_threads=1
pre_osdi $ROOT/build/model/fait_channel.osdi
set wr_singlescale
set wr_vecnames
set numdgt=7
save v(disc)
* the pulse source gives no breakpoints, so the step is held well under its 1 ns rise
tran 0.5n $&stop_time 0 0.2n
linearize v(disc)
wrdata scurve_disc.txt v(disc)
.endc
.end
