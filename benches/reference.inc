* 10 uA calibration reference with its output resistance; it comes up with the supply and, like
* any real source, cannot drive its output above it
.subckt reference vdd out
bsource vdd out i = 10u*min(max(v(vdd), 0)/{vdd}, 1)*tanh(max(v(vdd) + 0.3 - v(out), 0)/0.05)
rout vdd out 100meg
.ends reference
