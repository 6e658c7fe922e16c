Crossings of the ranges
=======================

The channel is signed off at four corners (tt, ss_hot, ss_cold and ff_cold). The specification's
ranges also allow corners where supply, temperature and process pull the opposite way, so every
block's shortest testbench was run once more at eight crossings, outside CI, with ``make
crossings``. It runs ``crossings/crossings.toml``, which is the channel's configuration with the
eight corners below added, on the schematic and with two mismatch samples where a testbench
takes them. The dark current follows the corner's temperature as in the locked corners.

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

The table gives the figures of the full run (``make crossings``, 2026-12-20 22:12 to 22:45 UTC,
``build/crossings``), taken on the channel with the npn units drawn as in the layout and
self-heating on, before the two fixes below. Trip errors are the two mismatch samples.

=====================  ========  =====  =====  =====  ======  =============  ===========  ======
Crossing               Zt        BW     PM     Noise  Tail 1  Trip error     DAC step     Counts
                       (dBOhm)   (MHz)  (deg)  (nA)   (V)     (uA)           (uA)
=====================  ========  =====  =====  =====  ======  =============  ===========  ======
ss_cold_hv             90.0      321    76.7   39.2   0.25    -0.14, +0.01   0.34         20 / 0
ff_hot_lv              85.8      405    78.5   44.0   0.22    -0.45, -0.34   0.56         stall
ss_fastpass_hot_lv     84.6      405    76.3   45.2   0.15    +0.08, +0.15   failed       20 / 0
ff_slowpass_cold_hv    90.8      325    78.2   38.4   0.33    -0.11, +0.14   0.34         20 / 0
sf_cold                88.8      380    75.1   38.5   0.26    +0.01, -0.03   0.38         20 / 0
sf_hot                 86.7      344    79.3   44.6   0.18    -0.05, -0.04   0.49         20 / 0
fs_cold                89.2      379    75.3   38.1   0.30    +0.19, +0.11   0.38         20 / 0
fs_hot                 87.2      342    80.0   44.2   0.22    +0.11, +0.05   0.48         20 / 0
=====================  ========  =====  =====  =====  ======  =============  ===========  ======

Counts are large and small pulses counted at the nominal sample, and every mismatch sample of
the count testbench also counted 20 and 0. The replica phase margin was 86 deg or more, the
discriminator's hysteresis 85 to 103 mV and its rising delay 1.19 ns at most, the bias settled
within 0.41 us of the supply reaching 90%, and ``ref`` was within 0.05 mV of its settled value
at the first calibration trial, at every crossing. The trip point before calibration ranged
from -0.8 uA (ss_cold_hv) to +5.9 uA (ff_hot_lv), past the plus or minus 5 uA of the plan's
budget at the hot crossings with low-end resistors, and inside the DAC's range there (after the
change below, code 31 with the half-unit cell moved trips at 3.4 to 4.6 uA).

What failed or came near a limit
--------------------------------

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
- The start-up testbench's mismatch samples did not run at any crossing: with ``--samples``
  the ``ramp_us`` parameter of its ``at`` rows is not set, and ngspice stops on the undefined
  parameter. Its nominal runs (1 and 100 us ramps) ran at every crossing and are in the
  table above. The start-up rows carry no mismatch samples in CI.

After the fixes
---------------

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
the nominal sample, while the trimmed error there is 0.20 uA. The crossings were not run again
in full after the fixes.
