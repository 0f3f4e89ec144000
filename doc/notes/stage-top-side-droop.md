# Lighter top nodes of the drawn stage, and the droop they cost

In the drawn stage every line of the top side runs in channel T1, between the array and the top-plate row. The
top-plate lines lie next to the array, so each of their drops from the row crosses the fold lines, top, vcm and the
comparator inputs first, about 25 um of m2 a drop. The comparator inputs then rise on to the core's channel, and the
gates of the core row come down to them across all of the core's own tracks.

We drew a version of the stage (not committed) in which the top-plate row has a channel on each side and the core row
stands upright with its channel above it.

| Band above the array, bottom to top | Contents |
|---|---|
| Channel T1 | vdd, vss, and the top-plate lines of each slice nested as thr_top_p sig_top_p vss sig_top_n thr_top_n |
| Row T1, upside down | Top-plate switches, shorts, fold switches and their duplicates, reset switches |
| Channel T2 | The comparator inputs (crp crn, then cip cin), the three fold lines, vcm and top |
| Row T2, upright | Comparator core |
| Channel T3 | The core's own nets |

Each fold switch was drawn with its top plate as the drain, which faces the array. The row's top plates, vdd and vss
drop into T1 and every other net rises into T2, so only the second plate of each short half and the vss gates
of the dummy fold switches cross the row. The middle of each slice reads V dp tn V tp dn V, with the trim columns inside
the dummy columns of the signal inputs.

## Results

Every figure is on the extracted stage, from the commands of the note on the drawn bit-stage. The cal and gain
runs used `--samples 0`. Besides the droop, the trial's trip offset at ss_cold lies 1.12 mV from the schematic's,
just outside its row, and one search of its cal run at ss_cold ended early (below).

| Figure | Drawn stage | Trial | Budget or limit |
|---|---|---|---|
| Top plate, worst | 50.1 fF | 38.2 fF | 25 fF |
| Comparator input, worst | 34.8 fF | 27.0 fF | 25 fF |
| top | 111.1 fF | 95.9 fF | 60 fF |
| Signal against threshold top plate | 1.22 fF | 0.35 fF | 1 fF |
| Smallest charge-sharing gain, tt / ss_cold / ff_hot | 0.449 / 0.496 / 0.398 | 0.485 / 0.530 / 0.435 | 0.5 |
| Signal against threshold path gain, same runs | 0.12 / 0.07 / 0.07 % | 0.05 / 0.03 / 0.14 % | 0.5 % |
| Decision time at 5 mV, ss_cold | 1.37 ns | 1.36 ns | 1.6 ns |
| Trip offset, fold straight, ss_cold (schematic −0.56 mV) | −0.09 mV | +0.56 mV | within 1 mV of the schematic |
| Offset at the stage-3 threshold, tt / ss_cold / ff_hot | 1.85 / 1.31 / 0.67 mV | 1.46 / 1.43 / 0.50 mV | 2.5 mV |
| Offset at zero threshold, same runs | 0.06 / 2.13 / 0.23 mV | 0.35 / 0.60 / 0.08 mV | 2.5 mV |
| Widest bracket of the trip searches, ss_cold | 0.083 mV | 0.66 mV | 0.1 mV |
| Droop at ff_hot, 0.8 / 1.6 Vpp | 0.31 / 1.99 mV | 0.34 / 2.52 mV | 0.5 / 1.0 mV |

DRC and LVS are clean, and the planted bottom-plate fault fails LVS as on the drawn stage. The trial carries the
bottom-plate row of the drawn stage, so its bottom plates (52.4 fF) and its worst pair against its mirror (tp/tn to
vss, 0.45 fF) are the same.

## Why it is not drawn

The droop grows with the gain. At 1.6 Vpp the low plate sits 188.3 mV below vcm in the trial against 177.8 mV on
the drawn stage, and the diffusion diodes of the switches in the vcm well leak e times more for every 44 to 45 mV of
forward bias (the note on droop). That predicts 1.27 times the droop, and the runs read 1.26 times. The diffusions on
the top node are the same in both drawings (10.4 um² and 72.9 um of perimeter on sig_top_p with cin), so the
extra droop is the gain itself. Every femtofarad taken off a top node therefore costs droop, until the well of the
top-plate switches sits below vcm as the droop note proposes.

## Failures on the way

The first drawing of the split read 0.80 % between the signal and threshold path gains at ff_hot. With the comparator
inputs now reached from both sides of channel T2, the input whose track lies nearer the top-plate row got the shorter
drops, and the dummy columns of cip and cin stood either side of the middle dummy, so their lines met across the
slice's axis (0.78 fF, counted twice in the differential gain). Ordering the inputs crp crn vss cip cin from the core
row gave 0.49 %, and moving the trim columns inside the dummy columns gave 0.06 %, with the core row opened from
0.4 to 2.5 um at the slice's axis while we tried it. Nesting the top-plate lines, which takes the partner off each
top plate's neighbouring track, then raised the gain by 0.008, and with the core row back at 0.4 um the paths
matched within 0.14 %.

With the fold switches turned round, the gate contact of crossed faced the source bar of the short half, a top plate,
while straight and thr_fold faced a comparator input. crossed then put 0.84 fF into each signal node against 1.64 fF
from thr_fold into each reference node, against the rule of the note on kicks into the signal and reference sides.
Drawing the reset switch right after the short half in both groups put a comparator input bar in front of every fold
switch (1.54, 1.56 and 1.55 fF into the comparator inputs, 0.09 fF into the top plates).

At ss_cold the comparator sometimes stays undecided for 12 ns at a bisection point close to its trip. An intermediate
drawing lost its decision time to one such point at the last step of the decision bench, and the trial's cal run
ended one search early with a 0.66 mV bracket. The drawn stage has the same habit (six undecided points in its cal run
at ss_cold, none early enough to widen the bracket), so where a point falls decides it rather than the drawing.
