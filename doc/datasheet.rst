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
output, 50 mV below the main TIA's, reaches ``ref`` through a 50 kOhm and 10 pF low-pass (two
5 pF MIM units). At the trip point both post-amplifier inputs therefore sit at the same level.

The post-amplifier has two resistor-loaded NMOS differential stages (20u/0.5u pairs, 1.07 kOhm
rppd loads, 0.4 mA tails each). The trim DAC injects at the first-stage outputs ``s1p`` and
``s1n``. The discriminator is an NMOS pair with a cross-coupled PMOS load for about 90 mV of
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
lowers the threshold by half a step and centres the quantisation error. A count is valid only
while ``ready`` is high.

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
     - One pulse per detected photon burst, valid while ``ready`` is high
   * - ``ready``
     - output
     - High once the threshold is trimmed and the channel is released
   * - ``dark``
     - output
     - High while the detector must be held dark

Characteristics
---------------

Figures from the sign-off in ``.ci/run`` on a clean clone, 2026-12-21 00:45 to 01:20 UTC, over
tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C). The
TIA cell and the post-amplifier ran as extracted netlists (capacitance only), the other blocks as
schematics, which the Source column calls the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Unit
     - Source
   * - Transimpedance at 1 MHz, input to differential output
     - 87.8
     - 89.3
     - dBOhm
     - extracted core
   * - Bandwidth at ss_hot
     - 283
     - 283
     - MHz
     - extracted core
   * - TIA phase margin
     - 70.2
     - 77.6
     - deg
     - extracted core
   * - Replica TIA phase margin
     - 78.2
     - 82.3
     - deg
     - extracted core
   * - Input-referred noise, 1 kHz to 200 MHz
     - 38.2
     - 45.8
     - nA rms
     - extracted core, .noise
   * - Trip point after calibration, less 10 uA (10 seeds a corner)
     - -0.21
     - +0.14
     - uA
     - extracted core, logic acting
   * - Trip point before calibration, less 10 uA (10 seeds a corner)
     - -1.73
     - +3.15
     - uA
     - extracted core
   * - Trim DAC step referred to the input
     - 0.29
     - 0.39
     - uA
     - extracted core
   * - Discriminator hysteresis at its input
     - 85
     - 102
     - mV
     - schematic
   * - Supply power (pulse train, tt)
     - 2.98
     - 2.98
     - mW
     - extracted core
   * - Post-amplifier gain at 1 MHz, loaded by the discriminator
     - 13.4
     - 15.1
     - dB
     - extracted post-amplifier
   * - TIA cell area
     - 22965
     - 22965
     - um2
     - layout
   * - Post-amplifier area
     - 1248
     - 1248
     - um2
     - layout

At the eight crossings of the ranges (``doc/crossings.rst``, on the schematic) the trip point
after calibration stayed within 0.45 uA, and within 0.20 uA at the two hot crossings that were
run again after the DAC's units were made smaller. Every count run there counted 20 and 0. The
DAC step reaches 0.52 uA with low-end resistors at 70 C and 1.08 V.

.. image:: zt.png

.. image:: counts.png

Layout
------

The TIA cell and the post-amplifier are drawn by the Magic scripts ``layout/tia.tcl`` and
``layout/postamp.tcl`` from the PDK's device generators, and every row above runs on their
extracted netlists (capacitance only). The other blocks are still simulated as schematics.

The TIA's sixteen npn units sit in a 4 by 4 common-centroid array (rows ABBA, BAAB, BAAB, ABBA,
A main and B replica) inside a ring of twenty dummies, with the two PMOS loads and the two Rf and
Cf pairs placed symmetrically beside it. The MIM capacitors (the two 5 pF filter units, the
2.3 pF detector dummy, the 2.4 pF load-gate filter and the 1 pF steering capacitor) surround the
core, and they set the cell's size of about 140 by 164 um. Grounded metal2 shields run between
the main and replica tracks, which keeps the coupling from ``out`` to ``rout`` under 1 fF.

The post-amplifier's first pair is a cross-quad of four 10u/0.5u units (rows D A B D and
D B A D, D a dummy) with its four rppd loads side by side above it. The cell is about 33 by 38 um.

The extracted TIA holds every device of the schematic, the twenty dummy npns with all terminals
on ``vss`` (LVS drops them), and the wiring capacitance of each net. The npns carry only their
emitter count, so the PDK's self-heating is on in every one of them, as it is in the schematic.
The largest wiring loads are on ``rout`` (62 fF), ``out`` (46 fF), ``rbase`` (44 fF) and
``base`` (32 fF), against 15 fF estimated for ``out`` before the cell was drawn.

.. image:: tia_layout.png

.. image:: postamp_layout.png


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
