FAIT bias start-up on a supply ramp, and standby
.include detector.inc
.include reference.inc
.include ../circuits/tia.spice
.include ../circuits/postamp.spice
.include ../circuits/trim_dac.spice
.include ../circuits/discriminator.spice
.include ../circuits/fait_afe.spice

* cold start, then standby from t_standby for 4 us, then the wake
.csparam t_standby = {ramp_us*1u + 8u}
.csparam t_wake = {ramp_us*1u + 12u}
.csparam t_end = {ramp_us*1u + 20u}
.csparam v90 = {0.9*vdd}
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vstandby standby 0 pwl(0 0 {ramp_us*1u + 8u} 0 {ramp_us*1u + 8u + 0.1n} {vdd}
+ {ramp_us*1u + 12u} {vdd} {ramp_us*1u + 12u + 0.1n} 0)
xdut vdd 0 in iref ref_en b4 b3 b2 b1 b0 half disc standby fait_analog
xdet in detector

* The reference runs from the system's own supply, which turns it off in standby, so that i(vdd)
* is the channel's with the logic's buffers.
bsystem system 0 v = v(vdd)*(1 - v(standby)/{vdd})
xref system iref reference
xload count disc vdd 0 sg13g2_buf_1

* mid-scale code through the logic's output buffers
xbuf_b4 b4 vdd vdd 0 sg13g2_buf_1
xbuf_b3 b3 0 vdd 0 sg13g2_buf_1
xbuf_b2 b2 0 vdd 0 sg13g2_buf_1
xbuf_b1 b1 0 vdd 0 sg13g2_buf_1
xbuf_b0 b0 0 vdd 0 sg13g2_buf_1
xbuf_half half 0 vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1

* start-up device replicas
* The start-up currents are replica estimates, because extraction renumbers the devices of the
* bias. Each replica is the kit device at the size of xnk or xps, its terminals driven by copies
* of the bias node voltages, and its channel current is read. The copies load no bias node.
ekick_gate kick_gate 0 xdut.xbias.st 0 1
ekick_drain kick_drain 0 xdut.vbp 0 1
xkick kick_drain kick_gate 0 0 sg13_lv_nmos w=1u l=1u
epullup_drain pullup_drain 0 xdut.xbias.st 0 1
epullup_gate pullup_gate 0 xdut.sb 0 1
epullup_source pullup_source 0 vdd 0 1
xpullup pullup_drain pullup_gate pullup_source pullup_source sg13_lv_pmos w=0.15u l=20u

.control
save v(vdd) v(standby) i(vdd) v(xdut.xbias.src) @n.xkick.nsg13_lv_nmos[ids] @n.xpullup.nsg13_lv_pmos[ids]
tran 10n $&t_end 0 20n uic

* the core resistor carries the PTAT current, so its voltage stands for the bias current; the cold
* start is judged against its value just before standby, the wake against the value at the end
let core = v(xdut.xbias.src)
let t_cold_end = t_standby - 20n
let cold_final = -1
meas tran cold_final find v(xdut.xbias.src) at=t_cold_end
let final = core[length(core)-1]
let cold_error = abs(core/cold_final - 1)*(time lt t_cold_end)
let wake_error = abs(core/final - 1)*(time gt t_wake)

* A failed meas keeps the old value, so each result starts at -1 and is checked below.
let t90 = -1
let t_out = -1
let t_wake_out = -1
meas tran t90 when v(vdd)=v90 rise=1 > /dev/null
meas tran t_out when cold_error=0.02 cross=last > /dev/null
meas tran t_wake_out when wake_error=0.02 cross=last > /dev/null
if t90 < 0
  echo "error: the supply never reaches 90%"
  quit 1
end
if cold_final <= 0
  echo "error: no core voltage before standby"
  quit 1
end
if t_out < 0
  echo "error: the core never crosses 2% of its final value"
  quit 1
end
if t_wake_out < t_wake
  echo "error: the core never crosses 2% of its final value after the wake"
  quit 1
end

let settle_us = (t_out - t90)*1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"
let wake_settle_us = (t_wake_out - t_wake)*1e6
echo "wake_settle_us = $&wake_settle_us"

* supply current over the last microsecond of standby; a failed meas leaves 1 A
let from = t_wake - 1u
let standby_i = -1
meas tran standby_i avg i(vdd) from=from to=t_wake
let standby_ua = -standby_i*1e6
echo "standby_ua = $&standby_ua"

let kick = @n.xkick.nsg13_lv_nmos[ids]
let pullup = @n.xpullup.nsg13_lv_pmos[ids]
let startup_kick_na = abs(kick[length(kick)-1])*1e9
let startup_pullup_na = abs(pullup[length(pullup)-1])*1e9
echo "startup_kick_na = $&startup_kick_na"
echo "startup_pullup_na = $&startup_pullup_na"
.endc
.end
