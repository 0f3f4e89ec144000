Design review findings
======================

The plan of Phebe was reviewed before any circuit was drawn, by reading and hand calculation. A second reading of
the plan and the specification added cases S1 and S2. This table keeps each finding, how serious it is, what was
changed, and the run or test that covers it. Runs are make targets whose results are written under ``review/``;
"not yet built" means the part that the run needs does not exist yet.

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
     - ``make review-r1``: the converter at ss_cold with inputs placed on each stage's threshold by bisection.
       Not yet recorded: the run takes about an hour and did not finish here. The ramps show the longest search
       at 8.7 ns (tt) and 12.6 ns (ss_cold), over the plan's 11.5 ns, and the time-out at ss_cold runs past the
       next sampling edge (``doc/notes/timeout-window.md``), which this run is expected to show as lost
       conversions.
   * - R2
     - With cal = 1 and B1 = 0 the signal pairs of stages 3 to 5 connected crossed and saw twice the threshold,
       far beyond the trim range.
     - serious
     - cal forces the signal fold straight inside the sampler, whatever the fold inputs say.
     - ``make review-r2r3``: the converter in calibration mode at ss_cold (``benches/calmode.sp``) with trims at full
       magnitude, each comparator's sign set by one bit of its index and then inverted, so every dec bit must follow
       its own trim, including those of stages 3 to 5 whose fold follows B1 in normal mode. The cal bench checks one
       stage's fold held crossed under cal. ``review/r2r3.txt``: 0 wrong dec bits, 0 timed-out and 0 lost
       conversions (schematic).
   * - R3
     - Calibrated comparators sit within a step of their trip point, so a calibration conversion through the
       binary search overran the time-out and the fallback read as a decision.
     - serious
     - In calibration all nine comparators fire together from stage 1's firing, and dec_valid reports a
       conversion that timed out.
     - ``make review-r2r3``: every calibration conversion valid. ``review/r2r3.txt``: 0 of 8 timed out
       (schematic).
   * - R4
     - A trim that unbalances the integrating nodes scales with I/gm, about 1.8 times across the corners.
     - serious
     - Binary-weighted trim capacitors on the reference inputs, far plates stepped by a fixed ladder voltage,
       equal dummies on the signal inputs. The sampling capacitors are made of the same unit as the trim.
     - ``make review-r4``: trim step and range from the cal bench at every corner, nominal devices.
       ``review/r4.txt``: first step 2.21 / 2.64 / 2.06 mV and 15 steps 27.8 / 29.0 / 25.9 mV at tt / ss_cold /
       ff_hot (schematic). The first step is over 2 mV at every corner, so the trim is not yet uniform.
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
     - ``make review-r7``: CPU time of each bench. Not yet recorded by the target; a ramp took about 72 CPU
       minutes at tt (``/usr/bin/time`` over four ramps sharing eight cores), far over the budget of 10, about 4
       minutes of it in ngspice reading the kit's models. The cal bench takes about 2 CPU minutes a corner
       (``review/r4.txt``).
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
       ``review/r9.txt``: 0.3599, 0.3592 and 0.3596 at tt, residue 0.20 % low (schematic, comparator load by a
       stand-in capacitor).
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
