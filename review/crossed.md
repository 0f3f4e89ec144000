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
| t_decide_ns | 0.415 | 0.515 | 0.325 | 0.365 | 0.580 | 0.330 | 1.6 at the slow corner |
| trip_offset_mv | 0.44 | -1.32 | 1.96 | -1.20 | 0.23 | 0.26 | |

## Sampler tracking time constant

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| tracking_tau_ps | 100.9 | 131.1 | 79.7 | 108.8 | 124.2 | 111.5 | 150 |

## Residue settling

The bench reads the plate error 1 ns after the select crosses half supply, and the settling time from that crossing to the last moment either plate is more than 0.5 mV off its line. The error budget of the plan gives residue settling and line kick 1 mV together, which is the line used here for the error figures.

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| settle_error_mv, 175 mV step | 0.27 | 1.51 | 0.03 | 0.80 | 0.11 | 0.78 | 1 |
| settle_small_mv, 25 mV step | 0.29 | 1.60 | 0.04 | 0.70 | 0.29 | 0.69 | 1 |
| settle_wide_mv, 350 mV step | 0.24 | 1.35 | 0.02 | 0.88 | 0.05 | 0.85 | 1 |
| settle_ps, 175 mV step | 822 | 1162 | 612 | 958 | 738 | 952 | |
| settle_small_ps | 842 | 1288 | 636 | 954 | 860 | 950 | |
| settle_wide_ps | 794 | 1092 | 588 | 954 | 652 | 948 | |
| swap_ratio | 1.000 | 0.998 | 1.000 | 1.000 | 0.999 | 1.000 | |

## Comparator

The comparator bench stopped at every corner, tt included, with "wrong or no decision 5 mV from the trip point", so it printed no figure. Since it fails at tt as well, this says nothing about the crossings. The stage decision time and the trim step above and below come from the decision and cal benches instead.

## Sampler gains and injection

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| gain_signal | 0.585 | 0.624 | 0.536 | 0.634 | 0.525 | 0.634 | at least 0.5 |
| threshold_vs_signal_pct | 0.28 | 0.11 | 0.43 | 0.06 | 0.19 | 0.14 | |
| residue_vs_signal_pct | 0.20 | 0.06 | 0.19 | 0.14 | -0.07 | 0.16 | |
| fold_crossed | -1 | -1 | -1 | -1 | -1 | -1 | |
| fold_cal | 1.003 | 1.001 | 1.004 | 1.002 | 0.999 | 1.003 | |
| injection_mv | -0.29 | -0.70 | -0.88 | -1.32 | 0.07 | -2.15 | 0.5 |
| droop_mv | 0.01 | 4.93 | 0.12 | -38.3 | 96.0 | -39.2 | 0.5 at the fast hot corner |
| track_tau_ps | 99.1 | 124.0 | 79.3 | 104.0 | 120.5 | 108.6 | 150 |
| switch_energy_fj | 1018 | 941 | 1124 | 1072 | 825 | 1273 | |

The bench takes droop as the drift of a 1.25 times full-scale sample from 10 ns to 17.9 ns, and says the figure is meant for the fast hot corner, since at slow corners the fold of so large a sample is still settling. The ss_cold_rc_low figure is that settling. The two hot fast figures are a loss of charge, which fits the forward-biased p-well junction that "NMOS switches at vcm are nearly off at ss_cold" expects for a large sample at ff_hot.

## Offset and trim step of one stage

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| offset_before_mv | 3.45 | 3.03 | 3.66 | 2.34 | 13.84 | 0.32 | |
| offset_zero_threshold_mv | 2.14 | 0.46 | 0.75 | 2.20 | 3.48 | 1.50 | |
| threshold_agreement_mv | 1.31 | 2.58 | 2.91 | 0.14 | 10.36 | 1.17 | |
| trim_step_mv | 1.853 | 2.131 | 1.816 | 2.141 | 1.725 | 2.003 | 2.0 |
| trim_average_lo_mv | 1.689 | 1.704 | 1.724 | 1.728 | 1.725 | 1.731 | 2.0 |
| trim_range_mv | 25.33 | 25.56 | 25.86 | 25.91 | 25.88 | 25.96 | |
| cal_fold_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Ladder

The ladder bench prints some 90 figures. These are the ones with a line in the plan, or that move most across the corners; the worst spread and pair resistance are taken over every line pair.

| Figure | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high | Limit |
|---|---|---|---|---|---|---|---|
| vref_current_i_ua | 192.8 | 162.7 | 228.9 | 160.2 | 232.3 | 160.3 | |
| vref_power_uw | 253.7 | 214.9 | 300.2 | 211.9 | 304.5 | 212.0 | |
| kick_s4p8_mv | 0.36 | 0.35 | 0.37 | 0.42 | 0.30 | 0.41 | 1, with residue settling |
| kick_s4p12_mv | 0.63 | 0.66 | 0.61 | 0.71 | 0.55 | 0.72 | 1, with residue settling |
| refill_s5p8_mv | 0.09 | 0.79 | 0.03 | 0.30 | 0.07 | 0.24 | |
| copy_error_s5p8_mv | 0.45 | 1.17 | 0.35 | 0.73 | 0.36 | 0.67 | |
| settle_plate_s5p8_mv | 0.68 | 5.91 | 0.69 | 1.20 | 0.83 | 1.14 | |
| threshold_s3_mv | -1.25 | -1.49 | -1.08 | -1.47 | -1.13 | -1.47 | |
| threshold_s4_mv | -0.73 | -0.91 | -0.61 | -0.90 | -0.65 | -0.89 | |
| threshold_s5_mv | -0.39 | -0.48 | -0.32 | -0.48 | -0.34 | -0.47 | |
| worst spread_mv | 9.9 | 14.8 | 7.5 | 14.9 | 6.9 | 16.1 | |
| worst rpair_ohm | 1843 | 2203 | 1540 | 2202 | 1554 | 2188 | |
| vcm_shift_mv | 5.8 | 9.1 | 5.0 | 9.5 | 3.9 | 11.0 | |
| trim_rail_shift_mv | -2.4 | -3.7 | -2.0 | -3.9 | -1.6 | -4.3 | |
| invalid_conversions | 69 | 73 | 57 | 73 | 56 | 73 | |

The kick stays within its line at every crossing. Line spread and pair resistance follow res high, and the three high RC crossings are about 1.5 times tt. The plan's 0.5 mV line for the code-dependent shift is already far exceeded at tt, as "Ladder line loading in the second cut" records, so the crossings add no new failure there. At ss_hot the stage-5 plate is still 5.9 mV from its final level 1 ns after the select, against 0.7 mV at tt, which agrees with the slow residue settling at that corner.

## What failed

| Bench | Corner | Figure | Value | Limit | Over by |
|---|---|---|---|---|---|
| residue | ss_hot | settle_error_mv | 1.51 mV | 1 mV | 0.51 mV |
| residue | ss_hot | settle_small_mv | 1.60 mV | 1 mV | 0.60 mV |
| residue | ss_hot | settle_wide_mv | 1.35 mV | 1 mV | 0.35 mV |
| sampler | ss_hot | injection_mv | -0.70 mV | 0.5 mV | 0.20 mV |
| sampler | ff_cold | injection_mv | -0.88 mV | 0.5 mV | 0.38 mV |
| sampler | ff_hot_low_supply | injection_mv | -1.32 mV | 0.5 mV | 0.82 mV |
| sampler | ff_hot_rc_high | injection_mv | -2.15 mV | 0.5 mV | 1.65 mV |
| sampler | ff_hot_low_supply | droop_mv | -38.3 mV | 0.5 mV | 37.8 mV |
| sampler | ff_hot_rc_high | droop_mv | -39.2 mV | 0.5 mV | 38.7 mV |
| cal | ss_hot | trim_step_mv | 2.131 mV | 2.0 mV | 0.131 mV |
| cal | ff_hot_low_supply | trim_step_mv | 2.141 mV | 2.0 mV | 0.141 mV |
| cal | ff_hot_rc_high | trim_step_mv | 2.003 mV | 2.0 mV | 0.003 mV |

The comparator bench failed at every corner, tt included, and gave no figure. The sequencer bench was not run, since at ss_hot it had not finished after 10 CPU minutes and was stopped. The droop at ss_hot and ss_cold_rc_low is the fold still settling, as the bench warns, and is not counted above.

Every decision time and tracking time constant is within its limit, the largest being 0.580 ns at ss_cold_rc_low and 131 ps at ss_hot. The sampler's gain stays above 0.5 at every crossing, with 0.525 at ss_cold_rc_low the lowest. The injection limit is the plan's line for the signal-dependent part, while the bench prints the whole residue against an equal input, so these rows bound it from above. The untrimmed offset at ss_cold_rc_low, 13.8 mV, and its threshold agreement of 10.4 mV stand out against 3.5 mV and 1.3 mV at tt. No limit holds a single unmatched run, but they are the largest of the set.

## CPU time per run

Seconds of user and system time, ngspice included, from the record.

| Bench | tt | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| decision | 22 | 25 | 32 | 22 | 20 | 22 |
| tracking | 31 | 27 | 26 | 30 | 29 | 28 |
| residue | 16 | 14 | 15 | 14 | 15 | 16 |
| comparator | 98 | 115 | 120 | 99 | 101 | 97 |
| sampler | 79 | 89 | 89 | 78 | 81 | 88 |
| cal | 48 | 41 | 61 | 42 | 40 | 49 |
| ladder | 378 | 335 | 414 | 353 | 308 | 312 |

The stopped sequencer run at ss_hot took 608 s before it was ended.
