Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by three independent reads
that had only the specification and the plan: one on normal operation, one on limits, errors and
mode changes, and one against the budgets. A second read of the plan and the specification
added case S1. A read of the first channel as built, and of the plan for the drawn core, added
R8 to R13, the runs at the crossings of the ranges added C1 to C3, and the work on the model
and the logic's flow added M1 to M3 and L1. A read of the drawn core, the model and the logic as
built added R14 to R22, a review of the repair plan added R23 to R27, and a hot count run made
during the repairs added C4. A fourth round on the detector's own dark-count rate, on standby
and on the threshold's drift added R28 to R34, the standby runs added S2 and S3, and a run with
a pad's capacitance on the reference pin added R35. Each finding came with a failing case
worked by hand or shown in a run. The table keeps what was found, how the design answers it,
and which testbench and row show that it holds.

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
     - The off-gate of the PMOS steering pair rises through two RC sections, so the reference is
       half on 26 to 35 ns after ``ref_en`` rises. The off branch feeds a diode-connected
       npn13G2 in series with 2 kOhm, and both switches are in triode when on, which holds
       ``iref`` within 40 mV of the input.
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
       the count testbench starts from rest. With the confirmation windows one trip run in 40
       still stalled at a slow edge; see C4 for the cure.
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
       ``ref`` at the first trial against its settled value, from a cold start. Since R25 the
       start wait is 128 cycles (2.56 us) and the replica filter 20 kOhm and 10 pF (0.2 us), so
       a bias that took the row's 1 us would still leave the filter 7 time constants.
     - Rows ``bias_settled_early`` (0.41 us worst at a crossing, on the earlier design) and
       ``ref_settled_first_trial``.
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
       corner that the locked trip row names. After R25 the trip runs stop once their figures
       are taken, and ``.ci/run`` took 20 minutes (clean clone of 897d501).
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
     - The model's noise form (white plus f^2, fitted above 5 MHz) leaves out the replica
       filter's bump and the flicker noise below a few MHz.
     - low
     - None. With the f^2 term heard by the noise analysis (R21) the model has 37 to 45 nA rms
       from 1 kHz to 200 MHz against 38 to 46 nA in the block runs, 1.6 to 2.4% low.
     - Row ``model_noise``; the ``model`` testbench prints ``block_noise_na``,
       ``model_noise_na`` and ``noise_error_pct`` at every corner.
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
   * - R14
     - Built through ``.ci/run`` in a clean clone, Magic wrote one of the post-amplifier's four
       EXTBlock shapes from its MASKHINTS property, while a bare ``make layout`` wrote all four,
       and one more environment variable flipped the result. With three resistors dropped by
       the extraction every channel row read nonsense.
     - high
     - The mask hints are gone. After Magic writes a block, ``scripts/extblock.py`` draws
       EXTBlock over every rppd body it finds in the GDS (PolyRes under SalBlock and pSD), and
       ``make layout`` deletes the GDS and fails when the shapes differ in number from the
       rppd devices of the block's schematic. Builds with the plain environment, with
       ``env -i`` and with 60 extra variables gave layouts equal in every layer.
     - Script tests ``extblock`` (a GDS with one shape removed, none, a missing or garbled
       schematic); the count printed by every ``make layout`` (8 in the TIA, 4 in the
       post-amplifier, in the sign-off named in the README).
   * - R15
     - At ss_hot the first post-amplifier tail had 0.182 V across it against a Vdsat of
       0.229 V, and the second 0.225 V against 0.229 V. The row ``postamp_tail_headroom`` asked
       for 0.12 V, below the device's own Vdsat, and no tail width could help, because the
       tails' gate was the bias block's ``vbn`` and a wider mirror only carries more current.
     - high
     - The tails are 320u/1u on a gate of their own (``vbt``, a local mirror at a fortieth of
       their current), and the first pair is 30u/0.5u a side, which lowers its Vgs. Each tail
       has 78 mV or more above Vdsat at every corner and 104 mV at the hot low-supply crossing
       (operating point of each tail in schematic runs of the zt testbench, 2026-12-21 about 08:45
       UTC). The post-amplifier was redrawn (2,390 um2).
     - Rows ``postamp_tail_triode`` and ``postamp_tail_triode_hot_low_supply``: the first
       stage's common-mode gain at 1 MHz, from a second post-amplifier held at the channel's
       levels (0.14 to 0.15 with the tail in saturation, 0.34 for the old design at ss_hot,
       0.2 at the onset of triode); the old row ``postamp_tail_headroom`` stays.
   * - R16
     - An extra count at release, between the trains or after them was judged only at tt and
       one moved crossing.
     - medium
     - The locked row ``function_every_corner`` holds miscounts at zero at every corner.
     - ``counts`` bench, rows ``function_every_corner`` and ``function_typical``; S1.
   * - R17
     - The untrimmed ramp ended at 16 uA, and an untrimmed trip above it stopped the trip script
       before it printed ``trip_error``; the crossings reached 15.9 uA.
     - medium
     - The untrimmed ramp runs to 25 uA. The trip script prints the trimmed figures first, and
       when the untrimmed window shows no trip it says so on stderr, leaves the reported figure
       out and still exits normally.
     - Script tests ``trip_untrimmed_disc_silent``, ``trip_untrimmed_high_at_start`` and
       ``trip_untrimmed_no_crossing``.
   * - R18
     - In the npn array the main tracks ran inside and the replica tracks outside, so ``out``
       had 45.9 fF against ``rout`` 62.0 fF and ``base`` 32.3 fF against ``rbase`` 44.0 fF; in
       the cross-quad ``s1n`` ran beside both gates and ``t1`` beside ``s1p`` only.
     - medium
     - The tracks alternate row by row in both arrays, ``out`` leaves the array on the mirror
       image of ``rout``'s run to the filter resistor, and the post-amplifier's ``t1`` strap
       runs between the two outputs.
     - Bench ``matched`` (the extracted capacitance of each pair from the channel's netlist),
       rows ``matched_out``, ``matched_base`` and ``matched_s1`` within 5%: 1.001, 0.9996 and
       1.0025.
   * - R19
     - One dark count in a trial's reference window fired the discriminator, the reference held
       it, and the bit was cleared: in the logic testbench one pulse moved the code from 20 to
       15 (+1.8 uA) and from 22 to 15 (+2.6 uA).
     - high
     - A trial that does not fire keeps its bit at once. One that fires is confirmed in two
       more windows, each after a 2-cycle gap with the reference off, and clears its bit only
       when all three fire.
     - ``logic`` bench cases ``dark_one`` and ``dark_two`` (one and two pulses in a trial that
       must not fire), ``dark_fired`` (a pulse in a trial that fires) and ``dark_three`` (all
       three windows hit, which clears the bit as predicted); the ``trip`` bench puts a dark
       pulse in the first window of every trial on transistors, so all 40 trip runs hold
       ``trip_error`` with it.
   * - R20
     - With the reference open the search ended at 11111 (about 4 uA low), and with the
       discriminator stuck high at 00000, and ``ready`` rose in both cases.
     - high
     - A search that ends at 00000 tries it again and fails if the reference fires there
       (confirmed); one that ends at 11111 tries it again with the half unit moved and fails
       unless the reference fires. A failure raises ``cal_fail``, removes the reference and
       keeps ``ready`` low and ``dark`` high.
     - ``logic`` bench cases ``open_reference``, ``disc_stuck_high``, ``below_range`` and
       ``above_range``.
   * - R21
     - The model's voltage noise reached the input only through a time derivative, which
       ngspice's noise analysis evaluates as zero, so the model had 31.6 nA against 40.8 nA in
       the block runs at tt, and the s-curve and the false-count estimate were too narrow.
     - high
     - The f^2 term is a flicker noise of exponent -2 injected at the input, beside the white
       term. Each term is held to a figure worked by hand.
     - Row ``model_noise`` at every corner; the model tests of the noise terms, with a planted
       copy that puts the f^2 term back through the derivative.
   * - R22
     - The model was judged only on the 1 MHz gain it is built from, so a wrong pole, threshold
       or noise term could not fail any row.
     - medium
     - The model testbench prints its DC trip point, bandwidth and input noise against the
       channel's and the block runs'.
     - Rows ``model_trip_point`` (within 0.2 uA), ``model_bandwidth`` and ``model_noise``
       (within 10%) at every corner.
   * - R23
     - Confirmations make the calibration's length depend on the code, so the trip and count
       testbenches' fixed windows would have opened before ``ready`` or, at ss_cold, let the
       ramp add current to the last trials.
     - high
     - Both testbenches integrate ``ready`` into a time since the release and start the trimmed
       ramp and the pulse trains from it; the scripts take their windows from ``ready``'s rise.
       The logic testbench waits for ``ready`` or ``cal_fail``.
     - Rows ``trip_error``, ``counts_large``, ``counts_small`` and both function rows at every
       corner; script test ``counts_late_release``.
   * - R24
     - Two windows of about 130 ns each still let two dark counts clear a kept bit, about 1.5%
       of kept bits at 1 Mcps.
     - medium
     - Three windows, with the sample 5 cycles (100 ns) after the reference comes on, so a
       window is exposed for about 85 ns.
     - ``make calyield`` on the model: 0 of 1000 calibrations off by more than 1 uA at
       1 Mcps, 10 at 3 Mcps and 200 at 10 Mcps, which the law of independent windows carries to
       4.7 to 5.8 in 10,000 at 1 Mcps; 91 of 1000 for the single-sample search.
   * - R25
     - The last clean run took 36.6 minutes, and the confirmations lengthen every calibration.
     - medium
     - The start wait is 128 cycles (2.56 us), with the replica filter at 0.2 us; the trimmed
       ramp and the pulse trains start from ``ready``; the trip transient stops 20 ns after the
       channel trips, and the count transient 0.1 us after the small train.
     - ``.ci/run`` took 20 minutes on 8 cores (clean clone of 897d501, against 36.6 before);
       with all five blocks drawn it took 43.9 minutes on Magic's netlists (7eae5e6) and 15.1
       minutes once the channel simulated them with their parallel fingers merged (484b7e9);
       rows ``ref_settled_first_trial`` and ``bias_settled_early``.
   * - R26
     - Extraction is capacitance only and the kit draws mismatch per device, so a DC row on an
       extracted block cannot see a placement error.
     - medium
     - Every layout script computes the centroids of its matched groups from its own placement
       and stops before writing the GDS when one is off by more than the tolerance it states:
       the npn array's replica units against the main ones, the post-amplifier's cross-quad,
       the bias pair's eight xn2 units against xn1, each DAC bit and the half-unit cell
       against the array's centre, and the discriminator's input pair, diodes and
       cross-coupled pair. The matched-net capacitances of every drawn block are held by rows,
       and each new block has a row that its wiring can move: the bias's start-up
       (``bias_settled_early`` in ``signoff/bias.toml``), the DAC's settling after the MSB code
       step (``dac_settle``) and the discriminator's delay (``discriminator_delay`` in
       ``signoff/discriminator.toml``, 27% slower once drawn).
     - ``make layout``; bench ``matched`` (rows ``matched_out``, ``matched_base``,
       ``matched_s1``, ``matched_dac_outputs``, ``matched_left_right``,
       ``matched_discriminator_inputs``); the three block configurations; the planted DAC
       unit wired to the wrong bit, caught by LVS.
   * - R27
     - A search that ends at 11111 can still be within half a step once the half unit moves, so
       failing every search that ends there would fail a good channel.
     - low
     - The check at 11111 is made with the half unit moved, and the channel is released if the
       reference fires there.
     - ``logic`` bench case ``at_31``.
   * - C4
     - Runs stopped at a discriminator edge after an npn's self-heating node received NaN: a
       count run at tt moved to 70 C and 1.08 V, one trip run in 40 of a clean-clone sign-off,
       and the DAC testbench at tt once the step limit was 0.5 ns. A check that cannot run
       fails, so about one long run in 50 would have failed CI at random.
     - high
     - Every configuration puts a 1e12 Ohm shunt on every node (``rshunt``), because the ideal
       test reference and the extracted rppd bodies (floating behind 1e15 Ohm) left nodes that
       nothing ties down in a Newton iterate. All three runs then went through at their
       original settings. The testbench reference also cannot drive its output above the
       supply, and the long transients keep a 0.5 ns step limit (0.4 ns in the trip testbench since
       R35).
     - ``trip``, ``counts`` and ``dac`` benches at every corner, in the sign-off named in the
       README (no stall in 50 long runs) and in a second mismatch draw of the same runs
       (``--seed 2``, no stall); ``doc/failures.rst``.
   * - R28
     - The detector's dark current is carried by single-photon pulses of 2.1e-13 C, so 1 uA at
       70 C is 4.8 Mcps, while the calibration was sized for 1 Mcps. The model's record of the
       three-window search ended 29 of 1000 calibrations more than 1 uA off at 4.76 Mcps.
     - high
     - Seven windows a trial (``WINDOWS`` in ``rtl/fait_cal.sv``): a window is hit with a
       chance of about 0.33 at 4.8 Mcps, and a kept bit is lost only when all seven are hit.
       The sample stays at 100 ns, at least 37 ns after the reference is within 1% at every
       corner.
     - ``make calyield`` (1000 calibrations at each of 1.6, 3, 4.8 and 10 Mcps, carried to 1.6
       and 4.8 Mcps by the law of independent windows); bench ``dark_pulses``, row
       ``trip_trimmed_dark_pulses`` (three seeded trains of single-photon pulses at ss_hot).
   * - R29
     - Standby would leave about 11 uA flowing through the TIA's ``goff`` divider, and the
       mirrors behind ``vbl`` and ``vbt`` would decay as 1/t. A running clock into the logic
       draws about 50 uA.
     - high
     - A PMOS in series with the divider, off in standby (the divider has since gone, R35);
       ``vbl`` pulled to the supply, ``vbt`` to ground; the bias's gates pulled to their off
       rails and its start-up held off. The system stops ``clk`` in standby, which the
       datasheet states with the figure, and the flow prints the logic's Liberty leakage as an
       estimate.
     - Bench ``startup``, rows ``standby_current``, ``standby_current_corners`` and
       ``standby_current_hot_fast``; the planted fault ``vbl_pullup_left_out`` (caught by
       ``standby_current``); bench ``flow`` (``leakage_typ_na``, ``leakage_hot_na``,
       ``clocked_typ_ua``).
   * - R30
     - More windows push the trip and count transients past their fixed ends of 9.5 us, so a
       code that clears three or four bits loses its figures.
     - high
     - The trip transient ends at 12 us and the count transient at 13 us, past the slowest
       release of seven windows; both still stop once their figures are taken. The wake
       testbench runs to 26 us and stops 0.1 us after its small train.
     - Benches ``trip``, ``counts`` and ``wake`` at every corner.
   * - R31
     - A pulsed dark current left on after the calibration measures a pulse instead of the
       threshold, and a sample moved earlier than 94 ns would leave the trip testbench's armed
       pulse after it.
     - medium
     - The pulsed-dark testbench cuts its train when ``ready`` rises. The trip testbench times
       its armed pulse from the sample instant, ``sample_cycles`` clock periods after the window
       opens, less 6 ns.
     - Bench ``dark_pulses``; bench ``trip``, row ``trip_error``; script test
       ``trip_sample_matches_logic``.
   * - R32
     - Grounding the discriminator's ``decision`` node in standby raises ``disc`` about 0.2 ns
       after ``standby`` rises, before ``ready`` falls, so ``count`` would carry a false pulse.
     - medium
     - ``decision`` is pulled to the supply in standby (xsbd), which holds ``disc`` low.
     - Bench ``wake``, row ``standby_count_edges`` (standby rises 18 ns after a pulse, with
       pulses in standby and in the wake's start wait).
   * - R33
     - Three windows were not shown to meet the target at body temperature: at 1.6 Mcps the law
       of independent windows gives about 2 calibrations in 1000 more than 1 uA off, and a
       record of none in 1000 cannot show a rate below 1 in 1000.
     - low
     - Seven windows, as for R28, and the record at 1.6 Mcps rerun.
     - ``make calyield``.
   * - R34
     - The datasheet's drift after trim, 0.3%/K, came from the first estimate and was never
       measured.
     - low
     - A testbench calibrates at 27 C at tt, holds the code and takes the trip point at 37 and
       70 C with the dark current of each temperature; the datasheet gives the figures and the
       recalibration rule (a reset or a standby cycle once the capsule is at body temperature).
     - ``make drift`` (``records/drift.toml``, bench ``drift``).
   * - S2
     - With ``vbt`` grounded, the post-amplifier's two 320u tails still leaked through the
       pairs from the loads in standby: 0.37 uA at tt and 6.9 uA at ff, 70 C and 1.32 V, more
       than the 5 uA allowed.
     - high
     - A 40u/0.13u footer under each tail, off in standby. In series with an off footer the
       tails leak tens of nA.
     - Bench ``startup``, row ``standby_current_hot_fast``.
   * - S3
     - The footers drop about 6 mV at the tails' 400 uA, and with the tail-bias diode still on
       ground the tails lost a tenth of their current and the post-amplifier 1.1 dB of gain
       (13.36 to 12.22 dB at ss_hot on its extracted layout).
     - medium
     - The diode stands on a footer of its own, a fortieth of the tails' (1u/0.13u), so it sees
       the same drop and the tails keep their current.
     - ``signoff/postamp.toml``, row ``postamp_gain``; bench ``zt``, rows
       ``postamp_tail_headroom`` (now the tail's own drain-source voltage above its footer).
   * - R35
     - With 0.3 pF on ``iref``, each turn-on discharged the parked pin into ``in``, and
       calibration ended 1.22 to 1.55 uA high at tt.
     - high
     - The off switch is driven low when parked, so the pin follows ``dum`` or ``in``.
     - Bench ``steering``; ``trip_error`` with the pad.
