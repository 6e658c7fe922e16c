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
in triode. Now each tail has at least 78 mV above its Vdsat at every corner on the schematic
(104 mV at the hot low-supply crossing), and the first stage's common-mode gain, about 0.14,
shows on the extracted netlist that the tail stays in saturation. The trim DAC injects at the
first-stage outputs ``s1p`` and ``s1n``. The discriminator is an NMOS pair with a cross-coupled PMOS load for about 90 mV of
hysteresis at its input, a self-biased mirror stage that compares the two load currents and
swings rail to rail at any supply, and a CMOS inverter. Its output reaches the logic and the
``count`` pin through ``sg13g2_buf_1`` cells.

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

After reset the logic holds ``dark`` high and waits 300 cycles of the 50 MHz clock (6 us) for
the bias and the replica filter to settle. It then tries each trim bit from the MSB down. For
each trial the reference is off for 8 cycles while the code settles, then on for 8 cycles, and
the synchronised discriminator output is sampled. A bit is kept when the discriminator did not
fire. The reference reaches the input through a PMOS steering pair whose on-gate falls through
50 kOhm and 1 pF, so it ramps on without overshoot and the discriminator cannot latch on a
transient. When off, the reference flows into a diode-connected npn13G2 with 2 kOhm in series,
which holds ``iref`` near the input's level. After the LSB the logic drops ``ref_en`` and holds
``dark`` high and ``ready`` low for 8 more cycles, so that no reference current is left when the
channel is released. ``ready`` then moves the DAC's half-unit cell to the other side, which
lowers the threshold by half a step and centres the quantisation error. The ``count`` pin is the
discriminator output through an ``sg13g2_and2_1`` gated by ``ready``, so a counter downstream
sees none of the calibration trials.

.. list-table:: Calibration sequence (50 MHz clock)
   :header-rows: 1

   * - Step
     - Cycles
     - Time after reset release
     - ``dark``
     - ``ref_en``
     - ``ready``
   * - Reset synchroniser
     - 2
     - 0 to 0.04 us
     - high
     - low
     - low
   * - Start wait at code 10000
     - 300
     - to 6.04 us
     - high
     - low
     - low
   * - Five trials, MSB first: code settles, then reference on
     - 5 x (8 + 8)
     - to 7.64 us
     - high
     - 8 of each 16
     - low
   * - Reference gone
     - 8
     - to 7.80 us
     - high
     - low
     - low
   * - Released
     -
     - from 7.80 us
     - low
     - low
     - high

In the logic testbench the first trial starts 6.18 us and ``ready`` rises 7.78 us after the
reset release.

The threshold is trimmed with the detector's dark leakage flowing, so that leakage is trimmed out
with the offsets. The PTAT bias moves ``ithr`` and the DAC together by about 0.3%/K, so the
capsule is recalibrated by a reset once it has reached body temperature.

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
     - 10 uA reference current, sourced into the pin, used during calibration only
   * - ``clk``
     - input
     - 50 MHz calibration clock
   * - ``rst_n``
     - input
     - Power-on reset, low until the supply is up
   * - ``count``
     - output
     - One pulse per detected photon burst, held low until ``ready`` rises
   * - ``ready``
     - output
     - High once the threshold is trimmed and the channel is released
   * - ``dark``
     - output
     - High while the detector must be held dark

Characteristics
---------------

Every row of the sign-off is listed below with its worst figure, the corner where it falls,
and the range over the runs, from the reports of the clean-clone ``.ci/run`` of commit e3e2514
(2026-12-21 04:12 to 04:49 UTC), which ended in SIGNOFF PASS for all three configurations. The
channel's rows ran at tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and
ff_cold (1.32 V, 0 C), with ten mismatch seeds a corner for the trip point. In the Source
column, the extracted core means the TIA cell and the post-amplifier as extracted netlists
(capacitance only), with the bias, trim DAC, discriminator and logic buffers as schematics. The
logic's rows stand at one corner because they carry their own: the flow times its slow and fast
corners, and the logic testbench runs against the model's card.

.. include:: characteristics.rst

At the eight crossings of the ranges (``doc/crossings.rst``, on the schematic) the trip point
after calibration stayed within 0.45 uA, and within 0.20 uA at the two hot crossings that were
run again after the DAC's units were made smaller. Every count run there counted 20 and 0. The
DAC step reaches 0.52 uA with low-end resistors at 70 C and 1.08 V.

.. image:: zt.png

.. image:: noise.png

.. image:: counts.png

Layout
------

The TIA cell and the post-amplifier are drawn by the Magic scripts ``layout/tia.tcl`` and
``layout/postamp.tcl`` from the PDK's device generators, and every row above runs on their
extracted netlists (capacitance only). The other blocks are still simulated as schematics.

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
2.3 pF detector dummy, the 2.4 pF load-gate filter and the 1 pF steering capacitor) surround the
core, and they set the cell's size of about 137 by 164 um (22,441 um2).

The post-amplifier is drawn in rows, each tail beside the stage that it feeds. The first tail
(320u/1u, 32 fingers of 10 um) runs along the bottom of the cell, and the first pair sits
directly above it as a cross-quad of four 15u/0.5u units of three fingers each (rows D A B D and
D B A D, D a dummy with every terminal on ``vss``). Beside the cross-quad are the second pair
(two 20u/0.5u devices of four fingers) and the tail bias: ``xbn`` on ``vbn``, the pmos mirror
``xbp`` and ``xbq`` in their own n-well with an ntap on ``vdd``, and the diode ``xbt``, whose
node ``vbt`` is strapped to the gate rows of both tails. The second tail lies above the second
pair, and the four rppd loads sit side by side at the top, behind a substrate strip. The tail drains face the pairs, so ``t1`` reaches both
rows of the cross-quad with one 14 um strap and ``t2`` reaches the second pair with a 9 um one.

The first-stage outputs ``s1p`` and ``s1n`` swap their two tracks between the rows, so each
runs once beside the gate line of its own pair half and once beside ``t1``. Their straps leave
the cross-quad with the ``t1`` strap between them, and the nearer load goes to the farther strap,
which evens out the lengths of the two nets. The ``inp`` gate lines span the whole row, as the
``inn`` plate between the rows does, so that each output's outer track runs beside the same
length of its own half's gate. The cell is about 48 by 50 um (2,390 um2), of which the two tails
take 40%. Its own configuration (``signoff run signoff/postamp.toml``, layout of commit f0723a0,
2026-12-21 09:12 UTC) passed DRC and LVS, caught the planted missing via by LVS, and gave a
differential gain at 1 MHz of 13.4 to 16.4 dB over the four corners, lowest at ss_hot (at least
12 dB is required). The extraction holds 286 fF of wiring capacitance, most of it on ``vss`` and
on the tails' gate rows (``vbt``, 149 fF).

Magic writes the rppd bodies without EXTBlock (111/0), and its mask-hint property for that layer
gave a GDS that changed with the environment of the build. ``make layout`` therefore draws
EXTBlock after Magic with a KLayout pass (``scripts/extblock.py``). The pass finds each rppd body
as PolyRes under SalBlock and pSD, removes any EXTBlock already there, and draws one box over the
resistor's poly grown by 0.18 um and its SalBlock. The build then fails, and deletes the GDS,
unless every body has its own shape and the number of shapes equals the number of rppd devices
in the block's schematic (eight in the TIA, four in the post-amplifier).

The extracted TIA holds every device of the schematic, the twenty dummy npns with all terminals
on ``vss`` (LVS drops them), and the wiring capacitance of each net. The npns carry only their
emitter count, so the PDK's self-heating is on in every one of them, as it is in the schematic.
The ``matched`` testbench (``scripts/matched_caps.tcl``) sums the extracted capacitance of each
matched net, and project rows hold the second net of each pair within 5% of the first.

.. list-table:: Extracted capacitance of the matched nets (``signoff sim signoff/fait.toml matched``, commit f0723a0, 2026-12-21 09:13 UTC)
   :header-rows: 1

   * - Pair
     - First net (fF)
     - Second net (fF)
     - Ratio, second over first
   * - ``out``, ``rout``
     - 53.9
     - 54.0
     - 1.001
   * - ``base``, ``rbase``
     - 38.1
     - 38.1
     - 0.9996
   * - ``s1p``, ``s1n``
     - 17.7
     - 17.8
     - 1.003

In the earlier layout of commit 579bf65, with the main tracks always inside, ``signoff extract``
gave ``out`` 46 fF against 62 fF on ``rout``, and ``base`` 32 fF against 44 fF on ``rbase``.
About 15 fF was estimated for ``out`` before the cell was drawn.

.. image:: tia_layout.png

.. image:: tia_array.png

.. figure:: postamp_layout.png

   The post-amplifier, bottom to top: first tail, cross-quad with the second pair and the tail
   bias, second tail, loads (``scripts/layout_png.py`` as ``make layout-plots`` calls it, layout
   of commit f0723a0, 2026-12-21 09:13 UTC).

.. figure:: postamp_quad.png

   The cross-quad with its alternated output tracks, between the two tails (same run).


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

.. list-table:: Model fit (``signoff sim signoff/fait.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`` at commit 3f77b2f, 2026-12-21 08:10 to 08:11 UTC, runs in build/signoff/fait.sim.model; TIA and post-amplifier extracted, the other blocks on the schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Model less channel transimpedance at 1 MHz (dB)
     - 0.0006
     - 0.0030
     - 0.0080
     - 0.0001
   * - Transresistance rt (kOhm)
     - 4.82
     - 5.30
     - 5.25
     - 4.35
   * - Post-amplifier gain (dB) and pole (MHz)
     - 14.6, 874
     - 13.4, 814
     - 14.9, 804
     - 15.1, 958
   * - Bandwidth, model and channel (MHz)
     - 338, 354
     - 277, 284
     - 277, 279
     - 407, 434
   * - Model bandwidth against the channel's (%)
     - -4.5
     - -2.5
     - -0.8
     - -6.1
   * - DC trip point at mid-scale code, model and channel (uA)
     - 9.545, 9.554
     - 8.933, 8.943
     - 7.319, 7.326
     - 10.060, 10.069
   * - Model less channel DC trip point (uA)
     - -0.009
     - -0.010
     - -0.007
     - -0.009
   * - MSB weight and step across codes 15 to 16 at the input (uA)
     - 5.89, 0.35
     - 6.17, 0.33
     - 4.64, 0.28
     - 6.21, 0.37
   * - Hysteresis at the input (uA)
     - 3.92
     - 4.47
     - 3.00
     - 3.99
   * - Calibrated code, firing level (uA)
     - 20, 9.83
     - 18, 10.17
     - 11, 10.09
     - 21, 9.90
   * - Noise card: in_white (pA/rtHz), en (nV/rtHz) across cin = 2.3 pF
     - 2.22, 1.05
     - 2.36, 1.28
     - 2.03, 1.16
     - 2.20, 0.88
   * - Input noise, block runs and model, 1 kHz to 200 MHz (nA rms)
     - 40.8, 40.0
     - 45.6, 44.9
     - 40.2, 39.5
     - 38.2, 37.3
   * - Model input noise against the block runs' (%)
     - -2.0
     - -1.7
     - -1.6
     - -2.4
   * - Noise sigma at the discriminator, referred to the input (nA), and f_rms (MHz)
     - 111, 575
     - 107, 532
     - 96, 533
     - 114, 607
   * - Firing level over the noise sigma
     - 88
     - 95
     - 105
     - 87
   * - False counts, log10 of the rate in 1/s (estimate)
     - -1687
     - -1936
     - -2384
     - -1638

The noise form (white plus f^2) is fitted from 5 to 300 MHz, so it leaves out the replica
filter's bump and the flicker noise below a few MHz. Over the specification's band that costs
1.6 to 2.4% of the rms. Most of the noise at the discriminator lies above 200 MHz, where the
f^2 term dominates, so sigma there is 2.4 to 3.0 times the input noise over the specification's
band. The firing level is still 87 sigma or more at every corner, so false counts from the
channel's own noise are not a concern.

The long records run on the tt card of that run, at the same commit:

* ``make scurve`` (2026-12-21 08:11 to 08:17 UTC, build/scurve/tt) steps 25 pulse amplitudes
  across the threshold, 200 photon pulses each, 100 ns apart. Two seeded ``trrandom`` sources,
  each held for 0.25 ns, carry the card's noise: a white current of 99.4 nA rms (2.22 pA/rtHz)
  and a voltage of 47.0 uV rms (1.05 nV/rtHz) across cin, whose current is smoothed by a 2 GHz
  pole and mirrored into the input. They give 39.9 nA rms at the input from 1 kHz to 200 MHz,
  and 112.5 nA at the discriminator referred to the input, against 111.2 nA from the model's
  ``.noise``. The count probability passes 50% at 11.04 uA of pulse peak, and its 10 to 90%
  width is 0.23 uA (normal fit 11.044 uA and 0.219 uA). The peak lies above the 9.83 uA DC
  firing level because the channel's bandwidth takes some of the 1 ns pulse's peak. The fitted
  sigma, 86 nA of pulse peak, is below what the sources give at the discriminator. The causes
  were not separated. The likely one is the latch's 0.5 ns decision time, which does not
  follow much of the noise above 300 MHz.
* ``make pileup`` (2026-12-21 08:11 to 08:12 UTC, build/pileup/tt) feeds 1000 Poisson events
  at each mean rate (seeds 1 to 5), each of one, two or three photons of 20 uA with odds 0.7,
  0.2 and 0.1, with no noise. The channel counts events, not photons: a multi-photon event is
  one count, and events closer than about 18 ns merge. Up to 30 Mcps the counts follow a
  paralysable counter with an 18.4 ns dead time, and at 100 Mcps the baseline shift makes them
  worse than that.

.. list-table:: Pile-up on the tt model (``make pileup``, 2026-12-21 08:11 UTC, card of the tt model run of 2026-12-21 08:11 UTC)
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
     - 953
     - 0.953
   * - 10
     - 1000
     - 1380
     - 829
     - 0.829
   * - 30
     - 1000
     - 1384
     - 576
     - 0.576
   * - 100
     - 1000
     - 1400
     - 113
     - 0.113

.. image:: scurve.png

.. image:: pileup.png

Calibration logic
-----------------

``fait_cal`` is 105 cells after synthesis, 30 of them flip-flops. In the channel's runs it
acts through ngspice's d_cosim on Icarus, with its inputs and outputs buffered by the PDK's
``sg13g2_buf_1`` cells. Three checks stand on it alone:

* The logic testbench (``scripts/logic_bench.tcl``, ``benches/logic.sp``) runs ``fait_cal`` in
  d_cosim around the channel model, with input offsets that put the right code at 0, 5, 15, 16,
  22 and 31 and past both ends of the range. It predicts each final code from the model's
  thresholds, and checks the code, five reference pulses each with the detector dark, ``ready``
  rising once after the last pulse with the reference gone, and ``dark`` falling with it.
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

A planted slip in the RTL (``tests/faults/cal_last_trial_skipped.patch``, the search ending one
bit early) must make the logic testbench fail.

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
