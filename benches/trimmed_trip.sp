FAIT calibration, then the trimmed trip point, with the case's dark pulses during the calibration
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/benches/detector.inc
.include $ROOT/benches/reference.inc
.include $ROOT/circuits/fait_afe.spice
.include $ROOT/benches/channel_harness.inc

vdd vdd 0 {vdd}
vstandby standby 0 0
vrst rst_src 0 pwl(0 0 0.21u 0 0.2101u {vdd})

* bench clocks in V at 1 V/us: time since the release, and whether count has risen since
bsince 0 since i = v(ready) > {vdd/2} ? 1e-6 : 0
csince since 0 1p
rsince since 0 1e15
bcounted 0 counted i = v(count) > {vdd/2} ? 1e-6 : 0
ccounted counted 0 1p
rcounted counted 0 1e15

* case.inc holds the dark pulses, cut off once ready rises so that the trimmed ramp meets the
* threshold and not a pulse, and may set the detector's DC dark current after the corner's own
.include case.inc
bdark 0 in i = v(pulses)*(v(since) < 1e-3)

* test current at 10 uA/us from 6 uA, 0.1 us after the release, as in the trip testbench
biramp iramp 0 v = pwl(v(since), -1, 0, 0.1, 0, 0.2, 6u, 1.2, 16u, 1e3, 16u)
bramp 0 in i = v(iramp)

.options reltol=1e-3

.control
save v(count) v(ready) v(iramp) v(since) v(counted) v(pulses) v(xdut.trim4) v(xdut.trim3)
+ v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
cd $ROOT
stop when v(counted) > 0.02
stop when v(since) > 1.25
tran 0.5n 14u 0 0.5n
cd $inputdir

let t_ready = -1
let t_count = -1
let trip_ua = -1
meas tran t_ready when v(ready)=$&half_supply rise=1
if t_ready < 0
  echo "error: ready never rose"
  quit 1
end
meas tran t_count when v(count)=$&half_supply rise=1
let ramp_start = t_ready + 0.2u
if t_count < ramp_start
  echo "error: count rose before the trimmed ramp reached 6 uA"
  quit 1
end
meas tran trip_ua find v(iramp) at=t_count
let trip_ua = trip_ua*1e6
let code = 0
foreach bit 4 3 2 1 0
  let code = 2*code + (v(xdut.trim$bit)[length(time) - 1] gt half_supply)
end
echo "ready_s = $&t_ready"
echo "code = $&code"
echo "trip_ua = $&trip_ua"
.endc
.end
