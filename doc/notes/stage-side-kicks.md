# Kicks into the signal and reference sides of the drawn stage

The first hand-placed stage read a trip offset of -11.6, -14.8 and -9.9 mV on the decision bench at tt, ss_cold
and ff_hot with its fold straight, where the schematic stage reads +0.44, -0.56 and +1.03 mV on the same bench
(`signoff sim signoff/phebe_stage.toml decision --schematic --corner CORNER`). Every pair in that drawing
matched its mirror within 0.7 fF, so the error was not between the p and n nets of a pair.

## Cause

The lines that switch after sampling coupled more into the signal side of each comparator (sig_top, cip, cin) than
into its reference side (thr_top, crp, crn). A rising line that kicks both nets of a pair alike moves only their
common mode, but when the signal pair and the reference pair sit at different common modes their input pairs
share the tail current unevenly, and the comparison of the input against the threshold picks up a gain error.

In a row each transistor's gate contact sits right beside the source bar of the transistor before it. In the
comparator row the signal input device followed the cip kick device, whose drain and source are the slice clock,
while the reference input devices followed tail bars. In the top-plate row the thr_fold gate of the reference fold
switch stood beside the source bar of the signal reset switch (cip), and the reference reset switch's bar (crn)
stood beside a gate on top.

| Line, fF on each net | First cut, signal side | First cut, reference side | This cut, signal side | This cut, reference side |
|---|---|---|---|---|
| Slice clock into cip, crp | 3.17 | 1.51 | 3.16 | 3.17 |
| Rising fold line into cip, crp | 0.81 (straight) | 0.91 (thr_fold) | 0.93 (straight), 0.91 (crossed) | 0.91 (thr_fold) |
| Rising fold line into the top plates | 1.63 (straight) | 0.59 (thr_fold) | 1.81 (straight), 1.80 (crossed) | 1.79 (thr_fold) |
| thr_fold into cip, straight into crp | 1.42 | 0.24 | 0.22 | 0.23 |
| top into cip, crp | 0.50 | 1.36 | 1.36 | 1.37 |
| top into the top plates | 3.45 | 2.59 | 2.50 | 2.44 |

We checked the cause on copies of the extraction (not committed), run through the decision bench at ss_cold from a
scratch configuration that names the copy as the stage's extracted netlist. With the couplings of the slice clock,
the three fold lines and top made equal into the two sides, the trip offset went from -14.8 to -4.4 mV. Giving
the signal bottom plates the threshold plates' wiring instead, with the kicks as drawn, gave -10.8 mV. Removing the
11.4 fF between the input switch and its bottom plate alone changed nothing (-15.0 mV), because vip is a quiet node
while the plates settle.

## Fix

The signal group and the reference group of each row are now drawn as copies of one another in the same order. In
the comparator row each group is the kick device and then the input device, with a tail half between the two
groups. In the top-plate row the signal group (short half, crossed and straight fold switches, reset switch) is
followed by the reference group (short half, dummy and thr_fold fold switches, reset switch), so every fold switch
stands beside a top-plate bar and the bar of each reset switch (cip, crn) faces a gate on top. The signal
top-plate switch follows, and the threshold top-plate switch stands 1 um further on in a vcm section of its own,
so neither switch's drain faces the other's gate. The drops of straight, crossed and thr_fold all run on to the
farthest of their three tracks, so each fold line crosses the same tracks beside the same drops. With these rows
the trip offsets read +0.21, +0.26 and +0.67 mV at tt, ss_cold and ff_hot, within 0.82 mV of the schematic's.

The trip offset at ss_cold follows the last 0.1 fF here. These orders of the top-plate row were drawn and run
(`signoff sim` of the decision bench at ss_cold on each extraction, the rest of the stage as above).

| Top-plate row, after the two groups | top into signal / threshold plates | Trip offset at ss_cold |
|---|---|---|
| Signal and threshold top-plate switches side by side | 2.58 / 2.44 fF | +0.50 mV |
| The same two the other way round | 2.44 / 2.58 fF | -0.15 mV |
| Threshold top-plate switch 1 um apart (drawn) | 2.50 / 2.44 fF | +0.26 mV |

Side by side, the second switch's gate faces the first one's drain, and the order of the two moves the trip offset
by 0.65 mV. We drew the order whose couplings are alike rather than the one that reads nearest the schematic, since
the other leans on a kick to cancel the slower settling of the signal bottom plates.
