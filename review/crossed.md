# Block benches at crossed corners

The locked corners pair slow devices with the cold end, the low supply and high RC, and fast devices with the hot end, the high supply and low RC. The specification allows 1.71 V to 1.89 V and -40 C to 125 C with any process, so each block's shortest bench was run once at five crossings of those choices, with no mismatch. The configuration is review/crossed.toml and `make review-crossed` runs it, two simulations at a time, and writes its record to review/crossed.txt. The tt column comes from the same target, from review/review.toml, or for the decision bench from the sign-off configuration, since the review configuration has no decision bench.

| Corner | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 125 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot_low_supply | ff | 1.71 V | 125 C | high |
| ss_cold_rc_low | ss | 1.71 V | -40 C | low |
| ff_hot_rc_high | ff | 1.89 V | 125 C | high |

For the first three crossings res and cap were chosen as follows. Slow devices at the hot end get high RC, which gives the slowest settling those devices can see. Fast devices at the cold end get low RC, the sharpest edges and the most injection. Fast devices at the low supply get high RC, since there the switches have the least drive while the leakage is at its highest.

All parameters are those of the locked corners, vref = 1.3 V, fclk = 50 MHz and a 1.6 Vpp range.

## Stage decision time at 5 mV

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| t_decide_ns | 0.415 | 0.515 | 0.320 | 0.365 | 0.585 | 0.330 | 1.6 at the slow corner |
| trip_offset_mv | 0.38 | -1.67 | 1.90 | -1.61 | 0.23 | 0.03 |  |

## Sampler tracking time constant

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| tracking_tau_ps | 99.7 | 128.5 | 79.2 | 106.2 | 123.5 | 109.1 | 150 |

## Residue settling

The bench reads the plate error 1 ns after the select crosses half supply, and the settling time from that crossing to the last moment either plate is more than 0.5 mV off its line. The error budget of the plan gives residue settling and line kick 1 mV together, which is the line used here for the error figures.

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| settle_error_mv, 175 mV step | 0.28 | 1.58 | 0.03 | 0.83 | 0.12 | 0.80 | 1 |
| settle_small_mv, 25 mV step | 0.30 | 1.60 | 0.04 | 0.72 | 0.27 | 0.70 | 1 |
| settle_wide_mv, 350 mV step | 0.24 | 1.39 | 0.02 | 0.91 | 0.05 | 0.88 | 1 |
| settle_ps, 175 mV step | 826 | 1172 | 616 | 964 | 742 | 956 |  |
| settle_small_ps | 846 | 1290 | 638 | 960 | 848 | 956 |  |
| settle_wide_ps | 796 | 1106 | 590 | 960 | 656 | 952 |  |
| swap_ratio | 1.000 | 0.998 | 1.000 | 1.000 | 0.999 | 1.000 |  |

## Comparator

The comparator block bench holds one phebe_slice deciding as stage 1 does. It finds the trip point by bisection
with trim at zero, at plus and minus one step, at plus and minus fifteen, and with a 100 mV threshold, then decides
5 mV either side of the untrimmed trip. Its first record gave no figure at any corner, tt included, because it read
the decision at the end of a run that went past the clock's fall, when the comparator had already reset; it now
judges the decision by the output that rose.

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| t_decide_ns | 0.472 | 0.580 | 0.372 | 0.416 | 0.640 | 0.370 |  |
| energy_fj | 582 | 584 | 586 | 588 | 494 | 702 |  |
| offset_mv | 0.016 | 0.016 | -0.016 | 0.016 | 0.000 | 0.016 |  |
| step_up_mv | 1.800 | 1.925 | 1.800 | 1.956 | 1.800 | 1.894 | 2.0 |
| range_up_mv | 25.88 | 25.78 | 25.94 | 26.06 | 25.25 | 26.22 |  |
| step_down_mv | 1.831 | 1.956 | 1.769 | 1.988 | 1.800 | 1.925 | 2.0 |
| range_down_mv | 25.91 | 25.81 | 25.91 | 26.09 | 25.25 | 26.25 |  |
| threshold_gain | 0.995 | 0.976 | 1.012 | 0.979 | 0.994 | 0.993 |  |

## Sampler gains and injection

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| gain_signal | 0.561 | 0.596 | 0.518 | 0.607 | 0.507 | 0.606 | at least 0.5 |
| threshold_vs_signal_pct | 0.30 | 0.14 | 0.41 | 0.07 | 0.27 | 0.15 |  |
| residue_vs_signal_pct | 0.23 | 0.08 | 0.20 | 0.16 | -0.01 | 0.18 |  |
| fold_crossed | -1 | -1 | -1 | -1 | -1 | -1 |  |
| fold_cal | 1.003 | 1.001 | 1.004 | 1.002 | 1.000 | 1.003 |  |
| injection_mv | -0.40 | -0.67 | -1.02 | -1.25 | -0.07 | -2.09 | 0.5 |
| droop_mv | 0.00 | -0.46 | 0.09 | -32.18 | 97.57 | -33.02 | 0.5 at the fast hot corner |
| track_tau_ps | 98.1 | 120.5 | 78.9 | 101.8 | 119.7 | 106.5 | 150 |
| switch_energy_fj | 1009 | 930 | 1117 | 1066 | 812 | 1266 |  |

The bench takes droop as the drift of a 1.25 times full-scale sample from 10 ns to 17.9 ns, and says the figure is meant for the fast hot corner, since at slow corners the fold of so large a sample is still settling. The ss_cold_rc_low figure is that settling. The two hot fast figures are a loss of charge, which fits the forward-biased p-well junction that "NMOS switches at vcm are nearly off at ss_cold" expects for a large sample at ff_hot.

## Offset and trim step of one stage

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| offset_before_mv | 2.37 | 0.02 | 3.34 | 2.02 | 0.01 | 1.45 |  |
| offset_zero_threshold_mv | 1.10 | 3.44 | 0.15 | 2.03 | 0.49 | 0.42 |  |
| threshold_agreement_mv | 1.27 | 3.43 | 3.49 | 4.05 | 0.48 | 1.04 |  |
| trim_step_mv | 2.034 | 2.303 | 1.903 | 2.353 | 2.000 | 2.197 | 2.0 |
| trim_average_lo_mv | 1.697 | 1.683 | 1.726 | 1.695 | 1.718 | 1.700 | 2.0 |
| trim_range_mv | 25.46 | 25.25 | 25.89 | 25.43 | 25.77 | 25.51 |  |
| cal_fold_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Ladder

The ladder bench prints some 90 figures. These are the ones with a line in the plan, or that move most across the corners; the worst spread and pair resistance are taken over every line pair.

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| vref_current_i_ua | 192.8 | 162.6 | 228.9 | 160.2 | 232.3 | 160.3 |  |
| vref_power_uw | 253.6 | 214.8 | 300.1 | 211.8 | 304.4 | 211.9 |  |
| kick_s4p8_mv | 0.36 | 0.35 | 0.37 | 0.42 | 0.30 | 0.41 | 1, with residue settling |
| kick_s4p12_mv | 0.63 | 0.66 | 0.61 | 0.71 | 0.55 | 0.71 | 1, with residue settling |
| refill_s5p8_mv | 0.09 | 0.79 | 0.03 | 0.30 | 0.07 | 0.24 |  |
| copy_error_s5p8_mv | 0.45 | 1.16 | 0.35 | 0.73 | 0.36 | 0.67 |  |
| settle_plate_s5p8_mv | 0.68 | 5.91 | 0.69 | 1.20 | 0.83 | 1.14 |  |
| threshold_s3_mv | -1.19 | -1.40 | -1.03 | -1.38 | -1.09 | -1.38 |  |
| threshold_s4_mv | -0.69 | -0.84 | -0.58 | -0.82 | -0.62 | -0.82 |  |
| threshold_s5_mv | -0.36 | -0.45 | -0.30 | -0.44 | -0.32 | -0.44 |  |
| worst spread_mv | 9.9 | 14.8 | 7.5 | 14.9 | 6.9 | 16.1 |  |
| worst rpair_ohm | 1842 | 2203 | 1540 | 2202 | 1554 | 2188 |  |
| vcm_shift_mv | 5.8 | 8.9 | 5.0 | 9.3 | 3.9 | 10.8 |  |
| trim_rail_shift_mv | 0.9 | 1.3 | 0.7 | 1.2 | 0.6 | 1.3 |  |
| invalid_conversions | 68 | 73 | 56 | 73 | 56 | 73 |  |

The kick stays within its line at every crossing. Line spread and pair resistance follow res high, and the three high RC crossings are about 1.5 times tt. The plan's 0.5 mV line for the code-dependent shift is already far exceeded at tt, as "Ladder line loading in the second cut" records, so the crossings add no new failure there. At ss_hot the stage-5 plate is still 5.9 mV from its final level 1 ns after the select, against 0.7 mV at tt, which agrees with the slow residue settling at that corner.

## What failed

| Bench | Corner | Figure | Value | Limit | Over by |
|---|---|---|---|---|---|
| residue | ss_hot | settle_error_mv | 1.58 mV | 1 mV | 0.58 mV |
| residue | ss_hot | settle_small_mv | 1.60 mV | 1 mV | 0.60 mV |
| residue | ss_hot | settle_wide_mv | 1.39 mV | 1 mV | 0.39 mV |
| sampler | ss_hot | injection_mv | -0.67 mV | 0.5 mV | 0.17 mV |
| sampler | ff_cold | injection_mv | -1.02 mV | 0.5 mV | 0.52 mV |
| sampler | ff_hot_low_supply | injection_mv | -1.25 mV | 0.5 mV | 0.75 mV |
| sampler | ff_hot_rc_high | injection_mv | -2.09 mV | 0.5 mV | 1.59 mV |
| sampler | ff_hot_low_supply | droop_mv | -32.2 mV | 0.5 mV | 31.7 mV |
| sampler | ff_hot_rc_high | droop_mv | -33.0 mV | 0.5 mV | 32.5 mV |
| cal | tt | trim_step_mv | 2.034 mV | 2.0 mV | 0.034 mV |
| cal | ss_hot | trim_step_mv | 2.303 mV | 2.0 mV | 0.303 mV |
| cal | ff_hot_low_supply | trim_step_mv | 2.353 mV | 2.0 mV | 0.353 mV |
| cal | ff_hot_rc_high | trim_step_mv | 2.197 mV | 2.0 mV | 0.197 mV |

The sequencer bench was not run, since at ss_hot it had not finished after 10 CPU minutes and was stopped. The droop at ss_cold_rc_low is the fold still settling, as the bench warns, and is not counted above.

Every decision time and tracking time constant is within its limit, the largest being 0.585 ns (stage) and 0.640 ns (comparator bench) at ss_cold_rc_low and 128 ps at ss_hot. The sampler's gain stays above 0.5 at every crossing, with 0.507 at ss_cold_rc_low the lowest, close to its line. The injection limit is the plan's line for the signal-dependent part, while the bench prints the whole residue against an equal input, so these rows bound it from above. The comparator bench's own trim steps stay within 2.0 mV at every crossing (1.99 mV at most), while the cal bench, which reads the step through the residue path, finds the first step over 2.0 mV at four corners; the two benches differ by up to 0.4 mV on the first step and agree on the 15-step range within 0.5 mV.

These records are from the schematic with 1.0 um MIM units, the mended cal bench and the mended comparator bench.

## CPU time per run

Seconds of user and system time, ngspice included, from the record, with up to eight other simulations sharing the machine.

| Bench | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| decision | 22 | 24 | 25 | 21 | 21 | 22 |
| tracking | 20 | 18 | 19 | 21 | 19 | 19 |
| residue | 14 | 12 | 10 | 14 | 15 | 12 |
| comparator | 130 | 131 | 130 | 136 | 133 | 127 |
| sampler | 78 | 74 | 76 | 81 | 80 | 79 |
| cal | 60 | 74 | 101 | 75 | 61 | 46 |
| ladder | 484 | 407 | 522 | 413 | 476 | 509 |

The stopped sequencer run at ss_hot took 608 s before it was ended.
