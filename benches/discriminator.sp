FAIT discriminator thresholds, delays, output levels and supply current

.param vcm={vdd-0.25}
.param swing=0.3
.csparam supply={vdd}

* supplies
* The buffer has its own source so that idd_ua counts the discriminator alone.
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* bias stand-in
ibias 0 vbn 10u
xreference vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

* differential source
* A triangle from -swing to +swing and back at 0.15 mV/ns finds both thresholds.
* Then a 10 ns pulse of full swing with 10 ps edges at 9 us gives the delays.
vpos spos 0 pwl(0 {vcm-swing/2} 0.5u {vcm-swing/2} 4.5u {vcm+swing/2} 8.5u {vcm-swing/2}
+ 9u {vcm-swing/2} 9.00001u {vcm+swing/2} 9.01u {vcm+swing/2} 9.01001u {vcm-swing/2})
vneg sneg 0 pwl(0 {vcm+swing/2} 0.5u {vcm+swing/2} 4.5u {vcm-swing/2} 8.5u {vcm+swing/2}
+ 9u {vcm+swing/2} 9.00001u {vcm-swing/2} 9.01u {vcm-swing/2} 9.01001u {vcm+swing/2})
rpos spos inp 1.2k
rneg sneg inn 1.2k

xdut vdd 0 inp inn out vbn vdd discriminator

* load
xload follower out vlogic 0 sg13g2_buf_1
cwire out 0 5f

.control
save v(out) v(inp) v(inn) i(vdd)
tran 10p 9.025u 0 0.5n

let level = supply / 2
let vdiff = v(inp) - v(inn)

* measures
* A failed meas keeps the old value, so every result starts at -999 and is checked below.
* meas prints its result as "name = value", which would be read as a figure, so that output is dropped.
let vth_rise = -999
let vth_fall = -999
let t_out_rise = -999
let t_out_fall = -999
let vol = -999
let voh = -999
let idd = -999
meas tran vth_rise find vdiff when v(out)=$&level rise=1 from=0.5u to=4.5u > /dev/null
meas tran vth_fall find vdiff when v(out)=$&level fall=1 from=4.5u to=8.5u > /dev/null
meas tran t_out_rise when v(out)=$&level rise=1 from=9u to=9.01u > /dev/null
meas tran t_out_fall when v(out)=$&level fall=1 from=9.01u to=9.025u > /dev/null
meas tran vol find v(out) at=8.99u > /dev/null
meas tran voh find v(out) at=9.0099u > /dev/null
* Current is taken with out high, the larger of the two static states.
meas tran idd avg i(vdd) from=9.007u to=9.0099u > /dev/null

* missing points
let missing = 0
foreach result vth_rise vth_fall t_out_rise t_out_fall vol voh idd
  let value = $result
  if value < -998
    echo "error: measure $result found no point"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* figures
let vth_rise_mv = vth_rise * 1e3
let vth_fall_mv = vth_fall * 1e3
let hysteresis_mv = vth_rise_mv - vth_fall_mv
let delay_rise_ns = (t_out_rise - 9.000005u) * 1e9
let delay_fall_ns = (t_out_fall - 9.010005u) * 1e9
let idd_ua = -idd * 1e6
echo "vth_rise_mv = $&vth_rise_mv"
echo "vth_fall_mv = $&vth_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "vol_v = $&vol"
echo "voh_v = $&voh"
echo "idd_ua = $&idd_ua"
.endc

.end
