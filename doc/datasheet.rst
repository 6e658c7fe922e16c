FAIT photon-pulse readout channel
=================================

FAIT reads a silicon photomultiplier in a swallowable autofluorescence capsule. Each photon burst
(a current pulse of a few to tens of uA, 1 ns rise and 10 ns decay, from a 2 pF detector through
a 0.3 pF pad) becomes one CMOS count pulse, and smaller pulses, leakage and noise give none. The
channel is built in IHP SG13G2 and runs from 1.08 to 1.32 V over 0 to 70 C. It sets its own
threshold to 10 uA at every power-up.

Signal path
-----------

The input device is an npn13G2, eight single-emitter units with Nx = 8 in all, in a
common-emitter shunt-feedback TIA. It runs at about 0.6 mA, a low current density, so its Vbe
stays near 0.81 V at 0 C and the PMOS current-source load keeps about 0.27 V of headroom at
1.08 V. The feedback is a 5 kOhm rppd resistor shunted by a 55 fF MIM capacitor, which sets the
closed-loop pole. There is no emitter follower, and the output rests one Vbe above ground.
Photocurrent flows into ``in`` and pulls ``out`` down by Ipeak Rf (about 100 mV for a 20 uA
pulse).

A replica TIA in the same cell has a 2.3 pF MIM dummy at its input in place of the detector and
pad, so both loops have the same dynamics, and it receives the bias block's 10 uA ``ithr``. Its
output, 50 mV below the main TIA's, reaches ``ref`` through a 20 kOhm and 10 pF low-pass (two
5 pF MIM units). Its 0.2 us time constant lets ``ref`` settle within the calibration's start
wait from a cold start, and its kT/C noise is 20 uV whatever the resistor. At the trip point both
post-amplifier inputs sit at the same level.

The post-amplifier has two resistor-loaded NMOS differential stages (30u/0.5u and 20u/0.5u
pairs, 1.07 kOhm rppd loads, 0.4 mA tails each). The tails are 320u/1u devices on a gate of
their own, a local mirror at a fortieth of their current. At the bias block's ``vbn`` density
their Vdsat was 0.23 V at ss_hot, more than the 0.18 V that the first tail had there, so it sat
in triode. Now each tail has at least 78 mV above its Vdsat at every corner (104 mV at the hot
low-supply crossing), from the tails' operating points in schematic runs of the zt testbench
(2026-12-21, about 08:45 UTC), and the first stage's common-mode gain, about 0.14, shows on the
extracted netlist that the tail stays in saturation. The trim DAC injects at the first-stage
outputs ``s1p`` and ``s1n``. The discriminator is an NMOS pair with a cross-coupled PMOS load
for about 90 mV of hysteresis at its input, a self-biased mirror stage that compares the two
load currents and swings rail to rail at any supply, and a CMOS inverter. Its output reaches the
logic and the ``count`` pin through ``sg13g2_buf_1`` cells.

Bias
----

A beta multiplier with its 1:8 NMOS pair near weak inversion makes a current that is PTAT over
an rppd resistor (5 uA in the core, mirrored to 10 uA units). An NMOS cascode holds the pair's
drains so that the current moves less than 1% over the supply range. A weak start-up branch
pulls ``vbp`` down until the core conducts, and is off once it does. The TIA loads take their
gate voltage from a local short-channel mirror behind a 50 kOhm and 2.4 pF filter, so reference
noise stays out of the input.

Threshold calibration
---------------------

After reset the logic holds ``dark`` high and waits 128 cycles of the 50 MHz clock (2.56 us) at code
10000 for the bias and the replica filter to settle. It then tries each trim bit from the MSB down.
For each trial the new code is written and the reference stays off for 8 cycles, so that the DAC
settles and the discriminator starts low. The reference then comes on for a window of 7 cycles. It
reaches the input through a PMOS steering pair. When ``ref_en`` rises, the on switch's gate falls at
once, while the off switch's gate rises through two RC sections (50 kOhm and 0.47 pF, then 58 kOhm
and 0.47 pF), so both switches conduct before either opens and the current moves across as the off
gate passes about 0.3 V. When off, the reference flows into a diode-connected npn13G2 with 2 kOhm in
series. Both switches are in triode when on, so ``iref`` sits 22 to 37 mV above the node that it
feeds, and the dummy sits about as far below the input. The pin is therefore within 11 mV of the
input's level while parked and rises by 18 to 35 mV at turn-on, charged by the reference, so a pad's
capacitance on the pin gives the input no charge. The reference is half on 26 to 35 ns after
``ref_en`` rises and within 1% of its value by 39 to 63 ns, and the TIA output's step overshoots its
settled value by 0.4% at most, so the discriminator cannot latch on a transient (steering testbench
with 0.3 pF on ``iref``, extracted channel at the four corners, the sign-off of commit b5cb6d1). The
discriminator output is sampled 5 cycles (100 ns) after the window opens, and the logic reads that
sample through its two-flop synchroniser on the window's last edge.

A trial whose window does not fire keeps its bit at once, because the threshold is still above
the reference and a higher code moves it down. A trial that fires is confirmed before its bit is
cleared. The reference goes off for 2 cycles, long enough for the discriminator to release, and
comes on for another window, and the bit is cleared only when seven windows in a row fire. The
confirmation is there for the detector's dark counts. The specification's detector carries its
dark current as single-photon pulses of 20 uA peak, 1 ns rise and 10 ns decay, 2.1e-13 C each,
so its 0.1 uA at 0 C is 0.48 Mcps, its 0.24 uA at 27 C is 1.2 Mcps, about 0.34 uA at 37 C (in
the body) is 1.6 Mcps and its 1 uA at 70 C is 4.8 Mcps. A pulse that lands in a window fires the
discriminator, which the reference then holds until the sample. Clearing a kept bit that way
moves the threshold by several steps, for example from code 22 to 15 (+2.6 uA). A dark pulse can
only make a window fire, never keep it quiet, so a quiet window needs no confirmation.

The number of windows is sized to 4.8 Mcps. On the channel model, whose reference is half on 36 ns
after ``ref_en`` rises, a window is exposed to dark pulses for about 85 ns, from about 18 ns after
it opens, where a pulse's tail bridges the reference's ramp, to the sample at 100 ns, so one is hit
with a chance of about 0.33 at 4.8 Mcps. A kept bit is lost only when all its windows are hit, which
with seven windows is 0.33^7, or 4e-4 a trial. The channel's reference is half on 34.5 ns after
``ref_en`` at ss_hot, the corner at 70 C where the dark counts are highest, and up to 8 ns earlier
at the other corners (26.2 ns at ff_cold), where the dark counts are four to ten times lower. Each
cleared bit costs six more windows (54 cycles) than a single sample would. The record of
calibrations under dark counts (section Calibration logic) shows the rate.

The search ends with the threshold between 0 and 1 step above 10 uA. Two final codes get one more
trial. A search that ends at 00000 tries 00000 again, and fails if that fires and is confirmed (a
discriminator stuck high, or an offset past that end of the range). A search that ends at 11111
tries 11111 again with the half-unit cell already moved, and fails unless that fires and is
confirmed (an open reference, or an offset past the other end). If it fires, the threshold is
within half a step of 10 uA and the channel is released.

The ``dac`` testbench gives the code range as the input currents at which the post-amplifier's
output crosses zero. At the four corners that is 11.9 to 15.4 uA at code 00000 and 3.0 to 5.0 uA at
code 11111 with the half-unit cell moved (sign-off of commit b5cb6d1). The channel fires, and the
calibration reads its trials, half the discriminator's hysteresis above the zero crossing, which is
1.6 to 2.2 uA at the input (``model`` testbench, same run). Nominally, code 00000 therefore fires at
13.5 uA or more and code 11111 with the half-unit cell moved at 6.7 uA or less, which leaves at
least 3.3 uA on either side of 10 uA for the channel's offsets at these corners, and the 40
calibrations of the trip testbench (ten mismatch seeds a corner) all released the channel with its
trip point within 0.21 uA of 10 uA. The margin is smaller at the hot crossings of the ranges, where
code 11111 with the half-unit cell moved crossed zero at up to 5.7 uA (``doc/crossings.rst``, two
mismatch samples each), so by the same rule it fires near 8 uA there and leaves about 2 uA against
a high offset.

After the last trial the reference stays off for 8 more cycles with ``dark`` high, which covers
the discriminator's release and the small kick that the reference's turn-off gives it. Then
``dark`` falls, ``ready`` rises, and ``half`` moves the DAC's half-unit cell to the other side,
which lowers the threshold by half a step and centres the quantisation error. On a failure
``cal_fail`` rises as the failed check's last window ends. The reference is then off, ``ready``
stays low and ``dark`` stays high, so the channel is never released with a wrong threshold. The
``count`` pin is the discriminator output through an ``sg13g2_and2_1`` gated by ``ready``, so a
counter downstream sees none of the trials, and none of a failed channel's output.

.. list-table:: Calibration sequence (50 MHz clock)
   :header-rows: 1

   * - Step
     - Cycles
     - ``ref_en``
     - ``dark``
     - ``ready``
   * - Reset synchroniser
     - 2
     - low
     - high
     - low
   * - Start wait at code 10000
     - 128
     - low
     - high
     - low
   * - Trial: code settles
     - 8
     - low
     - high
     - low
   * - Trial: window, sampled 5 cycles after it opens
     - 7
     - high
     - high
     - low
   * - Confirmation of a fired window: gap, then window
     - 2 + 7
     - low, then high
     - high
     - low
   * - After the last trial
     - 8
     - low
     - high
     - low
   * - Released (``half`` high)
     -
     - low
     - low
     - high
   * - Failed (``cal_fail`` high)
     -
     - low
     - high
     - low

A trial therefore takes 15 cycles when it stays quiet and 69 when it fires, and each window that
a dark pulse fires in a quiet trial adds 9. The length of a calibration depends on its code, so
nothing downstream may assume a fixed release time. The trip and count testbenches start their
trimmed windows from the rise of ``ready``. Counted in clock edges from the reset release, a
channel with z cleared bits (1 to 4) is released on edge 213 + 54z. The table gives each length as
edges times 20 ns, and the first edge comes up to one cycle after the release.

.. list-table:: Calibration length from the reset release
   :header-rows: 1

   * - Case
     - Windows
     - Cycles
     - Time
   * - Released, fastest (one bit cleared: codes 15, 23, 27, 29, 30)
     - 11
     - 267
     - 5.34 us
   * - Code 11111, released by its check
     - 12
     - 282
     - 5.64 us
   * - Released, four bits cleared (codes 1, 2, 4, 8, 16)
     - 29
     - 429
     - 8.58 us
   * - Released, slowest without dark counts (code 00000, its check quiet)
     - 36
     - 498
     - 9.96 us
   * - Released, slowest with dark counts (every trial takes seven windows)
     - 42
     - 552
     - 11.04 us
   * - Failed at 11111, without dark counts
     - 6
     - 220
     - 4.40 us
   * - Failed at 00000
     - 42
     - 544
     - 10.88 us

In the logic testbench the reset is released 10 ns before a clock edge. ``ready`` rose 5.33 us after
the release for code 15, 5.63 us for code 11111 and 9.95 us for code 00000, and ``cal_fail`` 4.39 us
and 10.87 us after it for offsets past either end, each within 1 ns of the edge that the sequence
gives (``logic`` bench in the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC).

The threshold is trimmed with the detector's dark leakage flowing, so that leakage is trimmed out
with the offsets. After the calibration the PTAT bias moves ``ithr`` and the DAC together, and
the threshold drifts with temperature (section Drift after trim). The capsule is therefore
recalibrated, by a reset or a standby cycle, once it has reached body temperature.

Standby
-------

A capsule runs its optics for a few milliseconds at a time, so the channel has a ``standby``
input that turns every analog current off. ``standby`` is a CMOS input at the supply's level,
high for standby. It reaches the blocks through a kit buffer (``sb``) and a kit inverter
(``sbb``), and the logic through its own input buffer.

In standby the bias pulls ``vbp`` to the supply and ``vbn`` and its core gate to ground, and
holds its start-up node low with the start-up pull-up off, so every mirror that follows them
carries nothing. Nodes with large capacitance that would otherwise decay through their own
diodes are pulled to the rail that turns their mirror off: the TIA loads' gate ``vbl`` to the
supply, the post-amplifier tails' gate ``vbt`` to ground. The reference steering draws nothing
of its own, because its gates follow ``ref_en``, which the logic holds low. Each post-amplifier
tail stands on a
40u/0.13u footer that turns off, because the tails alone leaked through the pairs from the loads
(0.37 uA at tt and 6.9 uA at ff, 70 C and 1.32 V, from operating points of the schematic with
standby held high, 2026-12-21 about 19:50 UTC); the tail-bias diode stands on a footer a
fortieth of that size, so the tails keep their current in normal operation. The discriminator's
``decision`` node is pulled to the supply, which holds ``disc`` and ``count`` low. Pulled to
ground it would raise ``disc`` before ``ready`` falls, and ``count`` would carry a false pulse.
The reference input ``iref`` belongs to the system, which turns it off in standby.

The logic takes ``standby`` as a second reset into its reset synchroniser. ``ready`` falls, ``dark``
rises, ``ref_en`` falls and the code returns to 10000 as soon as ``standby`` rises, and when it
falls the whole calibration runs again from its start wait. The release after a wake therefore comes
as late after the fall of ``standby`` as a cold start's after the reset release. The system stops
``clk`` while ``standby`` is high and starts it again before ``standby`` falls. The standby figures
hold under that condition, because the routed logic would draw about 115 uA from a running 50 MHz
clock (``report_power`` at the typical Liberty with default activity, in the flow's figures of the
sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC).

.. list-table:: Standby (the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC, extracted channel)
   :header-rows: 1

   * - Figure
     - Target
     - Result
   * - Supply current in standby, tt (analog channel and the logic's buffers, from a transient)
     - 1 uA or less
     - 0.049 uA
   * - Supply current in standby, every corner
     - 5 uA or less
     - 0.069 uA at ss_hot (0.008 to 0.069 uA)
   * - Supply current in standby, ff at 70 C and 1.32 V
     - 5 uA or less
     - 0.92 uA
   * - Logic leakage, an estimate from the kit's Liberty (typical 1.2 V 25 C; slow 1.35 V 125 C)
     - reported
     - 47 nA and 201 nA
   * - Bias settled after ``standby`` falls
     - 1 us or less
     - 0.24 us at ss_cold (0.15 to 0.24 us)
   * - From ``standby`` falling to ``ready``, less the cold start's time from the reset release
     - 1 us or less
     - -0.008 us at every corner
   * - Counts after a wake, twenty 20 uA and ten 5 uA pulses
     - 20 and 0, every corner
     - 20 and 0 at every corner
   * - Rising edges on ``count`` from ``standby`` rising to the wake's ``ready``
     - none
     - 0 at every corner
   * - Replica reference at the wake's first trial, less its settled value
     - within 0.5 mV
     - -0.060 mV at ss_hot (-0.060 to -0.020 mV)

The switches sit on bias nodes and in the post-amplifier's tails, so the channel's figures in
normal operation were compared with the sign-off before standby (commit 484b7e9, 2026-12-21
18:19 to 18:35 UTC): the transimpedance at ss_hot moved from 87.9 to 88.0 dBOhm, the bandwidth
from 285 to 284.8 MHz, the trimmed trip point's range from -0.28 to +0.14 uA to -0.31 to
+0.13 uA, the discriminator's rising delay from 1.39 to 1.40 ns, and the TIA's phase margin, the
input noise and the power at tt stayed at 67.3 deg, 45.6 nA rms and 2.92 mW.

The standby current is taken from a transient, over the last microsecond of a 4 us standby after
a cold start (``startup`` testbench), never from an operating point. The wake testbench
(``benches/wake.sp``) calibrates from a cold start, puts the channel in standby 0.418 us after
``ready`` rises, 18 ns after the fifth of eight 20 uA pulses, keeps it there for 2 us with three
pulses just after standby rises and three more 1 us into it, wakes it with three pulses 0.5 us
and three 1.5 us into the start wait, and counts the usual trains after the wake's release.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``in``
     - input
     - Detector, through its pad
   * - ``iref``
     - input
     - 10 uA reference current, sourced into the pin through a pad of up to 0.3 pF, used during
       calibration only
   * - ``clk``
     - input
     - 50 MHz calibration clock
   * - ``rst_n``
     - input
     - Power-on reset, low until the supply is up
   * - ``standby``
     - input
     - High to turn every analog current off and hold the logic at its start; the calibration
       runs again when it falls. The system stops ``clk`` and the reference while it is high.
   * - ``count``
     - output
     - One pulse per detected photon burst, held low until ``ready`` rises
   * - ``ready``
     - output
     - High once the threshold is trimmed and the channel is released
   * - ``dark``
     - output
     - High while the detector must be held dark, and on after a failed calibration
   * - ``cal_fail``
     - output
     - High when calibration could not place the threshold. ``ready`` then stays low, so
       ``count`` stays gated.

Inside the channel the calibration logic ``fait_cal`` drives the analog blocks through
``sg13g2_buf_1`` cells and reads the discriminator through another.

.. list-table:: Calibration logic ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``, ``rst_n``
     - input
     - The channel's clock and power-on reset. Reset is asserted at once and released on a
       clock edge through a two-flop synchroniser.
   * - ``standby``
     - input
     - A second reset, high in standby, through the same synchroniser as ``rst_n``
   * - ``disc``
     - input
     - Discriminator output, asynchronous, taken through a two-flop synchroniser
   * - ``trim[4:0]``
     - output
     - Trim DAC code, 10000 during reset and the start wait
   * - ``half``
     - output
     - Moves the DAC's half-unit cell, which lowers the threshold by half a step. Rises with
       ``ready``, or for the check of code 11111.
   * - ``ref_en``
     - output
     - Steers the 10 uA reference onto the input
   * - ``dark``
     - output
     - High until the channel is released
   * - ``ready``
     - output
     - High once the code is final and checked
   * - ``cal_fail``
     - output
     - High when the search ended at 00000 and the reference still fired there, or ended at
       11111 and the reference did not fire with the half-unit cell moved

Characteristics
---------------

Every row of the sign-off is listed below with its worst figure, the corner where it falls, and the
range over the runs, from the reports of the sign-off of commit b5cb6d1 (``make signoff``,
2026-12-22 06:36 to 06:58 UTC), which ended in SIGNOFF PASS for all six configurations. The
channel's rows ran at tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_cold
(1.32 V, 0 C), with ten mismatch seeds a corner for the trip point. In the Source column, the
extracted channel means all five blocks as extracted netlists (capacitance only, parallel fingers
merged), with only the runs between blocks estimated and the logic's buffers as the PDK's cell
netlists. signoff's own report words the rows of a configuration of kind models as met "on the
schematic" whatever it simulates; the netlists that it read are the merged extractions, which its
report lists among its inputs. The logic's rows stand at one corner because they carry their own:
the flow times its slow and fast corners, and the logic testbench runs against the model's card. The
matched-net rows stand at one corner because extracted capacitance does not depend on it.

.. include:: characteristics.rst

At the eight crossings of the ranges (``doc/crossings.rst``, ``make crossings`` at commit cb3f7a2 on
the channel with all five blocks extracted and merged, 2026-12-21 18:40 to 19:00 UTC) every row was
met: the trip point after calibration stayed within 0.42 uA, and all 32 count runs counted 20 and 0.
That run came before standby, the seven windows and the present reference steering, and was not
repeated. Of the crossings, the hot low-supply one (ff with low-end passives at 70 C and 1.08 V)
stands as rows of the sign-off, where the DAC step reaches 0.42 uA and the first post-amplifier
stage's common-mode gain is 0.128, and the hot fast one (ff with low-end passives at 70 C and 1.32
V) holds the standby current.

.. image:: zt.png

.. image:: noise.png

.. image:: counts.png

Layout
------

Each of the five analog blocks is drawn by its own Magic script in ``layout/`` from the PDK's
device generators, and every row above runs on the five extracted netlists (capacitance only).
Only the runs between the blocks keep their estimates, in the top level's ``fait_wires``, until
the channel is drawn as one macro. The scripts share one file of drawing primitives,
``layout/lib.tcl``: painting a rectangle or a wire, a via or a via stack, placing a generator
device and reading its size, MOS strip and gate positions, ties, pins and labels, and the
centroid of a group of devices. Positions follow from the devices' sizes, so that a changed size
moves its neighbours.

Magic gives every finger of a multi-finger device an instance of its own, so the five
extractions held 335 MOS devices against 114 in the schematics, 57 of them dummies with every
terminal on one net, and every transient of the channel evaluates each one at every step. The
channel's configuration therefore simulates each block's Magic extraction after
``scripts/merge_fingers.tcl`` (``make extracted``) has merged the fingers that share their gate,
bulk, source and drain nets, length and finger width into one device with the summed width,
junction areas and perimeters and the finger count as ``ng``, and has dropped the dummies,
which leaves 77 devices. Every
capacitor of the extraction is kept, signoff matches the merged netlist against the schematic,
and the PDK draws a merged device's mismatch from its total area, as it does for the schematic's
own multi-finger devices. The blocks' own configurations simulate Magic's netlist as it is.
The two forms are not the same model: the PDK's parameter set scales its outer fringe
capacitance with 1/ng, so Magic's single-finger instances carry more device capacitance than
the N-finger devices of the schematic. The discriminator's rising delay at ss_cold and 1.08 V,
for example, is 1.56 ns on Magic's netlist and 1.39 ns on the merged one (``doc/failures.rst``),
so the blocks' own delay and settling rows are the more pessimistic of the two.

The extraction holds no resistance and the PDK draws each device's mismatch wherever it sits, so
no DC row can see a placement error. The matching is therefore checked where it is made: each
script computes the centroids of its matched groups from its own placement and stops before it
writes any GDS when one is off by more than the tolerance it states. Every drawn block also has a
configuration of its own (``signoff/NAME.toml``) with DRC, LVS and one row on that block alone
that its wiring can move.

.. list-table:: Drawn blocks (``make layout`` and ``signoff run signoff/NAME.toml``, the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC)
   :header-rows: 1

   * - Block
     - Area (um2)
     - Matched groups checked by the script (tolerance, offset printed)
     - Own row (worst of the four corners)
   * - TIA
     - 22,031
     - replica npn units against the main ones (0.001 um, 0.0000)
     - loop phase margin with the detector, pad and post-amplifier load, 66.7 deg at ff_cold (at least 50)
   * - Post-amplifier
     - 2,479
     - the cross-quad's two halves (0.001 um, 0.0000)
     - differential gain at 1 MHz, 13.5 dB at ss_hot (at least 12)
   * - Bias
     - 3,085
     - the eight ``xn2`` units against ``xn1`` (0.005 um, 0.0000)
     - settling from 1 and 100 us supply ramps, 0.065 us at ss_hot (at most 1)
   * - Trim DAC
     - 2,030
     - each bit against the array's centre (0.005 um, 0.0000), the half-unit cell (one row
       pitch, 4.34 um)
     - settling after the MSB code step, 2.53 ns at ss_cold (at most 160)
   * - Discriminator
     - 1,068
     - the input pair's halves, the two diodes and the two cross-coupled devices (0.001 um,
       0.0000)
     - rising delay at 1.08 and 1.32 V, 1.56 ns at ss_cold and 1.08 V (at most 2)
   * - Channel
     - 30,694 (sum of the five blocks)
     -
     -

The TIA's sixteen npn units sit in a 4 by 4 common-centroid array (rows ABBA, BAAB, BAAB, ABBA,
A main and B replica) inside a ring of twenty dummies, with the two PMOS loads and the two Rf and
Cf pairs placed symmetrically beside it. Each active row has two metal2 tracks above it for the
collectors and two below it for the bases, with grounded metal2 shields between them. Main and
replica take the inner tracks (1.85 um from the units) and the outer ones (2.95 um) in turn, row
by row, so ``out`` and ``rout``, and ``base`` and ``rbase``, each run twice inside and twice
outside and see the same neighbours. ``rout`` leaves its bus on metal4 and drops on metal3 to the
20 kOhm filter resistor, and ``out`` leaves on the mirror image of that run to its pin, so that
the two collector nets carry the same wiring outside the array too. The shields keep the
coupling from ``out`` to ``rout`` under 1 fF. The MIM capacitors (the two 5 pF filter units, the
2.3 pF detector dummy, the 2.4 pF load-gate filter and the two 0.47 pF capacitors of the
steering's off gate) surround the core, and they set the cell's size of about 135 by 164 um
(22,031 um2).

The post-amplifier is drawn in rows, each tail beside the stage that it feeds. The first tail
(320u/1u, 32 fingers of 10 um) runs along the bottom of the cell, and the first pair sits
directly above it as a cross-quad of four 15u/0.5u units of three fingers each (rows D A B D and
D B A D, D a dummy with every terminal on ``vss``). Beside the cross-quad are the second pair
(two 20u/0.5u devices of four fingers) and the tail bias: ``xbn`` on ``vbn``, the pmos mirror
``xbp`` and ``xbq`` in their own n-well with an ntap on ``vdd``, and the diode ``xbt``, whose
node ``vbt`` is strapped to the gate rows of both tails. The second tail lies above the second
pair, and the four rppd loads sit side by side at the top, behind a substrate strip. The tail drains face the pairs, so ``t1`` reaches both
rows of the cross-quad with one 14 um strap and ``t2`` reaches the second pair with a 9 um one.

The first-stage outputs ``s1p`` and ``s1n`` swap their two tracks between the rows, so each runs
once beside the gate line of its own pair half and once beside ``t1``. Their straps leave the
cross-quad with the ``t1`` strap between them, and the nearer load goes to the farther strap, which
evens out the lengths of the two nets. The ``inp`` gate lines span the whole row, as the ``inn``
plate between the rows does, so that each output's outer track runs beside the same length of its
own half's gate. The cell is about 50 by 50 um (2,479 um2) with the standby footers, of which the
two tails take 38%. Its own configuration (``signoff run signoff/postamp.toml``, the sign-off of
commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC) passed DRC and LVS, caught the planted missing via by
LVS, and gave a differential gain at 1 MHz of 13.5 to 16.3 dB over the four corners, lowest at
ss_hot (at least 12 dB is required). The extraction holds 336 fF of wiring capacitance, most of it
on ``vss``, the footers' source plates and the tails' gate rows.

The bias pair is a 3 by 3 array of 25u/1u units of five fingers, with ``xn1`` at the centre and
the eight ``xn2`` units around it, and each row ends in a one-finger dummy with every terminal on
``vss``. A first layout had a ring of sixteen full dummy units, which the extraction turned into
80 devices that every channel transient evaluated at every step (``doc/failures.rst``). The script computes the centroid of the ``xn2`` units from its own
placement and stops before it writes the GDS if that lies more than 0.005 um (one grid step)
from the centre of ``xn1``. It prints 0.0000 um. Each row of units has metal3 tracks for
``n2d``, the ``xn1`` drains (``nc``), ``src`` and ``vss``, with the ``nc`` gate line over the top
pads, and metal4 straps right of the array join the rows. The 48 um rppd stands beside the
straps with ``src`` at its lower head and ``vss`` at its upper one. The column on the right holds
the cascode ``xncas`` and the small NMOS at the bottom, the PMOS row and the long pull-up ``xps``
in one n-well above them, and the 10 by 10 um MIM capacitor on top. Every PMOS drain strip
carries a metal4 lane down to the NMOS that it meets, and ``vbp``, ``vbn`` and ``ithr`` leave on
their lanes at the top edge, ``vdd`` on metal3 at the right edge and ``vss`` at the left. The
cell is about 60 by 51 um (3,085 um2), and the resistor sets its height.

The start-up testbench reads the currents of ``xnk`` and ``xps`` from replicas, because
extraction renumbers the devices of the bias. Each replica is the kit device at the same size in
the testbench, with its terminals driven by copies of the bias node voltages, and loads no node
of the bias. On the schematic at tt the replicas give the same figures as the devices
themselves did (0.245 nA in ``xnk``, 288 nA in ``xps``, settling 0 us). The deck includes the
other four schematics, so the same file runs in the channel's configuration and in
``signoff/bias.toml``, where only the bias is extracted.

Its own configuration (``signoff run signoff/bias.toml``, the sign-off of commit b5cb6d1, 2026-12-22
06:36 to 06:58 UTC) passed DRC and LVS and ran the start-up testbench on the extracted cell at the
four corners, with supply ramps of 1 us and 100 us. The bias settled within 2% of its final current
at most 0.065 us after the supply reached 90% (at most 1 us is required). Where it had settled
before the supply reached 90%, the testbench gives 0.

.. list-table:: Bias settling after the supply reaches 90%, extracted cell (same run)
   :header-rows: 1

   * - Corner
     - 1 us ramp (us)
     - 100 us ramp (us)
   * - tt
     - 0
     - 0
   * - ss_hot
     - 0.065
     - 0
   * - ss_cold
     - 0.062
     - 0
   * - ff_cold
     - 0
     - 0

The extraction holds 181 fF of wiring capacitance, much of it on ``nc``, which runs over
the whole array. The bias adds no pair to the ``matched`` testbench, because its 1:8 ratio is set at
DC and its two branches carry unequal loads by design.

Magic writes the rppd bodies without EXTBlock (111/0), and its mask-hint property for that layer
gave a GDS that changed with the environment of the build. ``make layout`` therefore draws
EXTBlock after Magic with a KLayout pass (``scripts/extblock.py``). The pass finds each rppd body
as PolyRes under SalBlock and pSD, removes any EXTBlock already there, and draws one box over the
resistor's poly grown by 0.18 um and its SalBlock. The build then fails, and deletes the GDS,
unless every body has its own shape and the number of shapes equals the number of rppd devices
in the block's schematic (seven in the TIA, four in the post-amplifier, one in the bias).

The extracted TIA holds every device of the schematic, the twenty dummy npns with all terminals
on ``vss`` (LVS drops them), and the wiring capacitance of each net. The npns carry only their
emitter count, so the PDK's self-heating is on in every one of them, as it is in the schematic.
The ``matched`` testbench (``scripts/matched_caps.tcl``) sums the extracted capacitance of each
matched net, and project rows hold the second net of each pair within 5% of the first.

.. list-table:: Extracted capacitance of the matched nets (``matched`` bench, the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC)
   :header-rows: 1

   * - Pair
     - First net (fF)
     - Second net (fF)
     - Ratio, second over first
   * - ``out``, ``rout`` (TIA)
     - 53.9
     - 54.0
     - 1.0007
   * - ``base``, ``rbase`` (TIA)
     - 38.1
     - 38.1
     - 0.9996
   * - ``s1p``, ``s1n`` (post-amplifier)
     - 17.7
     - 17.8
     - 1.003
   * - ``iop``, ``ion`` (trim DAC)
     - 7.01
     - 7.17
     - 1.023
   * - ``left``, ``right`` (discriminator)
     - 24.5
     - 24.5
     - 0.9996
   * - ``inp``, ``inn`` (discriminator)
     - 6.03
     - 6.19
     - 1.026

In the earlier layout of commit 579bf65, with the main tracks always inside, ``signoff extract``
gave ``out`` 46 fF against 62 fF on ``rout``, and ``base`` 32 fF against 44 fF on ``rbase``.
About 15 fF was estimated for ``out`` before the cell was drawn.

.. image:: tia_layout.png

.. image:: tia_array.png

.. figure:: postamp_layout.png

   The post-amplifier, bottom to top: first tail with its footer, cross-quad with the second
   pair and the tail bias, second tail with its footer, loads (``scripts/layout_png.py``, layout
   of commit a7f742c).

.. figure:: postamp_quad.png

   The cross-quad with its alternated output tracks, between the two tails (layout of commit
   f0723a0, 2026-12-21 09:13 UTC; the cross-quad has not changed since).

.. figure:: bias_layout.png

   The bias: the pair array with its end dummies, the rppd, and the column with the cascode,
   the start-up devices, the PMOS row and the MIM capacitor, with the standby switches under the
   substrate strip and above ``xp2`` (``scripts/layout_png.py``, layout of commit a9bda90).

.. figure:: bias_array.png

   The pair array, ``xn1`` at the centre of the eight ``xn2`` units, with the one-finger
   dummies at the row ends (layout of commit 80ec95d; the array has not changed since).

The trim DAC's 31 unit sources (1u/3.5u, each its own instance) and the half-unit cell (1u/7u)
sit in one array of five rows inside a ring of dummies, every dummy with all its terminals on
``vss``. Each bit is mirrored about the centre column and about the centre row, with bit 0 alone
at the centre, so every bit's centroid falls on the centre. The rows read from the bottom as
follows (a digit is a unit of that bit, ``h`` the half-unit cell, ``d`` a dummy unit and ``D`` a
dummy of the half-unit's size)::

    d d d d d d d d d d
     d 4 3 4 d 4 3 4 d
    d 3 4 2 D 2 4 3 d
     d 4 4 1 0 1 4 4 d
    d 3 4 2 h 2 4 3 d
     d 4 3 4 d 4 3 4 d
    d d d d d d d d d d

The half-unit cell cannot share the centre with bit 0, so we put it one row (4.34 um) above it,
with a dummy of its size in the mirrored place below. The script computes each centroid from its
own placement and stops before it writes any GDS when a bit is more than one 5 nm grid step off
the centre, or the half-unit cell more than one row pitch. All five bits come out at 0.0000 um.

Every row has ``vbn`` on the bottom gate pads and ``vss`` across the sources, and each drain
rises on metal4 to its own bit's metal3 track above the row. A tail track starts at the row's
left end whatever units it serves, and the six tail straps beside the array are all of one
length, so a tail's wiring grows with the number of rows it holds. The steering pairs and the
bit inverters form a column to the right of the straps, one row per bit. The two sources of a
pair meet on a bridge in the middle, and ``ion`` and ``iop`` leave from the outer strips onto two
straps of equal length that run up to the top edge, because the DAC must load both
first-stage outputs of the post-amplifier alike. The bits come in on metal3 at the right edge,
``vbn`` at the bottom and ``vss`` on the left. The block is about 67 by 30 um (2,030 um2).

.. list-table:: Extracted wiring capacitance of the trim DAC (``signoff extract signoff/trim_dac.toml``, commit e7b99f9)
   :header-rows: 1

   * - Net
     - fF
   * - ``iop``
     - 7.01
   * - ``ion``
     - 7.17
   * - ``t0``, ``t1``, ``t2``, ``t3``, ``t4``
     - 15.9, 21.6, 33.4, 59.3, 67.6
   * - ``th``
     - 16.9

The ratio of ``ion`` to ``iop`` is 1.023. The DAC's own configuration (``signoff run
signoff/trim_dac.toml``, commit e7b99f9, 2026-12-21 15:40 UTC, 37 s) passed DRC and LVS, caught
the planted unit wired to the wrong bit by LVS, and met its one row. That row steps the code from
01111 to 10000 and back through the logic's output buffers, with the input held halfway between
the two codes' trip currents, and times how long the post-amplifier's differential output takes
to stay within a tenth of the step (one LSB, about 0.3 uA at the input) of its final value. The
logic allows 8 cycles of its 50 MHz clock (160 ns) for this.

.. list-table:: Settling after the MSB code step, extracted trim DAC (same run)
   :header-rows: 1

   * - Corner
     - Step at the output (mV)
     - Settling, worst direction (ns)
   * - tt
     - 9.28
     - 2.11
   * - ss_hot
     - 8.95
     - 2.40
   * - ss_cold
     - 7.84
     - 2.54
   * - ff_cold
     - 9.67
     - 1.90

.. figure:: trim_dac_layout.png

   The trim DAC: the unit array on the left, the tail straps, then the steering pairs and the bit
   inverters (``scripts/layout_png.py``, commit e7b99f9).

.. figure:: trim_dac_array.png

   The unit array with its tail tracks above each row (same GDS).

The discriminator is drawn about one vertical axis. The tail (16u/1u in eight fingers) lies
along the bottom, centred on the axis, and the input pair sits above it as a cross-quad of four
5u/0.3u units (rows D A B D and D B A D, A ``inp`` and B ``inn``, D a dummy on ``vss``), each
side split into two instances in the schematic. The NMOS mirror of the single-ended stage comes
next, and the PMOS row lies on top in its own n-well and ntap ring: a dummy, the diode, the
cross-coupled device and the source device of one side, and the same row turned half a turn for
the other side, so the two halves are point-symmetric about the row's centre. ``left`` runs along
the top gate pads of that row and ``right`` along the bottom ones, so the cross-coupling needs no
crossing, and below the row everything that carries ``left`` or ``right`` is a mirror image about
the axis. The short fingers (0.13 and 0.2 um) are drawn with the generator's bars that join their
gate pads, because separate pads that close break M1.b. The inverter sits at the right end.
``inp`` and ``inn`` enter on metal4 at the bottom edge, ``vbn`` on metal3 at the left edge, and
``out`` leaves on metal3 at the right edge. The block is about 1,068 um2.

Drawn, the discriminator is slower than its schematic, because each of ``left`` and ``right`` now
carries about 24 fF of wiring, half of it to ``vdd``. Its own configuration (``signoff run
signoff/discriminator.toml``, the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC) passed
DRC and LVS and met its delay row at every corner and both supply ends.

.. list-table:: Discriminator rising delay for a 0.6 V differential step through 1.2 kOhm (extracted with the standby switch, the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC; schematic, commit 8b27de4 without the wire estimates and the switch)
   :header-rows: 1

   * - Corner
     - 1.08 V, extracted (ns)
     - 1.32 V, extracted (ns)
     - 1.08 V, schematic (ns)
     - 1.32 V, schematic (ns)
   * - tt
     - 1.361
     - 1.242
     - 1.065
     - 0.974
   * - ss_hot
     - 1.524
     - 1.389
     - 1.169
     - 1.066
   * - ss_cold
     - 1.563
     - 1.402
     - 1.199
     - 1.079
   * - ff_cold
     - 1.214
     - 1.113
     - 0.966
     - 0.885

The channel's discriminator rows (``discriminator_hysteresis`` and the others in the table of
characteristics) run on the merged netlist of the same layout. There the hysteresis at tt is
95.3 mV at 1.08 V and 96.9 mV at 1.32 V, and the rising delay is 1.40 ns at most (ss_cold,
1.08 V), against 1.56 ns on Magic's netlist (same run).

.. figure:: discriminator_layout.png

   The discriminator: tail, input cross-quad, mirror row and the PMOS row in its well, with the
   inverter at the right end and the standby switch beside it (``scripts/layout_png.py``, layout
   of commit 105baef).


The standby switches sit where their nets already run, and none of them moves a matched
device. In the TIA the ``vbl`` pull-up ``xsl`` sits above the main load with its well joined to
the load's, and ``sbb`` leaves on metal4 at the left edge. In the post-amplifier each tail's footer (``xf1``, ``xf2``, 40u/0.13u of four fingers)
sits at the right end of its tail, on the tail's source track, with the sources joined by a
wide metal4 strap that carries ``vss``; ``xsbt`` and the diode's footer ``xfb`` sit right of
``xbt``, and the cell grew to about 50 by 50 um (2,479.5 um2). In the bias the three NMOS
switches sit in a row under the substrate strip on the lanes of ``vbn``, ``nc`` and ``st``, and
``xsbp`` in the PMOS well above ``xp2``; in the discriminator ``xsbd`` sits beside the
inverter's PMOS, its drain under the point where ``decision`` already lands. The 0.5u/0.13u
switches are drawn without the generator's gate contacts, which would break the metal2 spacing
by themselves, and the TIA, bias and discriminator kept their areas.

Drift after trim
----------------

The threshold is trimmed at one temperature and then moves with it, because the PTAT bias moves
``ithr`` and the DAC together. ``make drift`` (``records/drift.toml``, ``scripts/drift.tcl``)
calibrates the extracted channel at tt and 27 C with the logic acting, holds the code it found,
and takes the rising trip point on the 10 uA/us ramp again at 27, 37 and 70 C, each with the
detector's dark current for its temperature (0.24, 0.34 and 1 uA). The run at commit 5b0dd20
(2026-12-21 20:16 to 20:20 UTC, ``build/drift``), before the present reference steering and
not repeated since, ended on code 20 and gave:

.. list-table:: Trip point with the code of a 27 C calibration held
   :header-rows: 1

   * - Temperature
     - Trip point
     - Against 27 C
   * - 27 C
     - 10.02 uA
     -
   * - 37 C
     - 10.38 uA
     - +0.36 uA (0.36%/K)
   * - 70 C
     - 11.27 uA
     - +1.25 uA (0.29%/K)

A capsule swallowed at room temperature therefore fires about 0.36 uA higher once it has reached
37 C. The system recalibrates it there, by a reset or a standby cycle, which trims the
threshold back to 10 uA with the body's dark current flowing.

Channel model
-------------

``model/fait_channel.va`` describes the channel in equations for records too long for the
transistors. The input current passes the TIA's transresistance and pole. The trim threshold, a
current at the input set by the five bit weights and the half unit, is taken off before the
post-amplifier's gain, tanh output limit and pole. A latch with a tanh decision then fires at
+v_hyst/2 and releases at -v_hyst/2 on the post-amplifier output. OpenVAF compiles it
(``make model``), and every run of the channel's configuration loads it.

The input-referred noise is a current into the input beside the signal, so it sees the same
input pole. It has a white part (``in_white``) and a part that rises with frequency, the voltage
noise ``en`` across the input capacitance ``cin``, with a density of (2 pi f cin en)^2. That part
is written as a flicker term of exponent -2, because ngspice's noise analysis gives nothing for
a source that reaches the input only through a time derivative. The script tests (``make test``)
run ngspice's ``.noise`` on the compiled model with white noise alone, the f^2 term alone and
both, and compare the input-referred density at 1, 10 and 100 MHz and the integrated noise
with figures worked by hand, within 1%. A planted copy that carries ``en`` through a time
derivative must fail that check.

The ``model`` testbench (``scripts/model_fit.tcl``) fits the card at each corner from block runs
on the same netlists as the channel, extracted TIA and post-amplifier included. The TIA alone,
loaded by the post-amplifier input, gives the transresistance and bandwidth at 10 uA above dark,
the input resistance and the input-referred noise. The post-amplifier alone, driven at the TIA's
levels and loaded by the trim DAC and the discriminator, gives the gain, pole and output limit,
the trip point of each code bit and the hysteresis. The model then runs, and the channel runs
last, for comparison only. The fit never reads the channel. Four rows judge the model:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``model_agreement``
     - Model less channel transimpedance at 1 MHz
     - within 1 dB
   * - ``model_trip_point``
     - Model less channel DC trip point (zero post-amplifier output, mid-scale code, same detector)
     - within 0.2 uA
   * - ``model_bandwidth``
     - Model bandwidth against the channel's
     - within 10%
   * - ``model_noise``
     - Model input noise, 1 kHz to 200 MHz, against the block runs'
     - within 10%

The same testbench estimates false counts from noise by Rice's formula,
nu = f_rms exp(-u^2 / 2 sigma^2), with sigma and f_rms from the model's ``.noise`` at the
discriminator input from 1 kHz to 1 GHz and u the calibrated firing level. This is an estimate,
because ngspice's devices are silent in transient.

.. list-table:: Model fit (the ``model`` testbench in the sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC; all five blocks extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Model less channel transimpedance at 1 MHz (dB)
     - 0.0006
     - 0.0029
     - 0.0080
     - 0.0001
   * - Transresistance rt (kOhm)
     - 4.83
     - 5.31
     - 5.26
     - 4.35
   * - Post-amplifier gain (dB) and pole (MHz)
     - 15.1, 829
     - 13.5, 786
     - 14.2, 799
     - 16.3, 895
   * - Bandwidth, model and channel (MHz)
     - 337, 355
     - 278, 285
     - 280, 282
     - 403, 435
   * - Model bandwidth against the channel's (%)
     - -5.2
     - -2.4
     - -0.7
     - -7.4
   * - DC trip point at mid-scale code, model and channel (uA)
     - 9.578, 9.563
     - 8.942, 8.951
     - 7.322, 7.327
     - 10.077, 10.082
   * - Model less channel DC trip point (uA)
     - 0.015
     - -0.008
     - -0.006
     - -0.004
   * - MSB weight and step across codes 15 to 16 at the input (uA)
     - 5.28, 0.31
     - 5.59, 0.32
     - 4.53, 0.27
     - 5.30, 0.31
   * - Hysteresis at the input (uA)
     - 3.72
     - 4.40
     - 3.23
     - 3.44
   * - Calibrated code, firing level (uA)
     - 20, 9.93
     - 19, 9.88
     - 12, 9.89
     - 21, 9.95
   * - Noise card: in_white (pA/rtHz), en (nV/rtHz) across cin = 2.3 pF
     - 2.20, 1.05
     - 2.33, 1.28
     - 2.03, 1.16
     - 2.17, 0.87
   * - Input noise, block runs and model, 1 kHz to 200 MHz (nA rms)
     - 40.5, 39.7
     - 45.4, 44.6
     - 40.2, 39.5
     - 37.8, 36.8
   * - Model input noise against the block runs' (%)
     - -2.2
     - -1.8
     - -1.7
     - -2.6
   * - Noise sigma at the discriminator, referred to the input (nA), and f_rms (MHz)
     - 110, 573
     - 107, 532
     - 97, 535
     - 111, 603
   * - Firing level over the noise sigma
     - 90
     - 92
     - 102
     - 90
   * - False counts, log10 of the rate in 1/s (estimate)
     - -1759
     - -1830
     - -2249
     - -1731

The noise form (white plus f^2) is fitted from 5 to 300 MHz, so it leaves out the replica
filter's bump and the flicker noise below a few MHz. Over the specification's band that costs
1.7 to 2.6% of the rms. Most of the noise at the discriminator lies above 200 MHz, where the
f^2 term dominates, so sigma there is 2.4 to 2.9 times the input noise over the specification's
band. The firing level is still 89.5 sigma or more at every corner, so false counts from the
channel's own noise are not a concern.

The long records run on the tt card of a ``signoff sim signoff/fait.toml model --corner tt``
run of 2026-12-21 11:16 UTC at commit 897d501, whose figures equal the sign-off's at tt:

* ``make scurve`` (2026-12-21 11:16 to 11:21 UTC, build/scurve/tt) steps 25 pulse amplitudes
  across the threshold, 200 photon pulses each, 100 ns apart. Two seeded ``trrandom`` sources,
  each held for 0.25 ns, carry the card's noise: a white current of 98.4 nA rms (2.20 pA/rtHz)
  and a voltage of 46.8 uV rms (1.05 nV/rtHz) across cin, whose current is smoothed by a 2 GHz
  pole and mirrored into the input. They give 39.5 nA rms at the input from 1 kHz to 200 MHz,
  and 108.8 nA at the discriminator referred to the input, against 107.9 nA from the model's
  ``.noise``. The count probability passes 50% at 11.15 uA of pulse peak, and its 10 to 90%
  width is 0.23 uA (normal fit 11.157 uA and 0.216 uA). The peak lies above the 9.92 uA DC
  firing level because the channel's bandwidth takes some of the 1 ns pulse's peak. The fitted
  sigma, 84 nA of pulse peak, is below what the sources give at the discriminator. The causes
  were not separated. The likely one is the latch's 0.5 ns decision time, which does not
  follow much of the noise above 300 MHz.
* ``make pileup`` (2026-12-21 11:21 to 11:22 UTC, build/pileup/tt) feeds 1000 Poisson events
  at each mean rate (seeds 1 to 5), each of one, two or three photons of 20 uA with odds 0.7,
  0.2 and 0.1, with no noise. The channel counts events, not photons: a multi-photon event is
  one count, and events closer than about 18 ns merge. Up to 30 Mcps the counts follow a
  paralysable counter with an 18.1 ns dead time, and at 100 Mcps the baseline shift makes them
  worse than that.

.. list-table:: Pile-up on the tt model (``make pileup``, 2026-12-21 11:21 UTC, card of the tt model run of 2026-12-21 11:16 UTC)
   :header-rows: 1

   * - Mean rate (Mcps)
     - Events
     - Photons
     - Counts
     - Counts per event
   * - 1
     - 1000
     - 1371
     - 982
     - 0.982
   * - 3
     - 1000
     - 1385
     - 954
     - 0.954
   * - 10
     - 1000
     - 1380
     - 835
     - 0.835
   * - 30
     - 1000
     - 1384
     - 581
     - 0.581
   * - 100
     - 1000
     - 1400
     - 118
     - 0.118

.. image:: scurve.png

.. image:: pileup.png

Calibration logic
-----------------

``fait_cal`` is 170 cells after synthesis, 38 of them flip-flops, and 199 once placed and routed.
In the channel's runs it acts through ngspice's d_cosim on Icarus, with its inputs and outputs
buffered by the PDK's ``sg13g2_buf_1`` cells. Three checks stand on it alone:

* The logic testbench (``scripts/logic_bench.tcl``, ``benches/logic.sp``) runs ``fait_cal`` in
  d_cosim around the channel model with the tt card. Its reference ramps on over about 20 ns and
  is half on 36 ns after ``ref_en`` rises (``benches/reference_steering.inc``), against 26 to
  35 ns in the channel, and it is gone at once when ``ref_en`` falls. The testbench runs until ``ready`` or ``cal_fail`` rises and
  400 ns beyond. The cases are listed below. For each, the testbench predicts the code, the
  outcome, the number of reference windows and the clock edges of the first window, of
  ``ready`` or ``cal_fail`` and of ``half`` from the model's firing levels and the sequence
  above, and checks them against the run. It also checks that the first window starts dark and
  unreleased, that the reference is gone when the calibration ends, that ``dark`` falls with
  ``ready``, and that a failed channel keeps the reference off, ``ready`` low and ``dark`` high.
  For each dark pulse it checks that the pulse came while ``ref_en`` was high and the
  discriminator low, and that the discriminator was high from the pulse to that window's sample.
* The reset test (``benches/logic_reset.sv``) starts Icarus from unknown state, with ``rst_n`` and
  ``disc`` unknown, applies reset, calibrates, resets again half way through a second
  calibration, and counts every output bit that is X or Z at a clock edge after the first reset.
* ``flow/flow.tcl`` takes the RTL through the stock OpenROAD flow for the ihp-sg13g2 platform,
  repaired at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, and then times the
  routed design at both corners with a 5% derate. The die is 141.6 by 147.4 um around a core of
  101.3 by 102.1 um, which the platform's power ring needs. The violation count adds the
  detailed router's DRC count, the errors of the PDK's KLayout DRC deck on the final GDS (one
  thread, density rules left to the chip), antenna violations, setup and hold violating
  endpoints, and slew, capacitance and fanout violations.

.. list-table:: Logic testbench cases
   :header-rows: 1

   * - Case
     - Input
     - Expected
   * - ``at_0``, ``at_5``, ``at_15``, ``at_16``, ``at_22``
     - Offset that puts the search's answer half a step inside the named code
     - That code, released
   * - ``at_31``
     - Code 11111 trips half a half unit above 10 uA
     - Code 11111, released by its check
   * - ``below_range``, ``above_range``
     - Offset 4 steps past code 00000 or code 11111
     - ``cal_fail`` at code 00000 or 11111
   * - ``open_reference``
     - No reference current
     - ``cal_fail`` at code 11111
   * - ``disc_stuck_high``
     - Discriminator held high at the logic's input
     - ``cal_fail`` at code 00000
   * - ``slow_reference``
     - Offset of ``at_16``, steering gate 20% slower
     - Code 16, released
   * - ``dark_one``
     - Offset of ``at_22``, a dark pulse 90 ns into the MSB trial's window, which must stay quiet
     - Code 22, one more window
   * - ``dark_two``
     - Offset of ``at_22``, dark pulses 30 ns into the MSB trial's first window and 90 ns into
       its second
     - Code 22, two more windows
   * - ``dark_fired``
     - Offset of ``at_22``, a dark pulse 20 ns into the first window of trial 11000, which fires
     - Code 22
   * - ``dark_three``
     - Offset of ``at_22``, a dark pulse 90 ns into each of the MSB trial's first three windows
     - Code 22, three more windows
   * - ``dark_all_but_one``
     - Offset of ``at_22``, a dark pulse 90 ns into each of the MSB trial's first six windows
     - Code 22, six more windows
   * - ``dark_all``
     - Offset of ``at_22``, a dark pulse 90 ns into each of the MSB trial's seven windows
     - Code 15, the MSB wrongly cleared, which shows the scheme's limit
   * - ``standby_in_window``
     - Offset of ``at_22``, ``standby`` high for 1 us from half way through the third window
     - Held at its start while high, then code 22 from a whole new calibration
   * - ``standby_in_start_wait``
     - Offset of ``at_5``, ``standby`` high from 1.005 to 2.01 us, in the start wait
     - Held at its start, then code 5
   * - ``standby_while_counting``
     - Offset of ``at_22``, ``standby`` high for 1 us from 0.5 us after ``ready``
     - ``ready`` falls at once, then code 22 again
   * - ``standby_at_power_up``
     - Offset of ``at_15``, ``standby`` high from the start until 1.01 us, past the reset release
     - Held at its start, then code 15

In the standby cases the calibration under test starts at the fall of ``standby``, and every edge
of the prediction moves with it. While ``standby`` is high the testbench also checks that
``ref_en`` stays low, ``ready``, ``half`` and ``cal_fail`` stay low, ``dark`` stays high and the
code stays 10000. The reset test in Icarus starts with ``rst_n`` and ``standby`` unknown, holds
``standby`` high through the reset release, and puts ``standby`` high once after ``ready`` and
once half way through a calibration, and checks on every falling clock edge in standby that the
logic is held at its start.

Every case passed in the ``logic`` testbench of the sign-off of commit b5cb6d1 (2026-12-22 06:36 to
06:58 UTC), with no failed check and no unknown output. The flow in the same run (208 cells,
``standby`` constrained with ``rst_n`` as an asynchronous input) gave a setup slack of 3.41 ns
(slow) and 3.77 ns (fast), a hold slack of 0.344 ns (slow) and 0.112 ns (fast), and no violation.
Its KLayout DRC runs on one thread, with the deck's ``--density_thr`` held to one as well. The flow
also gives the logic's leakage from the kit's Liberty for the standby figure: 47 nA at the typical
Liberty (1.2 V, 25 C) and 201 nA at the hottest (slow, 1.35 V, 125 C), an estimate that no transient
of the channel can see, because d_cosim draws no supply current.

A planted slip in the RTL (``tests/faults/cal_last_trial_skipped.patch``, the search ending one
bit early) must make the logic testbench fail. In the same run it gave 105 failed checks.

The record of calibration under dark counts (``make calyield``, ``scripts/cal_yield.tcl`` and
``benches/model/calyield.sp``) runs 1000 calibrations at each of 1.6, 3, 4.8 and 10 Mcps on the
channel model, with the testbench's tt card and reference ramp and one ngspice run per
calibration. 1.6 and 4.8 Mcps are the specification's detector at 37 and 70 C, and 3 and
10 Mcps give failures often enough to count. The dark counts are seeded Poisson trains of 20 uA
photon pulses (1 ns rise, 10 ns decay) over the whole calibration. Each calibration's offset is
drawn (seeded, the same 1000 at every rate) so that the untrimmed trip point at code 10000 lies
evenly between 8 and 13.5 uA, which takes in the -1.73 to +3.15 uA about 10 uA of the sign-off
of commit e3e2514. A calibration is off when the firing level of its final code with the half
unit moved, from the card, lies more than 1 uA from 10 uA.

.. list-table:: Calibration under dark counts, seven windows (``make calyield`` at commit e1c5038, 2026-12-21 19:45 to 20:33 UTC, ``build/calyield``)
   :header-rows: 1

   * - Dark counts
     - Off by more than 1 uA
     - ``cal_fail``
     - Worst error
     - Windows, mean
     - ``ready`` after the reset release
   * - 1.6 Mcps
     - 0 of 1000
     - 0
     - -0.21 uA
     - 20.2
     - 5.33 to 8.93 us
   * - 3 Mcps
     - 0 of 1000
     - 0
     - -0.21 uA
     - 20.5
     - 5.33 to 8.93 us
   * - 4.8 Mcps
     - 1 of 1000
     - 0
     - +1.36 uA
     - 21.2
     - 5.33 to 9.47 us
   * - 10 Mcps
     - 13 of 1000
     - 0
     - +3.19 uA
     - 22.9
     - 5.33 to 9.65 us

The extra windows of the trials that must not fire give the chance that a dark pulse fires one
window: 0.140 at 1.6 Mcps, 0.226 at 3 Mcps, 0.348 at 4.8 Mcps and 0.584 at 10 Mcps, an exposure of
about 88 ns a window at every rate. A pulse counts from about 18 ns after the window opens, where
its tail bridges the reference's ramp, to the sample at 100 ns. The exposure does not change with
the rate, so the windows are hit independently. A kept bit is lost only when all seven of its
windows are hit, so the fraction off scales with the seventh power of the hit probability.
Carried that way from the 13 in 1000 at 10 Mcps, the rate is 3.2 in 10,000 at 4.8 Mcps and
3.7 in 10 million at 1.6 Mcps, which meets the target of fewer than one calibration in 1000 off
by more than 1 uA at 4.8 Mcps by a factor of about 3. The count of 13 behind it carries about
28% of statistical uncertainty. The one calibration off at 4.8 Mcps (+1.36 uA, bit 2 cleared
with all seven of its windows hit) is what that rate leads one to expect: at 3.2 in 10,000, one
or more in 1000 happens in 27% of such records. The record took 10229 CPU seconds on four
cores.

The record of the three-window search (commit f1843f9, 2026-12-21 08:21 to 09:37 UTC) ended 10
of 1000 calibrations off at 3 Mcps and 200 of 1000 at 10 Mcps, and a run of the same record at
4.76 Mcps ended 29 of 1000 off, which is why the windows went from three to seven. No calibration
of either search raised ``cal_fail``, because a healthy offset leaves the search well inside the
code range.

The transistor-level channel was calibrated the same way at ss_hot, with the detector's 1 uA of dark
current as a seeded Poisson train of single-photon pulses at 4.76 Mcps and no DC part. The train
stops when ``ready`` rises, so that the trimmed ramp meets the threshold and not a pulse
(``dark_pulses`` bench, ``scripts/dark_pulses.tcl``, row ``trip_trimmed_dark_pulses``). In the
sign-off of commit b5cb6d1, 2026-12-22 06:36 to 06:58 UTC, the three trains put 30, 26 and 28 pulses
ahead of ``ready``, each calibration ended on code 22, and the trimmed trip points were 9.972, 9.971
and 9.972 uA, within 0.03 uA of 10 uA.

Changes from the capsule front-end
----------------------------------

FAIT ports the MPPC front-end of *Design and Implementation of Miniaturised Capsule for
Autofluorescence Detection with Possible Application to the Bowel Disease* (Al-Rawhani, University
of Glasgow, 2012). That front-end (chapter 5, sections 5.2 and 5.3) used a regulated-cascode TIA
followed by two differential voltage amplifiers in a 0.35 um high-voltage CMOS process at 3 V,
for a 37 pF detector, reaching 86 dBOhm and 59 MHz in 2.7 mW. Its measurements (section 5.4)
showed the front-end saturating under bright illumination, because its gain had been
overestimated.

* The supply is 1.2 V, so the regulated cascode, which stacks devices, no longer fits. The input
  stage becomes a single common-emitter npn13G2 with shunt feedback. The SiGe device gives far
  more gm per unit current than a MOS device, and its low voltage noise matters because the
  input noise grows with the detector capacitance.
* The detector is a 2 pF device rather than 37 pF, so a plain shunt-feedback loop reaches the
  bandwidth without a low-impedance common-gate input.
* The post-amplifier becomes fully differential against a replica of the TIA, which gives the
  threshold reference and rejects supply and common-mode disturbances. At a 1.2 V supply the
  signal swing is small, and offsets are a real fraction of a photon pulse, which is why the
  threshold is trimmed at power-up.
* The gain is kept to about 88 dBOhm. The 5 kOhm feedback resistor holds the TIA out of
  saturation for inputs up to about 100 uA.
