* Tian's double injection at the break: vt runs from the feedback side (x) to the device side (y),
* it drives the feedback side. Two-port impedances of the broken loop give the return ratio
* T = -(z12 + z21)/(z11 + z22), which keeps the reverse path through the base-collector capacitance.
ac dec 40 1e5 1e10
let vx1 = v(x)
let vy1 = v(y)
let ix1 = i(vt)
alter vt ac = 0
alter it ac = 1
ac dec 40 1e5 1e10
let a = ac1.vx1/ac1.ix1
let z11 = v(x) - i(vt)*a
let z12 = z11 - a
let b = ac1.vy1/ac1.ix1
let z21 = v(y) - i(vt)*b
let z22 = z21 - b
let loop = -(z12 + z21)/(z11 + z22)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
