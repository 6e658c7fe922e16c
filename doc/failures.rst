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
   it was repeated alone. Every run had also warned that the npn's self-heating node received
   NaN at the operating point. Self-heating was first switched off in the three npns, which hid
   the warning but not its cause, and extraction brings self-heating back in every npn anyway.
   The entries below record the cause and the fix.

Stall at a discriminator edge with self-heating on
   With self-heating back on, the count run at the ff_hot_lv crossing (ff, low-end passives,
   70 C, 1.08 V) stopped with "timestep too small" at 9.194 us in the main npn xq1a, and
   stopped at the same instant when rerun, so this case is repeatable. The last accepted
   point was ordinary (thermal node 0.75 K above ambient, ``out`` at 0.72 V). The step before
   it was 3.6 ns, taken just before the discriminator's regenerative falling edge. A Newton
   iterate of the next step put NaN on an npn's self-heating node. ngspice replaces such a NaN
   with zero only once per run, and the operating point at 70 C had already used that once,
   so the NaN stayed in the solution and every retry failed down to a 2.5e-21 s step. Started
   from rest (no operating point), the same run printed the NaN at 9.194 us and still stalled.
   With the step limit at 1 ns in the trip and count testbenches it runs through (4.7 against
   3.6 minutes), and so does the same run at reltol 1e-4 (7 minutes). The count testbench now
   also starts from rest (``uic``), which is the true state with the supply at zero, so it
   solves no operating point at all. The transient DAC testbench (below) stalled the same way
   at ss_cold with a 2 ns limit, when the discriminator fired in its last case, and runs
   through with 1 ns. The trip testbench's 40 runs were then repeated with two more seed
   draws on the extracted TIA and post-amplifier (``signoff sim signoff/fait.toml trip --seed
   2`` and ``--seed 3``, 2026-12-20 23:30 to 2026-12-21 00:44 UTC): none of the 80 stalled,
   and 27 printed the NaN message at their operating point (all 20 at ss_hot, 7 at the other
   corners) and converged. The first draw, in the sign-off of
   ``.ci/run`` on a clean clone (2026-12-21 00:45 to 01:20 UTC), ran its 40 through as well,
   13 of them with the NaN message, so none of the 120 trip runs stalled.

NaN at the operating point with self-heating on
   A single-emitter npn13G2 unit has a thermal resistance of about 11 kK/W, against 1.75 kK/W
   for the Nx = 8 device it replaced. ngspice starts every junction at its critical voltage,
   about 20 mA in one unit, which at 11 kK/W puts some 200 K on the unit's thermal node in
   the first Newton iterate. A minimal deck of the eight main units, the PMOS load and Rf showed the
   NaN at 70 C and not at 27 C, and not with one Nx = 8 device. Solving the operating point
   from gmin stepping (``noopiter``) removed it at the typical and cold corners. At 70 C it
   still appears once and the operating point still converges, but a fresh operating point
   after the first, as in a DC sweep per trim code, could then fail outright. The DAC
   testbench failed so at two hot crossings and was rewritten as one transient that steps
   through its six codes with a current ramp in each, so it solves a single operating point.
   The small-signal testbenches still solve two or three in a row. They converged at every
   corner and crossing run here, but they are exposed to the same failure.

Noise share read by a device name
   The noise testbench read the feedback resistor's contribution by its instance name, which
   extraction renumbers, so the figure would have been lost on the drawn TIA. The share is now
   4kT/Rf, with Rf taken as the TIA's transresistance at 1 MHz, over the input noise density at
   1 MHz. That figure no longer shows whether the rppd model is noisy, so a lone feedback-size
   rppd in its own testbench is held to 4kT/R within 10%.

Trim DAC step at the hot crossings
   At the crossings with low-end resistors at 70 C and 1.08 V the bias current is highest and
   Rf lowest, so the DAC step referred to the input grew to 0.56 uA nominal (ff_hot_lv) and
   0.59 uA with mismatch (ss_fastpass_hot_lv), and the step across the MSB reached 0.69 uA
   with mismatch, over the 0.6 uA of its row. The units are now 1u/3.5u (1.4 uA) and the
   half-unit 1u/7u. The step is 0.52 uA nominal at the worst crossing, and code 0 still trips
   at 12.0 uA at ss_cold (row: 11 uA).

EXTBlock missing from Magic's rppd
   Magic writes no EXTBlock (111/0) over an rppd, and the kit's LVS deck then sees no resistor.
   Both layout scripts set the MASKHINTS_EXTBLOCK property over each resistor body and its
   heads, so the layer is written with the GDS.

Metal2 gate pads under the minimum area
   On the post-amplifier's 0.5 um fingers the generator's metal2 gate pads are 0.081 um2,
   under the deck's 0.144 um2 (M2.d, 40 errors). The script lengthens each pad away from the
   device, and the gap between the cross-quad rows was widened to 0.7 um to make room.

Coupling between main and replica tracks
   The first TIA layout had 7.9 fF between ``out`` and ``rout`` and as much between ``base``
   and ``rbase``, where the main and replica tracks ran side by side. Grounded metal2 shields
   between them brought both under 1 fF, at the cost of about 1 degree of TIA phase margin.

Logic object path lowercased
   ngspice lowercases the path in the d_cosim model's sim_args, so the Icarus object could not
   be found below a folder with capital letters, and a missing object only prints a warning
   while every logic output stays low. The path is now relative to the project root, the count
   and trip testbenches change to the root before the transient, and both measurement scripts
   fail when ``ready`` never rises.

Model latch firing short of its hysteresis
   The model's discriminator, a latch whose tanh decision feeds back v_hyst times its state,
   fired at +30 mV instead of +50 mV for 100 mV of hysteresis and 10 mV of decision width,
   because a tanh latch folds over before its loop reaches full swing. The model now iterates
   for the loop gain that puts the fold exactly at v_hyst/2. A DC sweep of the model fires at
   +50.0 mV and releases at -50.0 mV.

Model operating point with a sharp decision
   With a 5 mV decision width the model's operating point failed gmin and source stepping and
   came only from the transient start. At 10 mV it converges directly, and the hysteresis stays
   exact through the loop-gain iteration above.

Seeded noise in transient
   ``trrandom`` repeated only with ``.option seed`` in the netlist, not with ``set rndseed`` in
   the control section. The s-curve decks set the seed as an option.

Slow PWL sources in the pile-up runs
   ngspice searches a long PWL source from its start at every time step, so a 1000-event train
   ran about ten times slower than its circuit. The pile-up runs read their trains through an
   XSPICE ``filesource`` instead.

Timing derate in one command
   The OpenSTA in the flow refuses ``set_timing_derate -early 0.95 -late 1.05`` (STA-0110), so
   the constraints give the early and late derates in two commands.

Fanout count crashing OpenSTA
   ``sta::max_fanout_violation_count`` crashed openroad unless a check report had run first in
   the session. The flow's figure step runs ``report_check_types`` before the counts.

Core cut short by the row grid
   The first floorplan asked for a core of 100 um, and the flow snapped its rows to whole row
   heights from the die origin, which left a core 98.28 um tall, under what the power ring
   needs. The core now starts at 22.68 um and is 102.06 um tall.

Floating wire estimate in a block testbench
   When the wire estimates moved into one subcircuit, the model's TIA testbench, which has no
   discriminator, left that subcircuit's ``disc`` pin on a node of its own. The capacitor alone
   made the operating point singular, ngspice fell back to a transient start, and the fitted
   transresistance moved by 0.3%. The pin is tied to ground there, and the fit's figures are
   again those of the run before the change.

EXTBlock lost in a clean clone
   Built through ``.ci/run`` in a clean clone, Magic wrote only one of the post-amplifier's four
   EXTBlock shapes from its MASKHINTS property, and a bare ``make layout`` wrote all four. The
   extraction then dropped three load resistors and every channel row failed. The hints are
   gone, and a KLayout pass draws EXTBlock over each rppd body after Magic and counts the shapes
   against the schematic's rppd devices.

Replica tracks outside the main ones
   The npn array's main tracks ran 1.85 um from the units and the replica tracks 2.95 um, so
   ``rout`` had 62 fF against 46 fF on ``out``. Alternating the tracks row by row left
   ``rout`` 5.8% above ``out``, from its run to the filter resistor, which ``out`` had no
   counterpart for. ``out`` now leaves on the mirror image of that run (53.90 and 53.95 fF).
   In the redrawn cross-quad, a short ``inp`` gate line against a full-length ``inn`` plate
   left ``s1p`` 2% above ``s1n``, and full-length ``inp`` lines brought the two within 0.3%.

Post-amplifier tails in triode
   At ss_hot the first tail had 0.182 V across it against a Vdsat of 0.229 V. Widening the tail
   changed nothing, because its gate was ``vbn`` and a wider mirror only carries more current at
   the same overdrive. The tails now take their gate from a local mirror at a fortieth of their
   current and are 320u/1u, and the first pair is wider to lower its Vgs. A 160u/0.5u tail met
   the headroom too, but its low output resistance kept the common-mode gain near 0.2 even in
   saturation, where it could not tell triode from saturation.

Dark count clearing a kept bit
   The calibration decided each trial from one sample, so a dark pulse in a reference window
   fired the discriminator, the reference held the latch, and the bit was cleared. On the model
   at 1 Mcps of dark counts, 91 of 1000 calibrations ended more than 1 uA off, by up to
   5.1 uA. A fired trial is now confirmed in three windows with the reference off between them
   (0 of 1000, and about 5 in 10,000 carried from 3 and 10 Mcps).

Calibration released after a failed search
   With the reference open or the discriminator stuck high, the search ran to one end of the
   code range and ``ready`` still rose, releasing a channel whose threshold was off by several
   uA. The ends of the range are now checked once more, and a failure raises ``cal_fail`` and
   keeps ``ready`` low. In the first version ``cal_fail`` rose one cycle after the failed
   decision, and an illegal state encoding went to DONE; it now rises on the decision edge,
   and an illegal encoding fails the calibration.

Reset released on a clock edge
   The logic, trip and count testbenches released reset exactly on a rising clock edge, so the
   logic's first cycle depended on the order in which the simulator took two simultaneous
   events. Each now releases reset 10 ns after an edge.

Model noise silent in the noise analysis
   The model's voltage noise reached the input through ``cin*ddt()`` of a noise node, which
   ngspice's noise analysis evaluates as zero, so the model's input noise was 18 to 28% below
   the block runs at every corner. The f^2 term is now a flicker noise of exponent -2 injected
   at the input. A white s-curve source sized from the model's noise to 500 MHz would then have
   been far too wide, so the s-curve takes a white and an f^2 source sized from the card.

DC sweep short of iterations
   On one layout of the redrawn post-amplifier the transimpedance testbench's DC sweep stopped
   at 11.45 uA with "timestep too small", one sweep point needing more than ngspice's 50
   iterations (itl2), while an operating point solved there from scratch converged. Every
   configuration now allows 200 iterations a sweep point.

Testbench expressions
   Three slips in the new testbench expressions: a B-source ``pwl()`` extends its first and
   last segments instead of holding their end values, so a ramp table must end on flat
   segments; a ``.func`` named ``pulse`` replaced the clock source's own ``pulse()``; and a
   ``stop when`` condition on a vector left out of the ``save`` list could not be evaluated,
   so the run went on to its end.

Stalls at discriminator edges, cured by a shunt on every node
   Three runs of this revision stopped with "timestep too small" at a discriminator edge, each
   after an npn's self-heating node received NaN, and each at the same instant when rerun: a
   count run at tt moved to 70 C and 1.08 V (6.81 us, in the TIA's off-branch npn), one trip
   run in 40 of the first clean-clone sign-off (ss_hot, seed 6, 4.835 us, 75 ns into a
   confirmation window whose trial fired only barely) and, with a 0.5 ns step limit, the DAC
   testbench at tt (7.19 us, on its last ramp's falling edge). ngspice's temperature limiting
   replaces such a NaN with zero only the first time in a process, and at 70 C the operating
   point often uses that. A smaller step, reltol 1e-5, gmin 1e-11 or the trapezoidal method
   each moved one run past its stall, but none was shown to remove the cause, and more Newton
   iterations (itl4) or trtol 1 did not help. The channel has nodes that nothing ties down in a
   Newton iterate: the ideal test reference into the steering node, and every extracted rppd
   body, which the extraction leaves floating behind 1e15 Ohm. With a 1e12 Ohm shunt on every
   node (``rshunt``, in every configuration's options) all three runs went through at their
   original settings, the count run with no NaN message at all, and the figures of the
   testbenches tried at tt did not change in their printed digits. The testbenches also take
   their reference from a source that, like a real one, cannot drive its output above the
   supply, and the trip, count and DAC testbenches keep a 0.5 ns step limit. The clean-clone
   sign-off of 897d501 then ran its 40 trip, 5 count and 5 DAC runs through, and so did a second
   mismatch draw of the same runs (``signoff sim signoff/fait.toml trip counts dac --seed 2``,
   2026-12-21 11:27 to 11:44 UTC, trip error -0.28 to +0.13 uA).

Dummy units that the channel simulated
   The first bias layout put a ring of sixteen full dummy units (25u/1u, five fingers) around
   its 3 by 3 pair array. The extraction gives every finger its own device, so the extracted
   bias held 137 devices against 20 in the schematic, 80 of them dummies with every terminal on
   ``vss``, and each one is evaluated at every time step of every channel transient. With all
   five blocks extracted a trip run at ff_cold took 433 s, against 318 s with only the bias left
   on its schematic (eight runs sharing eight cores). Each row of the array now ends in a
   one-finger dummy instead, which leaves 63 devices in the extracted bias.

PDK generator cells that fail DRC at small sizes
   At w = 0.15 um and l = 20 um the PMOS generator puts the gate contact's metal1 within
   0.16 um of the drain and source metal (M1.b) and leaves the end contacts under the minimum
   metal areas, and at w = 0.3 and 0.6 um with l = 0.13 um its NMOS and PMOS cells break V1.b,
   M1.b, M2.b and M2.d. The bias draws its start-up pull-up with 90% gate contact coverage and
   grown end metal, and the trim DAC draws its bit inverters without strip vias, wired on
   metal1, with their gate contacts moved out and their gate pads lengthened.

Gate pads at a short finger pitch
   Separate gate pads on 0.13 and 0.2 um fingers sit closer than 0.61 um and broke M1.b
   (44 errors in the first discriminator layout). Those devices are drawn with the generator's
   bars that join every finger's gate pads.

Dummy ties short of the strips
   On the discriminator's 2.5u/0.13u and 5u/0.3u devices the shared dummy tie's metal2 starts
   0.065 um above the strip ends, so the dummy gates floated. LVS saw six extra devices and
   DRC flagged metal2 notches. The discriminator ties its dummies with a metal2 bar that
   reaches down over the strips.

EXTBlock pass on a block without resistors
   ``scripts/extblock.py`` refused any GDS with no rppd body, so the trim DAC and the
   discriminator could not be built. It now adds nothing to such a GDS, and its check still
   holds the count of shapes to the schematic's rppd devices (0 against 0).

Every finger a device, and a sign-off of 44 minutes
   With all five blocks drawn, the clean-clone sign-off took 43.9 minutes on 8 cores (commit
   7eae5e6), against 19.5 before, and a trip run about 350 to 410 s. Magic gives each finger of
   a multi-finger device its own instance, so the channel's five extractions held 335 MOS
   devices, 57 of them dummies, against 114 in the schematics. The channel now simulates each
   extraction after ``scripts/merge_fingers.tcl`` has merged the fingers of each device again
   and dropped the dummies (77 devices, every capacitor kept), and a trip run at ff_cold took
   about 110 s.

Merged devices without pre_layout=0
   The first merged netlists left out Magic's ``pre_layout=0``, so the PDK's model added its own
   overlap and fringe estimates on top of the extracted wiring. The discriminator's rising delay
   at ss_cold and 1.08 V came out at 1.72 ns, against 1.56 ns on Magic's netlist. The merged
   devices now keep ``pre_layout=0`` and give 1.39 ns. The remaining difference from Magic's
   netlist lies in the model, whose parameter set scales its outer fringe capacitance with
   ``1/ng``, so N single-finger instances and one N-finger device are not the same model. The
   merged form describes each device as the schematic does.

Standby current through the post-amplifier tails
   With only the tails' gate ``vbt`` pulled to ground in standby, the two 320u/1u tails still
   conducted through the pairs from the resistor loads, whose gates sit near 0.5 V on the
   detector's dark current. Operating points with ``standby`` held high gave 0.42 uA at tt
   (0.37 uA of it in the tails) and 8.2 uA at ff, 70 C and 1.32 V (6.9 uA in the tails), against
   5 uA allowed. Each tail now stands on a 40u/0.13u footer that opens in standby, and the
   stack of two off devices leaks tens of nA: 0.05 uA at tt and 1.1 uA at the hot fast crossing
   in the same operating points.

Footers that took a tenth of the tail current
   The footers drop about 6 mV at the tails' 400 uA, and that came straight off the tails'
   gate-source voltage, because the tail-bias diode ``xbt`` still stood on ground. The tails
   lost a tenth of their current and the post-amplifier's gain at ss_hot fell from 13.36 to
   12.22 dB on its extracted layout (limit 12 dB). The diode now stands on a 1u/0.13u footer of
   its own, a fortieth of the tails', and the gain came back to 13.49 dB.

Start-up replica in the standby figure
   The start-up testbench estimates the weak pull-up's current with a replica of the kit device,
   and the replica's source sat on the supply being measured, with its gate on ground where the
   real device now has ``sb``. The first standby figure at tt, 0.70 uA, held 0.29 uA of the
   replica's own current. The replica now runs from a copy of the supply and takes a copy of
   ``sb``, and the figure at tt fell to 0.05 uA.

Small switches and the generator's gate pads
   A 0.5u/0.13u transistor drawn by the kit's generator with its default gate contacts fails the
   metal2 spacing rule by itself, because its gate pads come 0.12 um from the source and drain
   strips. The bias and discriminator scripts draw their small standby switches without the
   generator's gate contacts and bring the gate up on metal1 to a via clear of the strips.

Trip point high with a pad on the reference pin
   The testbenches fed ``iref`` from a source with no capacitance. With 0.3 pF on the pin, as a
   bench current through a pad brings, the extracted channel at tt trimmed 1.22 to 1.55 uA high
   over ten mismatch seeds (``signoff sim signoff/fait.toml trip --corner tt`` on commit
   fafce4b, 2026-12-22 05:21 to 05:25 UTC). The off switch's gate sat at half the supply, so
   the parked pin stood a PMOS source-gate voltage above it, 1.12 V at tt, and fell to the
   input's level when the reference came on. That step on the pin's capacitance went into the
   input at every turn-on, and the TIA output overshot its settled step by 14.3% at tt, 23.4% at
   ff_cold, 7.2% at ss_hot and 8.9% at ss_cold (steering testbench on the schematic of that
   commit, 2026-12-22 about 06:05 UTC). The discriminator fired on the overshoot, its hysteresis
   held it, every confirmation window repeated the error, and the search ended about one
   overshoot high. The off switch now has a gate of its own that ``gon`` pulls low while
   ``ref_en`` is low and that rises through two RC sections when it goes high, while the on
   switch's gate falls at once. Both switches are in triode when on, so the pin sits a
   switch's drop above the node it feeds, and the dummy about as far below the input. The pin
   now parks within 11 mV of the input and rises by 18 to 35 mV at turn-on instead of falling. The ``goff`` divider and its standby
   switch went away, and with them that switch's planted fault, whose place for the standby row
   a planted fault on the ``vbl`` pull-up takes. The trip, count, wake and pulsed-dark
   testbenches keep the pad, and the steering testbench holds the overshoot and the step at the
   sample.

Stall at a discriminator edge after the steering change
   The first trip runs of the new steering went through at ss_hot, ss_cold and ff_cold, but one
   of the ten at tt (seed 6) stopped with "timestep too small" at 4.562 us, in a main npn of
   the TIA, 15 ns into a window while the discriminator regenerated (``signoff sim
   signoff/fait.toml trip``, 2026-12-22 05:56 to 06:13 UTC). It is the stall of an npn's
   self-heating node receiving NaN, met before at other edges, and the run stalled the same way
   without ``noopiter``. With a 0.4 ns step limit in place of 0.5 ns in the trip testbench, the
   same run went through, and so did all 40 trip runs (2026-12-22 06:14 to 06:35 UTC, trip error
   -0.10 to +0.21 uA), with the count, wake and pulsed-dark runs at their 0.5 ns.
