Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and its fix.

Bias core without a loop
   The first bias netlist tied the drains of the 1:8 NMOS devices to a node of their own, so
   the core never closed its loop and only the start-up device conducted: 3 to 6 uA out of
   ``ithr``, falling with temperature. The drains now go to the PMOS diode (``vbp``).

Start-up branch that stayed on
   The pull-down of the start-up node (2u/1u, gate on the core's diode) could not beat the weak
   pull-up in weak inversion, so ``st`` sat near 0.4 V and the kick device kept sinking current
   from ``vbp`` in normal operation. The pull-down is now 10u/1u at the core's current density
   and the pull-up 0.15u/20u. The kick device carries about 0.2 nA once the bias is up.

Bias current moving with the supply
   In weak inversion the 1:8 devices' drain-induced barrier lowering moved the core current 7%
   between 1.08 and 1.32 V. On the 100 us supply ramp the bias then took 5.15 us after the
   supply reached 90% to come within 2% of its final current (limit 5 us). An NMOS cascode
   biased from a 1u/1u diode now holds those drains, and the current moves 0.8% over the
   supply range. The same change narrowed the spread between ss and ff.

Trim DAC step too large
   With 3 uA units the step referred to the input was 0.75 uA at ss_hot (limit 0.6 uA) and the
   range about 11 uA either side. The units are now 1u/3u devices of about 1.7 uA, which gives
   0.43 uA at ss_hot and 0.33 uA at ss_cold.

Replica filter noise
   The replica's low-pass (50 kOhm, 2 pF) made 48% of the output noise at 1 MHz, because its
   kT/C noise sits inside the band. The capacitor is now 10 pF, which lowered the input noise
   from 42.2 to 40.9 nA rms at tt.

Reference ramp too slow at 1.08 V
   With 100 kOhm and 1 pF on the steering gate, the reference had not fully reached the input
   when the logic sampled the discriminator 8 cycles later at 1.08 V. The search kept bits it
   should have cleared, and the trimmed trip point fell to 7.6 uA at ss_hot and 8.4 uA at
   ss_cold (tt and ff_cold were within 0.3 uA). The resistor is now 50 kOhm, so the steering
   completes within about 60 ns at 1.08 V, and all four corners trim to within 0.3 uA at the
   nominal seed.

Calibrated threshold biased low
   With the steering fixed, every corner and seed still trimmed 0.05 to 0.49 uA low (mean
   about -0.27 uA), where the half-unit shift should centre the error on zero. A probe of the
   steering pair showed only 9.82 uA in the on device 100 ns after ``ref_en`` rose, and 9.91 uA
   at 150 ns. The gate of the 10u/1u on device was still falling along its RC, and its channel
   capacitance pulled current back out of ``in``. The pair is now 3u/0.3u, which gives 9.98 uA
   at 100 ns.

Whole-channel runs too slow for CI
   The first count run took 7 minutes of CPU for 10 us: a 0.25 ns step limit, reltol of 1e-4,
   and a steering pair in every one of the 31 DAC units. The DAC now has one steering pair per
   bit with the unit sources kept as separate instances, the step limit is 2 ns, and the two
   long transient benches use reltol 1e-3. A run now takes about 2 to 3 minutes.

Discriminator too slow and hysteresis too small
   The first discriminator had 0.2 um loads and took 2.1 ns at tt and 2.34 ns at ss_hot against
   2 ns, because the hysteresis node swings a full Vsg. Loads at 0.13 um brought it to about
   1.2 ns. A later sizing with a 3:1 cross-coupled ratio gave only 56 mV of hysteresis at
   ss_cold, 1.08 V and a common mode of vdd - 0.15 V, where the input pair nears triode. A 3.5:1
   ratio with a 5u diode keeps 85 to 102 mV over the corners and the supply range.

Transient stalled in the replica npn
   One of 40 trip runs (ff_cold, mismatch seed 2) stopped with "timestep too small" at the
   instant the channel fired, with the replica npn13G2 named. The same deck ran through when
   it was repeated alone, so the step sequence is not repeatable from run to run. Every run had
   also warned that the npn's self-heating node received NaN at the operating point. Self-heating
   is now off in the three npns (0.8 K at 0.5 mW, alike in main and replica), and the warning is
   gone. A single run cannot show that a rare stall is gone, so the trip and count runs of each
   sign-off are watched for it.

Logic object path lowercased
   ngspice lowercases the path in the d_cosim model's sim_args, so the Icarus object could not
   be found below a folder with capital letters, and a missing object only prints a warning
   while every logic output stays low. The path is now relative to the project root, the count
   and trip testbenches change to the root before the transient, and both measurement scripts
   fail when ``ready`` never rises.
