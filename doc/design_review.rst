Design review findings
======================

The plan of Phebe was reviewed before any circuit was drawn, by reading and hand calculation. A second reading of
the plan and the specification added cases S1 and S2. Cases C1 to C12 come from measurements of the first
converter and a reading of the revised plan. Cases D1 to D8 come from a reading and measurement of the first drawn
stage, and D9 from scratch runs of the drawn stage in the converter. This table keeps each finding, how serious it
is, what was changed, and the run or test that covers it. Runs are make targets whose results are written under
``review/``; "not yet built" means the part that the run needs does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The time-out came from the falling clock edge, about 10.3 ns at ss_cold, while the slowest code takes up to
       11 ns. A cut conversion fell back to a folded bit of 0, up to 7 LSB from the threshold, and reversed the ramp.
     - serious
     - Time-out from a cell chain started at the sampling edge (13 ns to 15 ns at ss_cold, at most 8 ns at
       typical). An undecided stage reads folded bit 1 (B1 = 1 for stage 1) and every later folded bit 0, which is
       the code next to its threshold.
     - ``make review-r1``: the converter at ss_cold with inputs placed by bisection within one LSB of one
       threshold of each stage, 13 runs. ``review/r1.txt``: every code beside its threshold, no conversion lost and
       none timed out; trip points minus ideal thresholds -0.014 / 0.086 / -0.117 / -0.039 / 0.117 LSB for stages 1
       to 5 (schematic, 1.6 Vpp). The run on the first record of the second cut gave no result, because ngspice's
       ``compose`` read the deck's negative thresholds as differences; mended.
   * - R2
     - With cal = 1 and B1 = 0 the signal pairs of stages 3 to 5 connected crossed and saw twice the threshold,
       far beyond the trim range.
     - serious
     - cal forces the signal fold straight inside the sampler, whatever the fold inputs say.
     - ``make review-r2r3``: the converter in calibration mode at ss_cold (``benches/calmode.sp``) with trims at full
       magnitude, each comparator's sign set by one bit of its index and then inverted, so every dec bit must follow
       its own trim, including those of stages 3 to 5 whose fold follows B1 in normal mode. The cal bench checks one
       stage's fold held crossed under cal. ``review/r2r3.txt``: 0 of 72 dec bits wrong at ss_cold, 0 timed-out and
       0 lost conversions (schematic). An earlier record of 5 wrong bits came from the deck's time step, which let
       the latches regenerate in two or three steps (``doc/notes/latch-time-steps.md``).
   * - R3
     - Calibrated comparators sit within a step of their trip point, so a calibration conversion through the
       binary search overran the time-out and the fallback read as a decision.
     - serious
     - In calibration all nine comparators fire together from stage 1's firing, and dec_valid reports a
       conversion that timed out.
     - ``make review-r2r3``: every calibration conversion valid. ``review/r2r3.txt``: 0 of 8 timed out at ss_cold
       (schematic).
   * - R4
     - A trim that unbalances the integrating nodes scales with I/gm, about 1.8 times across the corners.
     - serious
     - Binary-weighted trim capacitors on the reference inputs, far plates stepped by a fixed ladder voltage,
       equal dummies on the signal inputs. The sampling capacitors are made of the same unit as the trim.
     - ``make review-r4``: trim step and range from the cal bench at every corner, nominal devices.
       ``review/r4.txt``: first step 2.04 / 2.24 / 1.99 mV, average of 15 steps 1.70 / 1.67 / 1.71 mV, 15 steps
       25.5 / 25.1 / 25.7 mV at tt / ss_cold / ff_hot (schematic, cal bench with x4 clock drivers, 1.0 um MIM
       units). The average holds within 3 % over the corners, but the first step is larger than the average and
       passes the 2.0 mV limit at tt and ss_cold, where each trip also carries the 0.3 mV dead zone of a noiseless comparator
       (``doc/notes/cal-threshold-agreement.md``).
   * - R5
     - One decision a reading with 1.5 mV rms noise reads the wrong sign 5.9 % of the time, and the count runs
       away to 15.
     - serious
     - Majority of 16 conversions a reading, keep the nearer of the last two codes, retry a run to 15 once with
       the other sign and then flag it.
     - Not yet built: the controller and its noisy-comparator bench come with phebe_calctrl.
   * - R6
     - Residue charge shifts each line's DC level by up to 1.7 mV differential, partly code-dependent.
     - serious
     - Ladder current up to about 200 uA, a budget line for the shift, and a model that carries each line's
       voltage as a function of use.
     - The ladder block deck (``benches/blocks/ladder.sp``) gives the Thevenin resistance and shift of the stage
       copies. The model is not yet built.
   * - R7
     - About 2000 BSIM4 instances over 128 conversions take at least 16 CPU minutes a ramp.
     - serious
     - Trip points by bisection only, 80 MS/s and agreement in one range, a CPU budget of 10 minutes a ramp.
     - ``make review-r7``: CPU time of each bench (the tt ramp at 50 MS/s and 1.6 Vpp, decision at ss_cold, cal at
       tt with its eight mismatch samples). ``review/r7.txt``: the ramp 3,777 CPU seconds (63 minutes, half of it
       beside a whole signoff run), decision 22 seconds, cal 400 seconds for nine runs (schematic); a nonzero exit
       status there is a missed row (power) or a row not built yet (offset_calibrated). With the latches resolved
       (trtol 3) a ramp costs about 1.7 to 1.8 times the 37 minutes of the default time step, which did not resolve them
       (``doc/notes/latch-time-steps.md``); at ss_cold it takes about 73 minutes. The budget is 20 minutes at tt, and
       the ramp's time limit in ``signoff/phebe.toml`` is 150 minutes until the ramp meets it. Pending row
       project:review:R7.
   * - R8
     - A 0.26 LSB ramp step leaves each transistor transition uncertain by 0.13 LSB, so a true 0.45 LSB model
       error could pass.
     - serious
     - The agreement figure is the larger distance from the model's transition to the two ramp samples that
       bracket the transistor's.
     - Not yet built: comes with the model.
   * - R9
     - Top-plate sampling gives the residue a gain of Cs/(Cs + Cparasitic) against the signal's.
     - serious
     - Bottom-plate sampling, so input and residues share one gain, and a threshold pair that copies the signal
       path.
     - ``make review-r9``: signal, residue and threshold gains of the sampler measured separately.
       ``review/r9.txt``: 0.5611, 0.5624 and 0.5628 at tt, threshold 0.30 % and residue 0.23 % above the
       signal (schematic, real comparator load, 1.0 um MIM units).
   * - R10
     - The residue step of stage n+1 kicks the line pair of stage n while it decides.
     - minor
     - Each stage has its own isolated, decoupled copy of the lines, and the kick budget counts both lines.
     - Ladder block deck, kick figures.
   * - R11
     - A 125 ohm res_high_po segment is mostly contact head, with 2.2 mV of 3-sigma tap error.
     - minor
     - Segments of 21 parallel units, each 5 um long.
     - Ladder block deck; a mismatch run is not yet made.
   * - R12
     - 150 uW of switch drive buys minimum gates only.
     - minor
     - 300 uW for switch drive and 800 uW in all.
     - The ramp bench's power figure.
   * - R13
     - A 150 mV line step cannot settle in one clock after a change of rng.
     - minor
     - The datasheet states the invalid conversions after an rng change.
     - Ladder block deck, settling after an rng change.
   * - R14
     - No reset pin, so the first codes after power-up come from latches in unknown states.
     - minor
     - The time-out clears every firing path, and benches drop the first two codes and say so.
     - Ramp bench.
   * - R15
     - Overcurrent drives the input past full scale.
     - minor
     - Switches and clipping specified to 1.25 times full scale.
     - Sampler block deck (input switches from 0.4 V to 1.4 V); the ramp overdrives each end by half an LSB.
   * - S1
     - A converter stuck in the 0.8 Vpp range shows all 32 codes in order on the 1.6 Vpp ramp, because each
       code still gets one or two samples and the ends clip.
     - serious
     - A code counts as present only where it appears within one LSB of the input band it stands for.
     - ``tests/test_ramp.py`` (a converter stuck in the narrow range misses at least 16 codes), and the ramp rows
       use that measurement. The project's row range_select converts at 0.9 of full scale in the 1.6 Vpp range, and
       the planted fault ``tests/faults/ladder_range_tied_low.patch`` ties the ladder's range input low and must fail it.
   * - S2
     - Calibration of the whole converter is never simulated, so swapped trim buses, a wrong cal path or a wrong
       dec wire pass every row.
     - serious
     - A transistor run of phebe_adc with phebe_calctrl (N = 1) and nine different known comparator offsets,
       checking the residual offset of all nine comparators at each corner.
     - Partly covered: the project's rows calibration_dec and calibration_valid run the converter in calibration
       mode at tt (``benches/calmode.sp``), with trim patterns that catch any swap of two comparators' trim buses or
       dec wires, and the planted fault ``tests/faults/trim_bus_swap.patch`` swaps the buses of comparators 5 and 6
       and must fail them. ``make review-r2r3`` repeats the run at ss_cold. The run with the controller is not yet
       built and stands in the pending list.
   * - C1
     - Each residue selector output kept the last residue on about 150 fF of switch junctions and dumped it onto
       the next line it selected, so the code fell back by one step at 9 transitions of the 0.8 Vpp ramp at tt.
     - serious
     - The selection moves onto the signal bottom plates: each residue choice is one phebe_residue cell whose
       single-device switches connect a stage copy pair straight to one slice's plates, signed by B1. No
       intermediate node remains.
     - In the converter: eight phebe_residue cells switch the stage copies straight onto the slices' plates.
       The memory bench (``benches/memory.sp``, the project's row residue_memory) converts x = 15/16 after six
       conversions at mid-scale and after six at 15/16: the 30/31 trip point moves 2.13 mV at tt in the 0.8 Vpp
       range against 0.5 mV (signoff run, schematic). No node keeps a residue now; the shift is the lines' DC level moving with
       their use (R6, ``doc/notes/ladder-line-loading.md``). Pending rows residue_memory and project:review:C1.
   * - C2
     - Power was 1.65 mW at tt, half of it the samplers' switch drive.
     - serious
     - NMOS-only switches at vcm, single-device residue switches, no control decoding in the samplers (one driver
       a phase net in the sequencer), a time-out chain without MIM loads.
     - ``make review-power``: eight conversions at tt, 1.6 Vpp, with one supply for each block
       (``review/power.txt``, schematic): ladder 253 uW from vref, sampling phase drivers 493 uW, comparators
       109 uW, other logic 99 uW, comparator clocks and residue waits 95 uW, residue selects 33 uW, time-out
       33 uW, 1114 uW in all. The input PMOS gates are most of the sampling drive (``doc/notes/power.md``). Pending
       row power.
   * - C3
     - The cal bench fed the residues through 1 kohm with no decoupling and read the threshold at another time
       than its sampling, and printed 6 mV of offset that the comparator does not have.
     - serious
     - Residues from decoupled sources like the stage copies, through phebe_residue cells; threshold read at the
       sampling instant; offset at zero threshold compared with the offset at the stage's threshold.
     - ``make review-r4``: the cal bench finds the untrimmed trip at the stage-3 threshold and at zero threshold in
       one run, nominal devices. Its tracking and hold edges now follow top through gates as in phebe_sequencer,
       its comparator clocks come from x4 buffers, and the threshold is read from the line pair, since the bottom
       plates swing by 20 mV while top falls at ss_cold. ``review/r4.txt`` (schematic): the two offsets differ by
       1.28 / 0.75 / 0.38 mV at tt / ss_cold / ff_hot against 0.3 mV with 1.0 um MIM units (0.23 mV at ss_cold
       with the old 0.9 um units, 8.78 mV before the bench was mended), so the finding stands (``doc/notes/cal-threshold-agreement.md``, pending row project:review:C3). Attempts on
       record: equal on-resistance in the residue switches (``doc/notes/residue-switch-balance.md``, tt from 1.00 to
       0.61 mV on the old bench), and residue NMOS of 8 and 12 um, which traded tt against ss_cold and ff_hot.
   * - C4
     - The charge-sharing gain was 0.34, so the comparator's offset reached the input three times larger.
     - serious
     - Cs of 60 cells of cap_mim_m3_1 1.0 um x 1.0 um (75 cells of 0.9 um until the drawn stage showed that unit under
       the kit's minimum width), the trim unit one cell of that array, smaller switch
       junctions on the top node.
     - ``make review-offset``: the cal bench over 30 fixed-seed mismatch samples at tt. ``review/offset.txt`` on the
       second cut with 1.0 um MIM units and the mended cal bench: 6.82 mV sigma over 60 comparators (under 7.5 mV),
       mean -1.54 mV, largest 16.2 mV, inside the 25 mV trim range; g is 0.561 with the real comparator load (``review/r9.txt``). Schematic. signoff exits 1 on
       that run only because the cal bench prints no offset_after_mv until phebe_calctrl exists.
   * - C5
     - MIM-loaded delay cells slowed 1.8 times from tt to ss_cold against 1.45 times for the search.
     - serious
     - A time-out from a chain of plain cells, 1.25 to 1.3 times the slowest code at every corner.
     - ``make review-timeout``: the sequencer with comparator stand-ins (decision time 1 LSB from a threshold,
       set for each corner) at three corners, ``review/timeout.txt``: the time-out is 1.26 / 1.25 / 1.24 times the
       longest search at tt / ss_cold / ff_hot, 9.6 / 13.2 / 7.9 ns (schematic). The chain is plain delay cells,
       18 up and 18 down, with every fourth a clkdlybuf4s50. ff_hot is 0.01 under the window. Pending row
       project:review:C5.
   * - C6
     - A ramp took about 72 CPU minutes at tt.
     - serious
     - Fewer transistors: no decoding in the samplers, NMOS-only switches, four-device residue cells.
     - A ramp took 63 to 68 CPU minutes at tt with the latches resolved (trtol 3). Device bypass in the converter
       decks gives the same 128 codes on the tt ramp at 0.8 Vpp (``doc/notes/latch-time-steps.md``). With it the tt
       ramp at 1.6 Vpp takes 38 CPU minutes run alone (``make review-r7``, ``review/r7.txt``), and the ss_cold ramp at
       0.8 Vpp about 46 on a loaded machine, still against 20
       (pending row project:review:R7). In a 16-conversion run 79 % of the time is device evaluation, over about
       1,850 Newton iterations a conversion. The converter holds 2,850 transistors, 1,914 of them in the
       sequencer's standard cells, which draw every finger as a device; the specification has each decision clock
       the next stage through sky130_fd_sc_hd cells.
   * - C7
     - Transfer gain of 1.08 and codes up to 2 LSB off at tt.
     - serious
     - Cause found with block runs (``doc/notes/transfer-gain.md``): the ladder line pairs shrink by 3 to 5 %
       while converting, because every residue use and threshold sample forms a loop current from a p line into
       its n line that opposes the ladder current. Less charge a use (no selector junctions), pair decoupling
       and 32 ohm stage copies. The ramp prints the largest transition error.
     - Cause measured with ``review/review.toml`` bench transfer_gain on the first converter at tt: line pairs 2.5 to
       4.8 % short after ten conversions. On the second cut a twelve-input run at tt shows the stage 5 line pair 2 to
       4 % short while converting. The ramps print transition_error_lsb, held by the project's row
       transition_accuracy at 0.3 LSB: 0.488 / 0.528 LSB at tt (0.8 / 1.6 Vpp), 0.685 / 0.425 LSB at ff_hot and
       0.425 / 0.465 LSB at ss_cold (signoff run, schematic, 1.0 um MIM units). A line through the transitions has a
       gain of 1.030 / 1.033 at tt and 1.049 at 80 MS/s, and leaves 0.23 / 0.28 LSB, so the error is the lines'
       shrink with use, which grows with the conversion rate (``doc/notes/transfer-gain.md``). Pending row
       transition_accuracy.
   * - C8
     - The first trim step read 2.06 to 2.64 mV over the corners.
     - minor
     - See C11. The cal bench prints each comparator's step.
     - The cal bench prints trim_step_lo_mv and trim_step_hi_mv (first step), trim_average_lo_mv and
       trim_average_hi_mv, the larger of all four as trim_step_mv, and trim_range_mv. ``review/r4.txt``: first
       step 2.04 / 2.24 / 1.99 mV at tt / ss_cold / ff_hot, average 1.67 to 1.71 mV, under the 1.8 mV aim with a
       unit of one Cs cell in 60. No row holds the step yet, since the nominal first step is already over the
       limit at ss_cold (pending rows project:review:R4 and C11).
   * - C9
     - A time-out of at most 8 ns at tt that tracks the search is under the 13 ns floor at ss_cold.
     - serious
     - The 8 ns bound is dropped; the time-out is 1.25 to 1.3 times the slowest code at every corner.
     - As C5: ``review/timeout.txt``.
   * - C10
     - Resetting selector outputs to vcm would draw the node's full charge from a line at every conversion.
     - serious
     - No selector output node at all (C1); a line now gives (Cs(1 - g) + junctions) times the step a use.
     - In the converter (C1): the memory bench measures what a line still carries.
   * - C11
     - A 1 um2 trim unit against a differently drawn Cs moves the step with the MIM corner, and its mismatch puts
       3 % of comparators over 2 mV.
     - serious
     - The trim unit is one cell of the Cs array and the far-plate step is 50 mV between ladder taps 8 and 12,
       applied to both reference inputs in opposite directions, so the step is 2 Vs Cu/Cs, about 1.7 mV with the
       edge capacitance of a 1.0 um unit (62.5 mV and 75 cells of 0.9 um before, ``doc/notes/mim-unit-width.md``).
     - The cal bench prints trim_step_lo_mv and trim_step_hi_mv (first step), trim_average_lo_mv and
       trim_average_hi_mv, the larger of all four as trim_step_mv, and trim_range_mv. ``review/r4.txt``: first
       step 2.04 / 2.24 / 1.99 mV at tt / ss_cold / ff_hot, average 1.67 to 1.71 mV, under the 1.8 mV aim with a
       unit of one Cs cell in 60. No row holds the step yet, since the nominal first step is already over the
       limit at ss_cold (pending rows project:review:R4 and C11).
   * - C12
     - The ladder's 200 uA from 1.3 V is 260 uW, trim rails idle at zero trim save nothing once calibrated, and
       CPU was budgeted for the ramp only.
     - minor
     - Ladder budget 260 uW, trim rails counted, 870 uW in all; cal and model runs budgeted.
     - Budgets in the plan; the power row and the CPU record (R7) check them once the fixes are in.
   * - D1
     - With its fold crossed the first drawn stage read 52.6 mV of offset at the stage-3 threshold on the cal bench
       at tt with no mismatch (65.4 mV at ff_hot), where the schematic stage reads 2.4 mV. A converter with stages 2
       to 5 extracted read most negative inputs 1 to 3 LSB low.
     - serious
     - The fold gate lines, which switch after the top plates float, coupled unequally into the two nets of each
       pair, and the lines that switch after sampling kicked the signal side of each comparator harder than its
       reference side, so the two input pairs sat at different common modes. The hand-placed stage gives every
       pair net the coupling of its mirror and draws the signal and reference groups of each row alike.
     - Cause found on copies of the first drawing's extraction through the cal bench at tt
       (``doc/notes/stage-fold-offset.md``) and of the first hand-placed cut through the decision bench at ss_cold
       (``doc/notes/stage-side-kicks.md``). Rows stage_offset and stage_offset_zero_threshold of
       ``signoff/phebe_stage.toml`` hold the cal bench's offsets with no mismatch at 2.5 mV at tt, ss_cold and
       ff_hot: 1.85 / 1.32 / 0.68 mV at the threshold and 0.06 / 2.12 / 0.23 mV at
       zero threshold at tt / ss_cold / ff_hot (extracted, fourth hand-placed cut, ``signoff run
       signoff/phebe_stage.toml``). The decision bench's trip offset is within 0.47 mV of the schematic's at the
       three corners (``doc/notes/stage-layout.md``). Each comparator's untrimmed offset stays inside its own trim
       range over 8 mismatch samples at three corners only at ss_cold: ``make review-stage-margin``
       (``review/stage_margin.txt``, fourth cut) gives smallest margins of −5.84 / 8.61 / −12.84 mV at tt /
       ss_cold / ff_hot, with untrimmed offsets up to 30.8 and 38.1 mV at tt and ff_hot against a trim range of
       about 25 mV (``doc/notes/stage-trim-margin.md``, pending row project:review:stage_trim_margin).
   * - D2
     - The first drawn stage was channel-routed, with 2.9 pF of wiring: 79 to 86 fF on each bottom plate, about
       60 fF on each top plate and 112 fF on top. Its charge-sharing gain was 0.48 and its decision at ss_cold
       took 1.295 ns against 0.55 ns on the schematic.
     - serious
     - The stage is placed by hand in rows beside the array, with tracks given by hand and no packing or routing
       algorithm. The Layout section's wiring budgets are rows of ``signoff/phebe_stage.toml``, measured by
       ``python3 -m phebe.wiring`` on the extracted netlist (tests in ``tests/test_wiring.py``).
     - ``signoff run signoff/phebe_stage.toml`` on the fourth hand-placed cut (extracted): DRC 0 in both decks, LVS
       match, 38,159 um2, decision at ss_cold 1.37 ns against 1.6. Wiring 52.4 fF on a bottom plate, 50.1 fF on a
       top plate, 34.8 fF on a comparator input and 111.1 fF on top, against 20, 25, 25 and 60 fF; latch and
       integrating nodes equal within 0.04 fF; signal and threshold top plates 1.22 fF apart against 1 fF; worst
       mirror coupling 0.45 fF against 0.2 fF. Smallest charge-sharing gain 0.449 / 0.496 / 0.398 at tt /
       ss_cold / ff_hot against 0.5. The schematic stage itself gives 0.513 at ff_hot, so the gain row also needs
       more Cs or smaller top-node devices (``doc/notes/stage-gain-floor.md``). Pending rows under
       phebe_stage:spec and project:layout:phebe_stage.
   * - D3
     - The sequencer fired stages 3 to 5 as little as 0.54 / 0.73 / 0.45 ns after a residue select switched, so a
       stage whose previous stage decided fast fired on a residue still short of its line.
     - serious
     - Waits that cover the plate's settling from the stage's largest step to 1 mV (0.8 Vpp range) at every corner,
       set from the extracted converter.
     - ``make review-residue-wait`` (``review/residue_wait.sp``, ``review/residue_wait.txt``): the converter at
       0.8 Vpp with x = ±0.97 and ±1.2 reads each firing slice's plates against its line pair at its clock. The
       largest errors of stages 3 / 4 / 5 are 0.56 / 1.44 / 2.89 mV at tt, 5.43 / 1.45 / 0.86 mV at ss_cold and
       1.55 / 3.30 / 6.75 mV at ff_hot against 1 mV (schematic stage). The plates settle with about 0.13 ns at
       every corner while the waits scale like logic, and at ss_cold stage 3 fires while its fold is still
       settling (``doc/notes/residue-wait-at-the-clock.md``). The waits are not changed yet, since they must be
       set on the extracted converter (pending row project:review:D3).
   * - D4
     - The time-out chain gives 1.23 / 1.18 / 1.16 times the converter's longest search on the ramps at tt /
       ss_cold / ff_hot, and with the first drawn stage the ss_cold ramp ran past it and lost 4 codes.
     - serious
     - The time-out is set from the converter's own slowest search on the ramps, with the stages drawn.
     - The ramp bench prints timed_out_conversions, timeout_ns and timeout_ratio (``phebe/ramp.py``, tests in
       ``tests/test_ramp.py``), and row ramp_timeouts holds timed-out conversions at 0 at tt, ss_cold and ff_hot
       in both ranges. Signoff run (schematic stage): no conversion timed out on any ramp, and the time-out is
       1.31 / 1.31, 1.22 / 1.24 and 1.27 / 1.27 times the longest search at tt, ss_cold and ff_hot in the 0.8 / 1.6
       Vpp range (``doc/notes/timeout-in-the-converter.md``). The chain is to be set again once
       the converter runs the extracted stage (pending row project:review:D4).
   * - D5
     - A residue use draws its charge through the plate's capacitance, so 80 fF more on each plate raises the
       charge a use draws by 1.6 to 2 times, and top's 112 fF of wiring costs about 73 uW.
     - serious
     - D2's wiring budgets, then the line-use table of the ladder-loading note retaken on the drawn plates.
     - Not yet run: the converter does not simulate the drawn stage yet (pending row project:review:D5).
   * - D6
     - A 150 ps tracking time constant at ss_cold tied the input PMOS gate charge to 165 uW of sampling drive,
       more than a near-Nyquist input needs.
     - serious
     - Tracking budget of at most 400 ps, with a spread over the input range of at most 200 ps at ss_cold and
       the slices matched; the model carries τ(x).
     - The budget is in the plan. No input switch is resized to it yet: that belongs to the power work with the
       model, and the tracking bench still reads 147 ps at ss_cold (schematic).
   * - D7
     - The drawn stage was judged by its decision time alone; the decision bench printed a trip offset of 0 mV
       where the stage stayed undecided; the power split was taken at the default time step.
     - minor
     - Project rows on the drawn stage (gain, offsets, wiring, droop) and a recorded trim-margin sweep, undecided
       points reported as undecided, the power split rerun with the converter's time step.
     - ``signoff/phebe_stage.toml`` holds the rows. The decision bench reruns an undecided point for 12 ns after
       the clock and, if it stays undecided, prints undecided_points and no trip figure; the cal bench prints
       search_undecided and search_bracket_mv (``doc/notes/undecided-trip-points.md``). ``make review-power`` with
       trtol 3 and bypass: 1110.7 uW at tt, 1.6 Vpp, of which 493 uW sampling drive and 252 uW ladder
       (schematic, ``review/power.txt``). The x2 vcm drivers of stages 3 to 5 are unchanged until the converter
       runs the drawn stage.
   * - D8
     - A sample of 1.25 times full scale droops 32 mV over 15 ns at ff, 125 C on the schematic sampler.
     - minor
     - The droop of a full-scale sample at ff_hot, held against the error budget's 0.5 mV.
     - ``benches/droop.sp`` on the drawn stage, rows stage_droop (0.5 mV, 0.8 Vpp) and stage_droop_wide (1.0 mV,
       1.6 Vpp) at ff_hot: 0.31 mV and 1.99 mV (extracted, fourth hand-placed cut, ``signoff run
       signoff/phebe_stage.toml``), 0.98 mV and 9.76 mV on the schematic stage. The
       low top plate forward-biases the n+ diffusions of the switches at vcm into their p-well
       (``doc/notes/stage-droop.md``). Pending row phebe_stage:spec:stage_droop_wide.
   * - D9
     - Stages 2 to 5 drawn, cells laid out: ss_cold ramps miss codes, fall back and skip sampling edges.
     - serious
     - Not yet: wiring budgets, then waits and time-out set on the extracted converter.
     - Scratch runs (``doc/notes/drawn-stage-in-the-converter.md``), pending row project:layout:phebe_stage.
