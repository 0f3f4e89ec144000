# Transfer gain of the first converter

The first converter's transfer had a gain of about 1.08 because its ladder lines shrank toward vcm while it
converted. Every residue step and every threshold sample takes charge from a line above vcm and returns it into
the mirror line below vcm, so the average charge forms a loop current from each p line, through the plates, into
its n line and back up through the middle of the ladder. That current opposes the ladder current in the inner
segments, so every inner line pair shrinks by about the same fraction, and thresholds and residues both act small
against the signal. In the first converter each use drew four to five times Cs(1 - g), because the plates and the
selector outputs carried about 100 fF and 150 fF of switch junctions, and the pair resistance was about 2 kohm.

## What the comparators saw

The converter ran at tt with inputs at x = +0.27, +0.52, +0.77, -0.27, -0.52, -0.77 and again +0.27, +0.52,
+0.77, each held for one conversion after two conversions at mid-scale. The table gives each copy pair's
difference against its ideal tap difference, before the first conversion and after ten.

| Pair | 1.6 Vpp, start | 1.6 Vpp, after ten | 0.8 Vpp, start | 0.8 Vpp, after ten |
|---|---|---|---|---|
| s2p8, stage 2 residue | -0.14 % | -4.32 % | -0.14 % | -3.28 % |
| s3p8, stage 3 residue | -0.14 % | -4.32 % | -0.14 % | -3.28 % |
| s4p12, stage 4 residue | -0.14 % | -3.20 % | -0.14 % | -2.79 % |
| s5p14, stage 5 residue | -0.14 % | -2.51 % | -0.14 % | -2.47 % |
| s3tp, stage 3 threshold | -0.14 % | -4.76 % | -0.14 % | -3.31 % |
| s4tp, stage 4 threshold | -0.14 % | -4.80 % | -0.14 % | -3.31 % |
| s5tp, stage 5 threshold | -0.14 % | -4.82 % | -0.14 % | -3.30 % |

The lines were still moving after ten conversions, since the master lines settle with time constants of several
conversions. In conversion 9 (x = +0.52) the plates and comparators saw the following.

| Figure | 1.6 Vpp | 0.8 Vpp |
|---|---|---|
| Stage 2 hi residue on its bottom plates when it fired | -6.21 % | -4.87 % |
| Its copy pair s2p8, s2n8 at the same time | -5.98 % | -4.78 % |
| Stage 3 hi residue on its bottom plates when it fired | -7.08 % | -5.55 % |
| Stage 3 threshold on the threshold-pair plates when they opened | -4.79 % | -3.07 % |
| Input on stage 1's plates when they opened, against vip - vin | +0.14 % | +0.17 % |
| Rise of vcm over the ten conversions | 5.45 mV | 2.59 mV |

So the input is sampled right, and residues and thresholds arrive 3 to 7 % small, which is the 1.08 gain of the
ramp and of the random DC inputs. The plates follow their copies to within about 0.2 % (settling), and the
threshold pairs hold what their line gave them.

## Where the charge went

The charge that conversion 9 drew through each copy resistor (129.5 ohm at tt) is in the next table, p side and
n side. Line 8 moves 200 mV a side in the 1.6 Vpp range and 100 mV in the 0.8 Vpp range.

| Copy | 1.6 Vpp | 0.8 Vpp | Charge over step, per plate |
|---|---|---|---|
| s2p8 / s2n8 (two plates from the input) | 54.8 / -61.4 fC | 27.6 / -32.9 fC | about 145 fF |
| s3p8 / s3n8 (one plate through a selector) | 37.2 / -22.3 fC | 21.6 / -11.4 fC | about 150 to 165 fF |
| s4p8 / s4n8 | 47.0 / -28.6 fC | 26.5 / -15.5 fC | about 190 to 210 fF |
| s5p8 / s5n8 | 45.5 / -29.8 fC | 25.6 / -14.8 fC | about 190 to 200 fF |
| s3tp / s3tn (two threshold plates) | 31.0 / -21.5 fC | 16.2 / -8.9 fC | about 125 to 130 fF |

Against Cs(1 - g) = 40 fF (Cs = 61 fF, g = 0.34) each residue use drew 150 to 210 fF of charge over its step. A
stage 2 plate, which has no selector, drew about 145 fF, so about 100 fF sits on the plate itself (the input,
calibration, vcm and residue gates of the sampler). The selector outputs add 45 to 65 fF more, and they also carry
the last residue into the next conversion (the memory of finding C1). A threshold plate took about 130 fF,
Cs(1 - g) and about 90 fF of junctions.
The p sides draw more than the n sides return, because the junction capacitance depends on the voltage; the
difference goes into vcm, which rose by 2.6 to 5.5 mV.

In the 1.6 Vpp range line 8 gave about 163 fC a conversion (average of p and n), 8.2 uA at 50 MS/s. The first
ladder's pair resistance for line 8 (ladder, range multiplexers and copies) was 2122 ohm, so the pair shrinks by
about 17.4 mV of 400 mV (4.3 %), as measured. Loop currents of the outer lines flow through the
inner segments as well, which is why line 4 and the threshold lines shrink by as much.

## Causes that were ruled out

The sampler's path gains are equal within 0.2 % (signal 0.3599, residue 0.3592, threshold 0.3596 in the design
review run R9), and the held input above is within 0.2 % of the source. The threshold pair holds its line to
within 0.5 %. vcm moves during hold, but a common shift of vcm cancels between the p and n plates; it acts only
through the ladder, where a current into vcm shrinks the line pairs by a few tenths of a percent.

## Fix

The loop current is the charge a use draws times the conversion rate, and the shrink is that current times the
pair's resistance through the ladder. The fix cuts the charge a use draws: no selector output node (its
junctions and its memory go), single-device switches on the plates, so that a use draws about Cs(1 - g) plus
10 fF of junctions instead of 150 to 210 fF. A block run of a rebuilt ladder (not in the tree yet) with such loads still shrank the inner pairs by
0.3 to 1.3 % with only the thresholds and stage 2 drawing, and by about 1.8 % more in the busiest code pattern,
which is ten times the code-dependent budget; a ladder within 260 uW cannot remove that, so a use that does not
depend on the code (a dummy plate taking the lines a slice leaves unused) is the next step. The rebuilt slice and
ladder are not in the converter yet; the figures above are all from the first converter.

## Second converter

The second converter's ramps still read a gain above 1. A straight line through the transitions of each ramp
(`phebe.ramp.transfer_fit`, which the ramp bench now prints as transfer_gain, transfer_offset_lsb and
transition_error_after_gain_lsb) gives the following, from the codes of the clean-clone signoff run on the tree of
the latch time-step fix (schematic).

| Ramp | Gain | Offset | Largest transition error | Left after the line |
|---|---|---|---|---|
| tt, 0.8 Vpp | 1.029 | -0.01 LSB | 0.449 LSB | 0.220 LSB |
| tt, 1.6 Vpp | 1.032 | 0.00 LSB | 0.488 LSB | 0.269 LSB |
| tt, 0.8 Vpp, 80 MS/s | 1.045 | 0.04 LSB | 0.685 LSB | 0.253 LSB |
| ss_cold, 0.8 Vpp | 1.021 | 0.03 LSB | 0.425 LSB | 0.228 LSB |
| ss_cold, 1.6 Vpp | 1.027 | 0.04 LSB | 0.465 LSB | 0.242 LSB |
| ff_hot, 0.8 Vpp | 1.038 | 0.00 LSB | 0.606 LSB | 0.278 LSB |
| ff_hot, 1.6 Vpp | 1.026 | 0.00 LSB | 0.425 LSB | 0.447 LSB |

The clean-clone signoff run with 1.0 um MIM units (g 0.561 against 0.585, so each use draws a little more from the
lines) gives 1.030 / 1.033 at tt (0.488 / 0.528 LSB, 0.233 / 0.281 LSB left), 1.049 at 80 MS/s, 1.022 / 1.028 at
ss_cold and 1.043 / 1.026 at ff_hot.

The gain grows with the conversion rate, 1.029 at 50 MS/s and 1.045 at 80 MS/s at tt, which is the line shrink of a
loop current proportional to the rate. Most of the transition error is this gain: without it every tt transition
lies within 0.27 LSB of the line, and the midpoint estimate alone carries up to 0.13 LSB. So the lines still shrink
by about 3 %, within the range the block run above gave (0.3 to 1.3 %, and up to 1.8 % more with the code), and the
fix must cut the loop current against the ladder current by three times or more. Within the 260 uW ladder budget the remedies are those of `ladder-line-loading.md`.

## Runs

The converter figures come from `benches/blocks/transfer_gain.sp` on the first converter's netlists, that is
as netlisted by `make`, at tt:

    signoff sim review/review.toml transfer_gain --corner tt --at fs_vpp=1.6
    signoff sim review/review.toml transfer_gain --corner tt --at fs_vpp=0.8

Each run takes about 17 CPU minutes. In these runs its last two figures, the pair resistance of a spare ladder,
failed because the operating points did not save the nodes they read; the deck now saves them. The first
ladder's pair resistance above comes from `benches/blocks/ladder.sp` on the same netlist:

    signoff sim review/review.toml ladder --corner tt

The sampler gains are those of the design review run R9 (`make review-r9`).
