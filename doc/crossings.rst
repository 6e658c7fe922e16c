Crossings of the ranges
=======================

The channel is signed off at four corners (tt, ss_hot, ss_cold and ff_cold). The specification's
ranges also allow corners where supply, temperature and process pull the opposite way, so every
block's shortest testbench was run once more at eight crossings, outside CI, with ``make
crossings``. It runs ``crossings/crossings.toml``, which is the channel's configuration with the
eight corners below added, on the extracted channel (all five blocks drawn) and with two
mismatch samples where a testbench takes them. The dark current follows the corner's temperature as in the locked corners.
The runs below came before the standby switches, the seven confirmation windows and the present
reference steering, and were not repeated on the channel as it is now. The configuration now also holds the standby, wake and
pulsed-dark testbenches, and ``make crossings`` still runs only the testbenches that it lists.

=====================  =======  ======  =====  ================================
Crossing               MOS      Supply  Temp   Resistors, capacitors, HBT
=====================  =======  ======  =====  ================================
ss_cold_hv             ss       1.32 V  0 C    wcs
ff_hot_lv              ff       1.08 V  70 C   bcs
ss_fastpass_hot_lv     ss       1.08 V  70 C   bcs
ff_slowpass_cold_hv    ff       1.32 V  0 C    wcs
sf_cold                sf       1.32 V  0 C    typical
sf_hot                 sf       1.08 V  70 C   typical
fs_cold                fs       1.32 V  0 C    typical
fs_hot                 fs       1.08 V  70 C   typical
=====================  =======  ======  =====  ================================

Results
-------

The table gives the figures of the last full run (``make crossings``, commit cb3f7a2 with the
channel's netlists as signed off, 2026-12-21 18:40 to 19:00 UTC, 19 minutes on 8 cores,
``build/crossings``), on the channel with all five blocks drawn and extracted and their
parallel fingers merged. Trip errors are the two mismatch samples.

=====================  ========  =====  =====  =====  ======  =============  ===========  ======
Crossing               Zt        BW     PM     Noise  Tail 1  Trip error     DAC step     Counts
                       (dBOhm)   (MHz)  (deg)  (nA)   (V)     (uA)           (uA)
=====================  ========  =====  =====  =====  ======  =============  ===========  ======
ss_cold_hv             90.2      312    70.9   39.3   0.29    -0.13, +0.08   0.28         20 / 0
ff_hot_lv              86.8      390    73.0   43.6   0.27    -0.07, -0.42   0.42         20 / 0
ss_fastpass_hot_lv     84.9      389    71.5   44.9   0.20    +0.21, +0.04   0.46         20 / 0
ff_slowpass_cold_hv    92.3      316    72.2   38.3   0.36    +0.04, -0.14   0.25         20 / 0
sf_cold                89.4      367    69.2   38.4   0.30    -0.08, +0.10   0.31         20 / 0
sf_hot                 87.1      333    74.1   44.4   0.23    -0.14, -0.10   0.39         20 / 0
fs_cold                90.2      366    69.3   38.1   0.34    +0.00, +0.01   0.30         20 / 0
fs_hot                 87.8      331    74.5   44.0   0.27    -0.06, -0.21   0.37         20 / 0
=====================  ========  =====  =====  =====  ======  =============  ===========  ======

Every row of the channel's configuration was met at every crossing. Counts are large and small
pulses counted at the nominal sample, and each of the 32 count runs (nominal, the two mismatch
samples and the hot low-supply move of each crossing) counted 20 and 0 with no extra count. The
replica phase margin was 82 deg or more, the step across the DAC's MSB 0.48 uA at most (0.49 uA with
mismatch), the discriminator's hysteresis 89 to 106 mV and its rising delay 1.39 ns at most, the
bias settled within 0.41 us of the supply reaching 90%, the start-up device carried 5.3 nA at most,
and ``ref`` was within 0.03 mV of its settled value at the first calibration trial. The trip point
before calibration ranged from -0.9 uA to +5.5 uA (ss_fastpass_hot_lv), inside the DAC's range. The
``dac`` testbench's range is where the post-amplifier's output crosses zero, at 12.1 uA or more at
code 0 and at 5.7 uA or less at code 31 with the half-unit cell moved, at every crossing. The
channel fires half the discriminator's hysteresis higher, 1.6 to 2.2 uA at the input at the four
corners (``model`` testbench of the sign-off of commit b5cb6d1), so by that rule code 31 with the
half-unit cell moved fires near 8 uA at the crossing where it crosses zero at 5.7 uA.

An earlier full run on Magic's netlists, with every finger its own device (commit 80ec95d,
2026-12-21 16:13 to 17:07 UTC, 54 minutes), also met every row, with trip errors within
0.33 uA and a rising delay of 1.56 ns at most.

The start-up testbench's mismatch samples did not run at any crossing, as in the earlier runs:
with ``--samples`` the ``ramp_us`` parameter of its ``at`` rows is not set, and ngspice stops on
the undefined parameter, so ``make crossings`` ends with an error. Its nominal runs (1 and
100 us ramps) ran at every crossing and are in the figures above. The start-up rows carry no
mismatch samples in CI.

Earlier runs on the schematic
-----------------------------

The first full run (2026-12-20 22:12 to 22:45 UTC), on the schematic of an earlier revision,
found the cases below, which were mended and kept as rows.

- ff_hot_lv, count testbench: the run stalled at 9.194 us with "timestep too small" in a main
  npn, and stalled at the same instant when rerun. This is case R8 of the design review. The
  trip and count testbenches now limit the step to 1 ns and the count testbench starts from
  rest. The case is kept as the row ``counts_hot_low_supply`` (ff_cold moved to 70 C and
  1.08 V).
- ss_fastpass_hot_lv, DAC testbench: one of its six DC sweeps found no operating point, so the
  DAC rows had no value there. The testbench now runs its six cases in one transient.
- Hot crossings with low-end resistors: the DAC step was 0.56 uA nominal at ff_hot_lv against
  its row's 0.6 uA, and the step across the MSB reached 0.69 uA with mismatch at
  ss_fastpass_hot_lv. The DAC units are now 1u/3.5u, and the case is kept as the rows
  ``dac_step_hot_low_supply`` and ``dac_msb_step_hot_low_supply``.
- ss_fastpass_hot_lv: the first post-amplifier tail had 0.15 V at the trip point (row 0.12 V)
  and the transimpedance was 84.6 dBOhm (limit 80). Both hold with margin, so nothing changed.

After the fixes
~~~~~~~~~~~~~~~

The two hot crossings with low-end resistors were run again after the DAC and testbench changes
(``signoff sim crossings/crossings.toml dac trip counts``, 2026-12-20 23:21 to 23:29 UTC,
``build/crossings_hot``, with the 1 ns step limit and the count testbench started from rest, no
stall and no NaN message in the count runs; and the transient DAC testbench with its 1 ns step limit at 2026-12-21 00:23 UTC,
``build/dac_new3``).

====================  ===============  ============  ==============  =======================
Crossing              Trip error (uA)  Counts        DAC step (uA)   MSB step (uA)
====================  ===============  ============  ==============  =======================
ff_hot_lv             -0.10, -0.06     20 / 0 (x3)   0.49            0.49; 0.51, 0.56
ss_fastpass_hot_lv    +0.20, +0.20     20 / 0 (x3)   0.52            0.54; 0.55, 0.61
====================  ===============  ============  ==============  =======================

The MSB step is the nominal value, then the two mismatch samples. One sample at
ss_fastpass_hot_lv crosses the MSB in 0.61 uA, 2% over the 0.6 uA that the project row holds at
the nominal sample, while the trimmed error there is 0.20 uA. The full run on the extracted
channel above replaces these figures.
