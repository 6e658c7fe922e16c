FAIT DC trip point before and after calibration, with a dark pulse in every trial
.include detector.inc
.include reference.inc
.include ../circuits/fait_afe.spice
.include channel_harness.inc

vdd vdd 0 {vdd}
vstandby standby 0 0
* reset released at 0.21 us, between clock edges so that the logic's first cycle does not
* depend on the order of two simultaneous events; the first trial starts near 2.9 us
vrst rst_src 0 pwl(0 0 0.21u 0 0.2101u {vdd})

* bench clocks in V at 1 V/us: time since the release, since ref_en rose, and since it fell
* The last saturates at 2 V so that it has an operating point.
bsince 0 since i = v(ready) > {vdd/2} ? 1e-6 : 0
csince since 0 1p
rsince since 0 1e15
bwindow 0 window i = v(xdut.ref_en) > {vdd/2} ? 1e-6 : -1e-3*v(window)
cwindow window 0 1p
bgap 0 gap i = v(xdut.ref_en) > {vdd/2} ? -1e-3*v(gap) : 1e-6*(1 - v(gap)/2)
cgap gap 0 1p
bcounted 0 counted i = v(count) > {vdd/2} ? 1e-6 : 0
ccounted counted 0 1p
rcounted counted 0 1e15

* test current at 10 uA/us, from 4 uA up to 25 uA during the start wait at mid-scale code, and
* from 6 uA after the release; iramp carries its value in volts for the trip-point script
* The B-source pwl extends its first and last segments, so each table ends on a flat one.
biramp iramp 0 v = pwl(time, -1, 0, 0.25u, 0, 0.35u, 4u, 2.45u, 25u, 2.55u, 0, 1, 0)
+ + pwl(v(since), -1, 0, 0.1, 0, 0.2, 6u, 1.2, 16u, 1e3, 16u)
bramp 0 in i = v(iramp)

* dark pulse: 20 uA, 1 ns rise and 10 ns decay, in the first window of every trial and end check
* A window after the 8-cycle code settle is armed, one after a 2-cycle confirmation gap is not.
* The logic samples the discriminator on the sample_cycles-th clock edge after the one that
* raises ref_en (its window length less the synchroniser's two cycles), and the pulse starts 6 ns
* before that edge, so the discriminator is still high from it at the sample whatever the trial's
* threshold, and every kept bit has to be confirmed.
.param sample_cycles = 5
.param dark_delay = {sample_cycles*20n - 6n}
barm 0 armed i = (v(gap) > 0.1 ? 1e-3*(1 - v(armed)) : 0)
+ - (v(window) > {(dark_delay + 26n)*1e6} ? 1e-3*v(armed) : 0)
carm armed 0 1p
rarm armed 0 1e15
.func photon(t) {(t > 0)*(t <= 1n)*t/1n + (t > 1n)*exp(-max(t - 1n, 0)/10n)}
bdark 0 in i = 20u*v(armed)*photon(v(window)*1e-6 - dark_delay)

* the clock edges set the step count, so these long runs use the default reltol, which keeps
* each to a few minutes
.options reltol=1e-3

.control
save v(count) v(ready) v(iramp) v(xdut.disc) v(since) v(counted) v(armed) v(xdut.ref_en)
* the logic object is found from the project root; results go back to the run folder
cd $ROOT
* stop 20 ns after count rises on the trimmed ramp, or at the ramp's end
stop when v(counted) > 0.02
stop when v(since) > 1.25
* 0.4 ns step limit: a longer step into the discriminator's regenerative edge can give a Newton
* iterate with NaN on an npn's self-heating node, which ngspice repairs only once in a run, and
* the run then stalls there (1 ns was not enough once in 40 runs, and 0.5 ns once in 40 runs of
* a later revision)
* the slowest release of seven windows (four bits cleared and an armed pulse in each quiet trial)
* comes near 10.5 us
tran 0.4n 12u 0 0.4n
cd $inputdir
set wr_singlescale
set wr_vecnames
set numdgt=12
* count is held low until ready, so the untrimmed trip point is read on the discriminator itself
let disc = v(xdut.disc)
wrdata trip.txt v(iramp) v(count) v(ready) disc
.endc
.end
