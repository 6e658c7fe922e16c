FAIT pulse counting from a cold start
.include detector.inc
.include ../circuits/fait_afe.spice
.include channel_harness.inc

* supply ramps over 1 us; reset is released at 90% of it
vdd vdd 0 pwl(0 0 1u {vdd})
vrst rst_src 0 pwl(0 0 0.9u 0 0.9001u {0.9*vdd} 1u {vdd})
* 10 uA reference, up with the supply; its output resistance is in the harness
iref vdd iref pwl(0 0 1u 10u)

* photon pulses: 1 ns linear rise, 10 ns decay; twenty of 20 uA from 9 us, ten of 5 uA from 9.6 us
.func photon(t) {(t > 0)*(t <= 1n)*t/1n + (t > 1n)*exp(-max(t - 1n, 0)/10n)}
.param large = 9u
.param small = 9.6u
.param spacing = 25n
bphoton 0 in i = 20u*(photon(time-large) + photon(time-large-spacing) + photon(time-large-2*spacing)
+ + photon(time-large-3*spacing) + photon(time-large-4*spacing) + photon(time-large-5*spacing)
+ + photon(time-large-6*spacing) + photon(time-large-7*spacing) + photon(time-large-8*spacing)
+ + photon(time-large-9*spacing) + photon(time-large-10*spacing) + photon(time-large-11*spacing)
+ + photon(time-large-12*spacing) + photon(time-large-13*spacing) + photon(time-large-14*spacing)
+ + photon(time-large-15*spacing) + photon(time-large-16*spacing) + photon(time-large-17*spacing)
+ + photon(time-large-18*spacing) + photon(time-large-19*spacing))
+ + 5u*(photon(time-small) + photon(time-small-spacing) + photon(time-small-2*spacing)
+ + photon(time-small-3*spacing) + photon(time-small-4*spacing) + photon(time-small-5*spacing)
+ + photon(time-small-6*spacing) + photon(time-small-7*spacing) + photon(time-small-8*spacing)
+ + photon(time-small-9*spacing))

* the clock edges set the step count, so these long runs use the default reltol, which keeps
* each to a few minutes
.options reltol=1e-3

.control
save v(count) v(ready) v(dark) i(vdd) v(vdd) v(xdut.xana.outp) v(xdut.xana.outn) v(xdut.xana.ref)
+ v(xdut.ref_en)
* the logic object is found from the project root; results go back to the run folder
cd $ROOT
* starts from rest, which is the true state with the supply at zero, so no operating point is
* solved; 1 ns step limit as in the trip testbench
tran 0.1n 10u 0 1n uic
cd $inputdir
meas tran i_avg avg i(vdd) from=9u to=9.85u
let power_mw = -i_avg*v(vdd)[length(v(vdd))-1]*1e3
echo "power_mw = $&power_mw"

* replica reference at the first trial against its settled value before the pulses
meas tran t_first_trial when v(xdut.ref_en)=0.5 rise=1
meas tran ref_first find v(xdut.xana.ref) at=t_first_trial
meas tran ref_settled find v(xdut.xana.ref) at=8.9u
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
