FAIT standby during counting, and the wake's calibration and counts
.include detector.inc
.include reference.inc
.include ../circuits/fait_afe.spice
.include channel_harness.inc

vdd vdd 0 {vdd}
* reset released at 0.21 us, between clock edges as in the trip testbench
vrst rst_src 0 pwl(0 0 0.21u 0 0.2101u {vdd})

* bench clocks in V at 1 V/us: since the first release (cold), in standby, since standby fell
* (wake), and since the wake's release; asleep goes to 1 once standby has risen. Each clock runs
* on once started, so that no pulse freezes part way.
bcold 0 cold i = (v(ready) > {vdd/2} || v(asleep) > 0.5) ? 1e-6 : 0
ccold cold 0 1p
rcold cold 0 1e15
basleep 0 asleep i = v(standby) > {vdd/2} ? 1e-3*(1 - v(asleep)) : 0
casleep asleep 0 1p
rasleep asleep 0 1e15
bslept 0 slept i = v(standby) > {vdd/2} ? 1e-6 : 0
cslept slept 0 1p
rslept slept 0 1e15
bwake 0 wake i = (v(asleep) > 0.5 && v(standby) < {vdd/2}) ? 1e-6 : 0
cwake wake 0 1p
rwake wake 0 1e15
bsince 0 since i = (v(ready) > {vdd/2} && v(asleep) > 0.5) ? 1e-6 : 0
csince since 0 1p
rsince since 0 1e15

* standby rises 0.418 us after the first release, 18 ns after the fifth pulse of a train, and
* falls 2 us later
bstandby standby_src 0 v = {vdd}*(v(cold) > 0.418 && v(slept) < 2)
rstandby standby_src standby 1k
cstandby standby 0 20f

* photon pulses, 1 ns linear rise and 10 ns decay, each timed on one of the bench clocks
* Counting: eight 20 uA pulses 25 ns apart from 0.3 us after the first release, the last three
* after standby has risen. In standby: three more at 1 us. In the wake's start wait, before any
* trial: three at 0.5 us and three at 1.5 us. After the wake's release: twenty of 20 uA from
* 0.3 us and ten of 5 uA from 0.9 us, as in the count testbench.
.func photon(t) {(t > 0)*(t <= 1n)*t/1n + (t > 1n)*exp(-max(t - 1n, 0)/10n)}
.func train3(clock, start) {photon(clock*1e-6 - start) + photon(clock*1e-6 - start - 25n)
+ + photon(clock*1e-6 - start - 50n)}
.func train5(clock, start) {train3(clock, start) + photon(clock*1e-6 - start - 75n)
+ + photon(clock*1e-6 - start - 100n)}
.func train10(clock, start) {train5(clock, start) + train5(clock, start + 125n)}
.param large = 0.3u
.param small = 0.9u
.param spacing = 25n
bcounting 0 in i = 20u*(train5(v(cold), 0.3u) + train3(v(slept), 7n) + train3(v(slept), 1u)
+ + train3(v(wake), 0.5u) + train3(v(wake), 1.5u))
bafter 0 in i = 20u*(train10(v(since), large) + train10(v(since), large + 10*spacing))
+ + 5u*train10(v(since), small)

.options reltol=1e-3

.control
save v(count) v(ready) v(standby) v(since) v(wake) v(xdut.xana.ref) v(xdut.ref_en)
* the logic object is found from the project root; results go back to the run folder
cd $ROOT
* 0.5 ns step limit as in the trip testbench; it stops 0.1 us after the small train, and the
* slowest pair of calibrations of seven windows with the standby between them ends near 24 us
stop when v(since) > 1.25
tran 0.5n 26u 0 0.5n
cd $inputdir

* replica reference at the wake's first trial against its settled value just before the pulses
let t_first_trial = -1
let t_settled = -1
let ref_first = -1
let ref_settled = -1
let first_after = -1
meas tran first_after when v(wake)=0.001 rise=1
if first_after < 0
  echo "error: standby never fell"
  quit 1
end
meas tran t_first_trial when v(xdut.ref_en)=0.5 rise=1 td=first_after
meas tran t_settled when v(since)=0.25 rise=1
if t_first_trial < first_after
  echo "error: no trial after the wake"
  quit 1
end
if t_settled < t_first_trial
  echo "error: the wake's release was not reached"
  quit 1
end
meas tran ref_first find v(xdut.xana.ref) at=t_first_trial
meas tran ref_settled find v(xdut.xana.ref) at=t_settled
let ref_first_mv = (ref_first - ref_settled)*1e3
echo "ref_first_mv = $&ref_first_mv"
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.txt v(count) v(ready) v(standby)
.endc
.end
