* 10 uA reference into the input. While ref_en is high a gate falls from the supply with a 52 ns
* time constant, and the current moves onto the input as it passes half the supply, half on
* 36 ns after ref_en rises and over about 20 ns. The channel's steering is half on after 26 to
* 35 ns at its corners (34.5 ns at ss_hot, where the dark counts are highest). When ref_en falls
* the gate is pulled up at once. ramp_scale slows the gate, ref_scale opens the reference. The
* small charge that the turn-off kicks into the input is left out, because it has gone long
* before the next sample.
bgate 0 gate i = 0.5*(1 + tanh((v(ref_en) - {vdd/2})/0.02))*(-v(gate)/{52k*ramp_scale})
+ + 0.5*(1 - tanh((v(ref_en) - {vdd/2})/0.02))*({vdd} - v(gate))/100
cgate gate 0 1p
breference reference_ua 0 v = 10*{ref_scale}*0.5*(1 + tanh(({vdd/2} - v(gate))/{0.0875*vdd}))
bref 0 in i = 1e-6*v(reference_ua)
