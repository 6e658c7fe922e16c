Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by three independent reads
that had only the specification and the plan: one on normal operation, one on limits, errors and
mode changes, and one against the budgets. A second read of the plan and the specification
added case S1. A read of the first channel as built, and of the plan for the drawn core, added
R8 to R13, the runs at the crossings of the ranges added C1 to C3, and the work on the model
and the logic's flow added M1 to M3 and L1. Each finding came with a failing case worked by hand. The table keeps what was
found, how the design answers it, and which testbench and row show that it holds.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 10 uA reference was switched onto the input in about 0.1 ns. The TIA overshot by
       8 to 10%, the discriminator fired on the peak and its hysteresis held it, so the search
       aimed at about 10.9 uA. The off branch also parked ``iref`` near 0.5 V, and each turn-on
       pulled about 0.1 pC out of ``in``.
     - high
     - The on-gate of the PMOS steering pair falls through 50 kOhm and 1 pF, so the reference
       ramps on over about 20 ns. The off branch feeds a diode-connected npn13G2 in series with
       2 kOhm, which holds ``iref`` within 40 mV of the input.
     - ``trip`` bench, row ``trip_error`` at every corner and mismatch seed.
   * - R2
     - The search ends with the threshold 0 to 1 step above the reference, and a fixed half-unit
       cell shifts every code alike. With ramp lag the error reached +0.95 to +1.45 uA.
     - high
     - The half-unit cell is steered by ``ready`` and moves to the other side when calibration
       ends, which lowers the threshold by half a step.
     - ``trip`` bench, row ``trip_error`` (signed, both signs seen over the seeds); ``dac``
       bench prints ``dac_half_ua``.
   * - R3
     - In a strong-inversion constant-gm bias, ``ithr`` and the DAC step both follow the bias
       current, which moves 1.7 times from ss_cold to ss_hot. At ss_cold ``ithr`` is lowest
       where the range is smallest, and a seed with 1.6 uA more offset drove the code to 00000.
     - high
     - Weak-inversion beta multiplier (PTAT over rppd), range sized at ss_cold and step checked
       at ss_hot.
     - ``dac`` bench, rows ``dac_step``, ``dac_msb_step``, ``dac_reaches_above`` and
       ``dac_reaches_below`` at every corner; ``trip_error``.
   * - R4
     - The hysteresis node swings one overdrive and follows vdd one for one, while an
       inverter's threshold moves about half as much. An inverter centred at tt stays low at
       ff_cold and 1.32 V, so nothing is counted.
     - high
     - A self-biased mirror-loaded stage compares the two load currents and drives the output
       inverter rail to rail.
     - ``discriminator`` bench, rows ``discriminator_low`` and ``discriminator_high`` at 1.08
       and 1.32 V at every corner; ``counts_large`` at ff_cold.
   * - R5
     - The logic waited 2 us after reset while the bias may take 5 us, and a successive
       approximation cannot recover a wrong MSB. The trip and count benches started from an
       operating point, so no row would have shown it.
     - medium
     - The logic waits 300 cycles (6 us). The count bench starts from a 1 us supply ramp with
       reset released at 90% of the supply.
     - ``counts`` bench, rows ``counts_large``, ``counts_small`` and ``function_typical``;
       ``startup`` bench, row ``bias_startup``.
   * - R6
     - At the trip point both post-amplifier inputs sit 50 mV below the resting TIA output, and
       Vbe falls faster with temperature than Vgs. At ss_hot and 1.08 V that left the tails
       about 0.15 V, so gm and gain fell and the DAC step grew.
     - medium
     - Both tails are 80u/1u at 0.4 mA (Vdsat near 0.1 V), sized at ss_hot and 1.08 V.
     - ``zt`` bench prints ``tail1_v`` and ``tail2_v``; rows ``postamp_tail_headroom``,
       ``transimpedance`` and ``bandwidth`` at ss_hot.
   * - R7
     - The model took its transimpedance from the same channel bench it was compared with, so
       any fault moved both alike and the agreement row could not fail.
     - medium
     - The model is to be fitted from block testbenches (the TIA loaded by the post-amplifier
       input, and the post-amplifier loaded by the discriminator) and compared with the whole
       channel.
     - Row ``model_agreement``. The model is not built yet, so the row stands on the pending
       list.
   * - S1
     - The plan raised ``ready`` in the same cycle that removed the reference. The steering RC
       keeps ``iref`` in ``in`` for tens of ns while ``ready`` moves the half-unit cell at
       once, so the threshold falls below the current still flowing and the channel fires on
       release. A count window that opens at the first pulse does not see this.
     - high
     - After the last trial the logic applies the final code and drops ``ref_en``, but holds
       ``dark`` high and ``ready`` low for 8 more cycles. The on-gate of the steering pair is
       pulled up at once when ``ref_en`` falls. Counts are valid only while ``ready`` is high,
       and the count script counts from its rising edge, taking an output already high at
       release as a false count.
     - ``counts`` bench (``extra_counts`` enters ``miscounts``), rows ``function_typical`` and
       ``counts_small``; the script's tests cover a false count at release.
   * - R8
     - One trip run in 40 stopped with "timestep too small" in the replica npn at the instant
       the channel fired. A check that cannot run fails, so CI could fail at random.
     - high
     - The cause was found with self-heating on: a step of 3.6 ns into the discriminator's
       regenerative edge gave a Newton iterate with NaN on an npn's thermal node, which ngspice
       repairs only once per run. The trip and count testbenches limit the step to 1 ns, and
       the count testbench starts from rest.
     - ``trip`` and ``counts`` benches at every corner; row ``counts_hot_low_supply`` on the
       case that stalled; the trip bench's 40 runs with three seed draws on the extracted core,
       of which none of the 120 stalled (``doc/failures.rst``).
   * - R9
     - The 10 pF replica filter is 6724 um2 as one MIM device, over the deck's 5625 um2.
     - high
     - Two 58 um units (3364 um2 each) in the schematic and the layout.
     - ``tia`` configuration, DRC and LVS; rows ``input_noise`` and ``replica_phase_margin``
       on the extracted TIA.
   * - R10
     - Extraction gives each npn only ``Nx``, so self-heating comes back in every extracted npn
       with the NaN at the operating point, and the noise testbench read Rf's noise by a device
       name that extraction renumbers.
     - high
     - The schematic runs with the kit's self-heating. The NaN comes from the single-emitter
       units' 11 kK/W under ngspice's junction start; it is gone at the typical and cold
       corners, and at 70 C it appears once at the first operating point, which converges. The
       DAC testbench solves one operating point instead of six. The Rf share is taken from the
       TIA's transresistance, and a lone rppd is held to 4kT/R.
     - Every row of ``fait.toml`` on the extracted TIA and post-amplifier; rows
       ``feedback_resistor_noise`` and ``rppd_noise``.
   * - R11
     - The logic samples the MSB 6.4 us after reset. Had the bias taken the 5 us the locked row
       allows, the 0.6 us replica filter would have been about 80 mV short at the first trial.
     - medium
     - A project row holds the bias settling under 1 us, and the count testbench measures
       ``ref`` at the first trial against its settled value, from a cold start.
     - Rows ``bias_settled_early`` (0.41 us worst, at a crossing) and
       ``ref_settled_first_trial`` (under 0.05 mV at every corner and crossing run).
   * - R12
     - With ``count`` gated by ``ready``, the trip testbench's untrimmed window (during the start
       wait, ``ready`` low) would see no edge, the trip script would fail, and ``trip_error``
       would be lost on all 40 runs.
     - high
     - The trip testbench writes the ungated discriminator net beside ``count``, and
       ``scripts/trip_point.tcl`` reads the untrimmed trip point on ``disc`` and the trimmed one
       on ``count``. The count testbench checks that ``count`` stays low from the reset release
       until ``ready`` rises.
     - Script tests ``trip_reads_disc_then_count``, ``trip_untrimmed_disc_silent`` and
       ``trip_trimmed_count_silent``, and ``counts_early_*``; rows ``trip_error`` and
       ``count_held_until_ready`` at every corner.
   * - R13
     - The first schematic run took 17 minutes on 8 cores, and the drawn blocks, the model, the
       flow and the faults add about 55 core-minutes before any slowdown from extraction.
     - medium
     - One extracted trip run at ff_cold was timed before the layout keys went in (about
       5 minutes of CPU). Faults are aimed at the discriminator testbench and at the
       post-amplifier's LVS. With the drawn core and self-heating on, ``.ci/run`` took 35 minutes
       on 8 cores, over the 30 minute aim, 34 of them in the channel's sign-off, whose 40 trip
       runs are the largest part. With the model, the logic testbench, the flow and two more
       faults (the logic fault on the logic testbench, the DAC fault on one DAC run), it took
       37 minutes (clean clone of e3e2514). The faults took 70 s and the flow about 4 minutes.
       In the run before it (319ecd6, 41 minutes) the 40 extracted trip runs took about
       5.4 minutes each, 86% of the channel's CPU time, so the aim is missed by them alone, and they are not cut, because each is a seed and
       corner that the locked trip row names.
     - ``.ci/run`` wall time in the closing note of each issue.
   * - M1
     - The model's latch fired at +30 mV on the post-amplifier output for a 100 mV hysteresis, so
       a card fitted to the discriminator would have set the threshold 0.8 uA low.
     - medium
     - The model iterates its latch's loop gain so that it folds at exactly +v_hyst/2. The fit
       places the threshold on the discriminator's rising edge, which is what calibration trims.
     - ``model`` testbench (its calibrated firing level against the 10 uA reference, 9.83 to
       10.17 uA); the logic testbench, whose expected codes come from the same firing levels.
   * - M2
     - The model's noise form (white plus f^2, fitted above 5 MHz) leaves out the noise below a
       few MHz: 29 to 34 nA rms against 38 to 46 nA in the block runs.
     - low
     - None. The s-curve width and the false-count estimate are marked slightly optimistic in
       the datasheet. The margin is about 200 sigma, so no conclusion changes.
     - ``model`` testbench prints ``block_noise_na`` and ``model_noise_na`` at every corner.
   * - M3
     - A planted fault must move a figure of the model. The transimpedance compared by
       ``model_agreement`` is set by the TIA and post-amplifier, so a fault in the trim DAC
       would not move it.
     - medium
     - The model carries the threshold as five fitted bit weights. The planted DAC fault (eight
       of the MSB's sixteen units cut) moves the tt card's MSB weight from 5.89 to 2.96 uA and
       fails ``dac_msb_step_hot_low_supply``.
     - Fault ``dac_msb_half_weight``; a ``model`` run at tt on a patched copy.
   * - L1
     - The flow's own DRC count comes from the detailed router, which runs before the fill cells
       are placed, so the routed design with its fill had not been checked against the PDK's
       rules.
     - low
     - The flow script runs the PDK's KLayout DRC deck on the final GDS (one thread, density
       rules left to the chip) and adds its error count to the violations.
     - Row ``logic_violations``.
   * - C1
     - At the crossings with low-end resistors at 70 C and 1.08 V the DAC step grew to 0.56 uA
       nominal and its step across the MSB to 0.69 uA with mismatch, over the 0.6 uA row.
     - medium
     - DAC units 1u/3.5u (1.4 uA). The step is now 0.52 uA nominal at the worst crossing, and
       0.61 uA across the MSB in one of two mismatch samples there.
     - Rows ``dac_step_hot_low_supply`` and ``dac_msb_step_hot_low_supply``; ``make crossings``.
   * - C2
     - The count run at ff_hot_lv stalled at 9.194 us, repeatably, with self-heating on.
     - high
     - As R8.
     - Row ``counts_hot_low_supply``.
   * - C3
     - At ss_fastpass_hot_lv one of the DAC testbench's DC sweeps failed to find an operating
       point, so the DAC rows were lost there.
     - medium
     - The DAC testbench runs its six cases in one transient from one operating point.
     - ``dac`` bench at every corner, and at the hot crossings by ``make crossings``.
