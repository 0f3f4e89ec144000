# Ladder line loading in the second cut

The second-cut ladder has 104 segments of 22 units (about 65 ohm a segment, 192 uA from 1.3 V at tt), range
multiplexers of large low-Vt gates, one MIM between the p and n line of every master pair, and a stage copy of
32 ohm a side with one MIM across the pair. The kick on a deciding stage, the copy refill and the ladder power meet
their budgets. The DC shift of the lines under the average residue charge does not meet the 0.5 mV code-dependent
budget of the error budget, by about ten times, and no ladder within the 260 uW budget can meet it.

## Cause

A residue use takes its charge from the p line and returns it into the n line, so the average charge of all uses
is a set of loop currents through the ladder. A loop from tap 72 + m to tap 72 - m sends a share (104 - 2m)/104 of
its current back up through the inner segments, against the ladder current, so every pair inside it shrinks by
about I_loop (104 - 2m) / (104 I_ladder) of its own size. The busiest code pattern, (f2, f3) = (1, 1), runs loops
on lines 8, 12 and 14 of about 4 uA in all (0.8 Vpp range), and the inner pairs shrink by about 1.8 % more than in
the idle pattern. That is 3.7 mV on line 8 and 4.8 mV on line 12 in the 0.8 Vpp range at tt, against 0.5 mV, and 9.9 mV (tt)
to 12.9 mV (ss_cold) on line 12 in the 1.6 Vpp range.

Each use also draws more than the 67 fF of Cs(1 - g) and junctions. The bench measured 80 to 125 fF of
differential charge over the step, because the select device takes its channel charge from both sides when it
closes and gives part of it to the plate when it opens, and the plate's part goes to vcm. A PMOS select of W = 8,
L = 0.35 adds about as much as the plate at a 100 mV step.

## What would fix it

The shift scales as the loop current over the ladder current, so a tenfold ladder current would be needed, about
2.6 mW. Within the present budgets the remedies lie outside the ladder: the smallest select devices that settle,
and a use that does not depend on the code (for example a dummy plate that takes the lines a slice does not use).
The model carries the shift as a function of use with the figures below, which is the plan's fix for finding R6.

## Shift per use for the model

The loop current of one use per conversion is the differential charge times the conversion rate. A pair j shifts
by the sum over the loops k of I_k times the ladder's transfer resistance R_seg 2 min(m_j, m_k) (104 - 2
max(m_j, m_k)) / 104, plus I_j times the multiplexer and copy resistance of pair j when k = j. The table gives the
self term, the pair resistance of each copy to a loop current times one use per conversion at 50 MS/s, at tt.

| Copy pair | Charge a use, 0.8 Vpp | Pair resistance, 0.8 Vpp | Shift a use, 0.8 Vpp | Charge a use, 1.6 Vpp | Pair resistance, 1.6 Vpp | Shift a use, 1.6 Vpp |
|---|---|---|---|---|---|---|
| s2p8 (both stage 2 plates) | 18.4 fC | 1047 ohm | 0.96 mV | 32.8 fC | 1611 ohm | 2.64 mV |
| s3tp (two threshold plates) | 6.8 fC | 643 ohm | 0.22 mV | 13.5 fC | 1047 ohm | 0.71 mV |
| s4tp | 3.4 fC | 412 ohm | 0.07 mV | 6.6 fC | 643 ohm | 0.21 mV |
| s5tp | 1.7 fC | 290 ohm | 0.03 mV | 3.3 fC | 412 ohm | 0.07 mV |
| s5p2 | 6.7 fC | 412 ohm | 0.14 mV | 8.4 fC | 643 ohm | 0.27 mV |
| s4p4, s5p4 | 6.0, 8.3 fC | 643 ohm | 0.19, 0.27 mV | 9.9, 13.0 fC | 1047 ohm | 0.52, 0.68 mV |
| s5p6 | 10.2 fC | 855 ohm | 0.43 mV | 16.9 fC | 1371 ohm | 1.16 mV |
| s3p8, s4p8, s5p8 | 11.0, 11.0, 12.6 fC | 1047 ohm | 0.58, 0.58, 0.66 mV | 18.3, 18.3, 19.8 fC | 1611 ohm | 1.48, 1.48, 1.59 mV |
| s5p10 | 14.9 fC | 1219 ohm | 0.91 mV | 19.7 fC | 1767 ohm | 1.74 mV |
| s4p12, s5p12 | 14.8, 16.8 fC | 1371 ohm | 1.02, 1.15 mV | 26.1, 23.6 fC | 1843 ohm | 2.40, 2.17 mV |
| s5p14 | 18.8 fC | 1501 ohm | 1.41 mV | 27.4 fC | 1838 ohm | 2.52 mV |

The charge is the mean of the p and n sides. The p side draws more than the n side returns (for example 16.8 and
8.4 fC on s5p8), and the difference flows into vcm, which rises by 2.5 mV (0.8 Vpp) and 5.8 mV (1.6 Vpp) in the
busiest pattern. The bench loads are plates of Cs = 35 cells and g = 0.57 with single select devices (PMOS W = 8,
NMOS W = 3) and input gates of equal N and P gate area, so the figures must be taken again from the slice's own
cells once they exist.
