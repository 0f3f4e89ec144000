# Held sample droops through the switches' p-well at ff_hot

The top-plate, short, fold and reset switches of each sampler sit in an isolated p-well tied to vcm, which keeps
their body effect low at ss_cold ("NMOS switches at vcm are nearly off at ss_cold"). Once the bottom plates go to
vcm, the top plate on the low side of a sample sits g·x/2 below vcm, and every n+ diffusion on that plate and on
the comparator input folded onto it is a forward-biased diode into the well. At 125 C this leaks tens of nA, and
the held sample droops by several mV before the last stage decides. The error budget allows 0.5 mV over 15 ns at
the fast hot corner.

## Bench

The droop bench (`benches/droop.sp`) samples one input on both slices of phebe_stage, with the same phases, ladder,
trim taps and 50 ohm source as the decision bench. The fold closes straight at hold (2.3 ns) and the bottom plates
stay at vcm, as after a residue of zero. Both comparator clocks are held low for the whole run, so the latches stay
in reset and no kickback reaches the inputs. The bench reads cip − cin at 4 ns and at 19 ns and divides the
difference by the slice's path gain, which it takes from the runs at the two signs of the same amplitude.

It runs four inputs: full scale of each sign (±fs_vpp/2 differential, ±0.8 V in the 1.6 Vpp range) and 1.25 times
full scale of each sign. droop_mv is the largest magnitude of the full-scale cases and droop_overrange_mv that of
the 1.25 times full-scale cases. The bench also prints each case and slice with its sign, and the lo slice's top
plates against vcm with their own drift, which shows which side leaks.

## Results

| Stage | Corner, range | droop_mv | droop_overrange_mv | Path gain |
|---|---|---|---|---|
| Extracted | ff_hot, 1.6 Vpp | 2.31 | 6.28 | 0.397 |
| Extracted | tt, 1.6 Vpp | 0.019 | 1.73 | 0.448 |
| Schematic | ff_hot, 1.6 Vpp | 9.76 | 29.96 | 0.512 |
| Schematic | tt, 1.6 Vpp | 0.060 | 2.67 | 0.562 |
| Extracted | ff_hot, 0.8 Vpp | 0.36 | 0.58 | 0.397 |
| Schematic | ff_hot, 0.8 Vpp | 0.98 | 1.76 | 0.513 |

The extracted rows come from `signoff sim signoff/phebe_stage.toml droop --corner CORNER` (with `--at fs_vpp=0.8`
for the last range). The schematic rows come from the same deck and command on a scratch configuration that lists
the four leaf cells with their xschem netlists under the converter's limits file, as the review configuration does.
The error budget states its lines in the 0.8 Vpp range, so two rows hold the droop at ff_hot: stage_droop at
0.5 mV in the 0.8 Vpp range, where the drawn stage reads 0.36 mV and passes, and stage_droop_wide at 1.0 mV, the
same share of an LSB, in the 1.6 Vpp range, where the top plates swing twice as far. The drawn stage misses the
second by 1.3 mV, and the schematic stage reads 9.8 mV there.

On the third hand-placed cut, `signoff run signoff/phebe_stage.toml` reads 1.99 mV in the 1.6 Vpp range and
0.31 mV in the 0.8 Vpp range at ff_hot (extracted).

The drawn stage was being reworked while the runs of the table were made. The extracted figures are from the layout script of
commit 5217a82 with its uncommitted changes to the top-plate row and the fold-line drops. An earlier state of those
changes read 2.34 / 6.35 mV at ff_hot and 0.018 / 1.68 mV at tt.

## Cause

At ff_hot with +0.8 V held, the lo slice's low plate (sig_top_p, and cin through the straight fold) sits 232 mV
below vcm on the schematic and 184 mV below it on the drawn stage. It rises by about 5 mV (schematic) over the 15
ns, while the high plate only follows vcm. We read the junction currents with copies of the ff_hot runs that probe
each device on that node (not committed), averaged from 4 ns to 19 ns:

| Diffusions on the low plate and cin | Schematic, nA | Extracted, nA |
|---|---|---|
| Short switch (16 um) | 29.3 | 7.4 |
| Fold switches, straight and crossed, four diffusions | 45.1 | 11.4 |
| Top-plate switch | 4.1 | 1.5 |
| Comparator input reset switch | 2.3 | 0.8 |
| Sum | 80.8 | 21.1 |

Every one of these is the drain or source diode to the vcm well, forward biased. The channels of the off switches
carry less than 1 pA, and on the schematic the diffusions on the high plate, reverse biased, leak under 0.5 nA in
all. Referred to the input, the drift is the leaked charge over Cs, because the path gain is Cs over the whole top
node. On the schematic, 80.8 nA for 15 ns over 119 fF (60 units at ff_hot's low capacitance) gives 10.2 mV against
the 9.76 mV read.

The current rises by e for every 44 to 45 mV of forward bias, from the two ranges' runs at ff_hot on either stage.
The drawn stage droops less only because its top node carries more wiring, so its gain is 0.40 against 0.51 and its
low plate swings 48 mV less. By the same slope, a drawing that meets the wiring budgets and brings the gain back
to the schematic's will droop near 10 mV again.

## Fix

Not run yet. At this slope, droop within 0.5 mV needs the low plate within about 0.1 V of its well at 125 C, while
full scale puts it 0.23 V below vcm, so cutting diffusion area alone cannot close the factor of 20. The well of the
switches on the top plates and comparator inputs must sit below vcm, for example at a ladder tap near vcm − 0.15 V,
which by the same slope cuts the leak about 30 times. The vcm_on and hold switches only see bottom plates, which are
driven during the hold, and can stay in a well at vcm. The ss_cold conductance of the switches that pass vcm must
then be read again with 0.15 V of body bias. Halving the short switch's 16 um removes about a fifth of the leak.

## 1.25 times full scale at tt

At tt the overrange figure is settling, not leakage. The straight fold switch brings the comparator input of the
high plate (vcm + 0.26 V) up slowly, and on the schematic it is still 1.9 mV short of its plate at 4 ns. The plates
themselves drift apart by less than 0.5 mV. At ff_hot the drift of each comparator input follows its plate's within
0.05 mV.

The crossed fold puts the same diffusions on the same nodes, mirrored, and was not run.
