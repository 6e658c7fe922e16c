* 10 uA reference into the input, steered as in the channel: while ref_en is high the steering
* gate falls from the supply with a 52 ns time constant (50 kOhm and 1 pF with its driver), and
* the current moves onto the input as the gate passes half the supply, over about 20 ns. When
* ref_en falls the gate is pulled up at once. ramp_scale slows the gate, ref_scale opens the
* reference. The small charge that the turn-off kicks into the input is left out, because it has
* gone long before the next sample.
bgate 0 gate i = 0.5*(1 + tanh((v(ref_en) - {vdd/2})/0.02))*(-v(gate)/{52k*ramp_scale})
+ + 0.5*(1 - tanh((v(ref_en) - {vdd/2})/0.02))*({vdd} - v(gate))/100
cgate gate 0 1p
breference reference_ua 0 v = 10*{ref_scale}*0.5*(1 + tanh(({vdd/2} - v(gate))/{0.0875*vdd}))
bref 0 in i = 1e-6*v(reference_ua)
