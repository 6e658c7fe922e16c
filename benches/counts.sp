FAIT pulse counting from a cold start
.include detector.inc
.include reference.inc
.include ../circuits/fait_afe.spice
.include channel_harness.inc

* supply ramps over 1 us; reset is released at 91% of it, between clock edges so that the
* logic's first cycle does not depend on the order of two simultaneous events
vdd vdd 0 pwl(0 0 1u {vdd})
vrst rst_src 0 pwl(0 0 0.91u 0 0.9101u {0.91*vdd} 1u {vdd})
vstandby standby 0 0

* time since the release in V, 1 V per us
bsince 0 since i = v(ready) > {vdd/2} ? 1e-6 : 0
csince since 0 1p
rsince since 0 1e15

* photon pulses, 1 ns linear rise and 10 ns decay, timed from the release because calibration
* takes longer for some codes than for others: twenty of 20 uA from 0.3 us after it, ten of 5 uA
* from 0.9 us
.func photon(t) {(t > 0)*(t <= 1n)*t/1n + (t > 1n)*exp(-max(t - 1n, 0)/10n)}
.func photon_after(delay) {photon(v(since)*1e-6 - delay)}
.param large = 0.3u
.param small = 0.9u
.param spacing = 25n
bphoton 0 in i = 20u*(photon_after(large) + photon_after(large+spacing) + photon_after(large+2*spacing)
+ + photon_after(large+3*spacing) + photon_after(large+4*spacing) + photon_after(large+5*spacing) + photon_after(large+6*spacing) + photon_after(large+7*spacing)
+ + photon_after(large+8*spacing) + photon_after(large+9*spacing) + photon_after(large+10*spacing) + photon_after(large+11*spacing)
+ + photon_after(large+12*spacing) + photon_after(large+13*spacing) + photon_after(large+14*spacing) + photon_after(large+15*spacing)
+ + photon_after(large+16*spacing) + photon_after(large+17*spacing) + photon_after(large+18*spacing) + photon_after(large+19*spacing))
+ + 5u*(photon_after(small) + photon_after(small+spacing) + photon_after(small+2*spacing) + photon_after(small+3*spacing)
+ + photon_after(small+4*spacing) + photon_after(small+5*spacing) + photon_after(small+6*spacing) + photon_after(small+7*spacing)
+ + photon_after(small+8*spacing) + photon_after(small+9*spacing))

* the clock edges set the step count, so these long runs use the default reltol, which keeps
* each to a few minutes
.options reltol=1e-3

.control
save v(count) v(ready) v(dark) i(vdd) v(vdd) v(since) v(xdut.xana.outp) v(xdut.xana.outn)
+ v(xdut.xana.ref) v(xdut.ref_en)
* the logic object is found from the project root; results go back to the run folder
cd $ROOT
* starts from rest, which is the true state with the supply at zero, so no operating point is
* solved; 0.5 ns step limit as in the trip testbench; it stops 0.1 us after the small train, and
* the slowest release of seven windows (four bits cleared) comes near 11 us
stop when v(since) > 1.25
tran 0.1n 13u 0 0.5n uic
cd $inputdir

* power over the large train
meas tran t_large when v(since)=0.3 rise=1
meas tran t_small_end when v(since)=1.15 rise=1
meas tran i_avg avg i(vdd) from=t_large to=t_small_end
let power_mw = -i_avg*v(vdd)[length(v(vdd))-1]*1e3
echo "power_mw = $&power_mw"

* replica reference at the first trial against its settled value just before the pulses
meas tran t_first_trial when v(xdut.ref_en)=0.5 rise=1
meas tran t_settled when v(since)=0.25 rise=1
meas tran ref_first find v(xdut.xana.ref) at=t_first_trial
meas tran ref_settled find v(xdut.xana.ref) at=t_settled
let ref_first_mv = (ref_first - ref_settled)*1e3
echo "ref_first_mv = $&ref_first_mv"
set wr_singlescale
set wr_vecnames
set numdgt=12
* the post-amplifier output goes along for the datasheet plot
let postamp_mv = (v(xdut.xana.outp) - v(xdut.xana.outn))*1e3
wrdata counts.txt v(count) v(ready) postamp_mv
.endc
.end
