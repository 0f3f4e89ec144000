# Charge-sharing gain of the drawn stage

The gain bench (`benches/gain.sp`) measures the charge-sharing gain g = Cs/(Cs + Ctop) of all four paths of
phebe_stage, with the real comparators and trim arrays on the top nodes. The input and the threshold pair track the
same ±200 mV, top falls and the tracking and hold phases follow from standard-cell buffers with the decision bench's
timing, and the bottom plates go to vcm while the comparators stay in reset. A path's gain is the step at its
comparator inputs over the step of its own bottom plates, from the tracked level at 1.9 ns to vcm at 6.9 ns. Two
runs of opposite sign are subtracted, so whatever the switches inject drops out. A run takes about 20 s on the
extracted stage.

## Results

Figures of one run at each corner, lo slice first (the hi slice agrees within 0.001).

| Stage, corner | Signal gain | Threshold gain | Smallest of the four | Largest path difference |
|---|---|---|---|---|
| Schematic, tt | 0.5603 | 0.5623 | 0.5603 | 0.36 % |
| Schematic, ss_cold | 0.6001 | 0.6021 | 0.6001 | 0.33 % |
| Schematic, ff_hot | 0.5130 | 0.5142 | 0.5130 | 0.23 % |
| Extracted, tt | 0.4523 | 0.4582 | 0.4523 | 1.46 % |
| Extracted, ss_cold | 0.4995 | 0.5047 | 0.4995 | 1.19 % |
| Extracted, ff_hot | 0.4016 | 0.4067 | 0.4016 | 1.46 % |

The extracted stage misses both rows at every corner: the gain must be at least 0.5 and the two paths of a slice
must agree within 0.5 %. The second limit comes from the error budget, which allows 0.5 mV of gain difference at
the largest threshold (FS/8, 100 mV in the 0.8 Vpp range). The Layout section's 1 fF between the signal and
threshold top nodes, about 0.3 %, is the drawing's own share, held by the wiring figure top_nodes_ff.
Both stages have their lowest gain at ff_hot, where the MIM capacitance is at its low
corner.

## Cause

The extraction of this drawing puts 51 to 52 fF of wiring on each signal top plate, 45 to 48 fF on each threshold
top plate and 37 to 38 fF on each comparator input, against the 2 fF each that the schematic estimates (the design
review's D2). That is what takes g from 0.56 to 0.45 at tt. The signal top nodes carry about 5 fF more than the
threshold top nodes, which at about 290 fF on each node (Cs/g) parts the gains by about 1.7 %, close to the 1.2 to
1.5 % measured.

The schematic stage itself parts the two paths by 0.23 to 0.36 %, inside the row but above the drawing's 0.3 %
share at tt and ss_cold. Its two paths are the same devices on both top
nodes, and the difference stays at 0.39 % with both comparators removed, with every phase after top moved 1 ns
later, and with buf_4 in place of buf_2 on the threshold tracking gates. It falls to 0.32 % with a ±20 mV step, so
it is mostly linear. We have not yet found where it comes from.

## Fix

For the drawn stage, the hand-placed layout of the architecture's Layout section, with its wiring budgets of 25 fF
on each top plate and comparator input and equal signal and threshold top nodes within 1 fF. The gain rows in
signoff/phebe_stage.toml then show whether that is enough. The schematic difference leaves the drawing about 0.15 % of the
row at tt and needs its own look: the first step is a run that reads each top node's charge against its voltage
with one path held still.
