# Untrimmed offset of the drawn stage

The cal bench holds the fold crossed, as for B1 = 0, and finds each comparator's untrimmed trip point at the
stage-3 threshold and at zero threshold. On the schematic stage the two offsets are a few millivolts. On the
extracted stage they are some 20 times larger, with both comparators offset the same way. At zero threshold the
search runs into the end of its window (−40 mV) at tt and ff_hot, so the figure printed there is a bound.

| Stage, corner, no mismatch | Offset at the threshold, lo / hi | Offset at zero threshold, lo / hi | Trim range |
|---|---|---|---|
| Schematic, tt | −2.37 / −2.37 mV | −1.10 / −1.10 mV | 25.5 mV |
| Extracted, tt | −51.4 / −52.6 mV | beyond −40 mV | 24.7 mV |
| Extracted, ss_cold | −43.8 / −44.6 mV | −32.9 / −33.8 mV | 23.9 mV |
| Extracted, ff_hot | −63.6 / −65.4 mV | beyond −40 mV | 25.0 mV |

The rows of signoff/phebe_stage.toml allow 2.5 mV at each threshold, so the extracted stage misses both offset rows
at every corner, and with offsets twice the trim range no comparator of it can be trimmed.

## Cause

The fold switches close after the top plates float, and their gate lines couple unequally into the two top plates of
a slice. In the extraction of this drawing, crossed has 3.64 fF to sig_top_p and 1.40 fF to sig_top_n, thr_fold
2.24 fF and 0.20 fF, and straight 0.53 fF and 3.69 fF (lo slice, the hi slice alike). With the fold crossed the
two unequal kicks add. top itself couples 2.11 and 3.02 fF into the two signal top plates and 2.37 and 4.06 fF into
the comparator's signal inputs. The design review's D1 traced the offset to these couplings on copies of the
extracted netlist: the fold couplings alone are half of it, and with every coupling of a pair made equal to its
mirror's the offset at zero threshold fell to 0.48 mV.

## Fix

Every net of a pair must couple to each neighbour as its mirror does, within the 0.2 fF of the architecture's Layout
section, the gate lines that switch after sampling above all. The hand-placed stage that the Layout section
describes runs the phase lines straight along their switch rows, so each line meets both nets of a pair alike.
