# Charge-sharing gain floor of the stage

Every path of phebe_stage divides its bottom-plate step by g = Cs/(Cs + Ctop), where Ctop is everything else on the
top node: the top plate, the fold switch that joins it to the comparator and the comparator input behind it. The
stage_gain row asks for g of at least 0.5 at tt, ss_cold and ff_hot, which is the same as asking that Ctop never
exceed Cs. The lowest gain is always at ff_hot, because the MIM is at its low corner there. The schematic stage gives
0.5603 / 0.6001 / 0.5130 at tt / ss_cold / ff_hot on the gain bench, and the present drawn stage 0.449 / 0.496 /
0.398.

## What is on a top node

We read the schematic's top nodes with a small-signal deck of one slice, flattened from the xschem netlists of
phebe_sampler and phebe_comparator and held in the gain bench's hold state (top low, plates at vcm, fold straight,
comparator in reset, trim at zero). Each of the eight top nets is driven at 0.9 V DC with 0.5 V AC at 1 MHz, with
the sign that the gain bench's step gives it, and a 0 V source sits in series with every device terminal on a top
net. A part's capacitance is the imaginary part of its current over ω times 0.5 V, so a capacitance between two nets
of opposite sign counts twice, as it does for the differential step. The deck and its generator are scratch files,
not committed.

The figures are for one signal top node (sig_top_p with the comparator input cin that the straight fold joins to
it). The threshold top node reads the same to 0.1 fF.

| Part, per top node | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cs, 60 units of cap_mim_m3_1 1.0 um | 158.7 fF | 207.4 fF | 118.9 fF |
| Trim dummy on the signal input (trim array on the reference input), 15 units | 39.7 fF | 51.8 fF | 29.7 fF |
| Kick device, 6 um / 0.5 um | 23.8 fF | 23.9 fF | 23.7 fF |
| Fold switch that is on, 6 um, both ends | 16.0 fF | 16.3 fF | 15.4 fF |
| Input pair gate, 12 um / 0.5 um | 13.7 fF | 13.6 fF | 14.7 fF |
| Top short, 16 um | 13.0 fF | 13.8 fF | 12.4 fF |
| Fold switches that are off (crossed, or the threshold side's duplicate), 6 um | 9.7 fF | 10.4 fF | 9.1 fF |
| Estimated wire loads (2 fF top plate, 2 fF and 1 fF comparator input) | 5.0 fF | 5.0 fF | 5.0 fF |
| Top-plate switch, 2 um | 1.6 fF | 1.7 fF | 1.5 fF |
| Reset switch, 1 um | 0.8 fF | 0.9 fF | 0.7 fF |
| Ctop | 123.3 fF | 137.5 fF | 112.1 fF |
| g from these sums | 0.5628 | 0.6014 | 0.5146 |
| g on the gain bench | 0.5603 | 0.6001 | 0.5130 |

The sums agree with the gain bench within 0.003, which is what the ±0.2 V step costs against a small signal. The
kick device holds more than the input device it serves, because its gate sits at vcm over a channel at clk = 0 and
so is fully inverted, while the input pair sits near threshold on its floating tail during reset.

## The MIM corner

The kit's MIM unit is Ca (w + dw)(l + dw). With Ca = 2.0 fF/um² and dw = 0.15 um a 1.0 um unit is 2.645 fF at the
nominal corner. The low corner (1.78 fF/um², dw = 0.055 um) gives 1.981 fF and the high corner (2.23 fF/um²,
dw = 0.245 um) 3.457 fF, so Cs is 25 % smaller at ff_hot and 31 % larger at ss_cold. The model has no temperature
term.

To separate the two, we ran the gain bench's deck at each corner with the MIM parameters swapped for another
corner's (copies of the runs' decks, schematic).

| Devices | MIM | g |
|---|---|---|
| tt | nominal | 0.5603 |
| tt | low | 0.5092 |
| ff_hot | low | 0.5130 |
| ff_hot | nominal | 0.5641 |
| ss_cold | high | 0.6001 |
| ss_cold | nominal | 0.5575 |

All of the drop from tt to ff_hot comes from the MIM, and the ff_hot devices alone would raise g by 0.004. The parts
of Ctop that are not MIM add up to 82 to 86 fF at every corner, while Cs moves from 119 to 207 fF. The 15 trim or
dummy units scale with Cs and alone would hold g under 60/75 = 0.8. The floor is therefore set by 83 fF of devices
and wiring against 119 fF of Cs at the low MIM corner.

## What the drawing may add

At ff_hot the schematic leaves Cs − Ctop = 6 to 7 fF, and each further femtofarad on a top node takes about
g²/Cs = 0.0022 off g. The drawing can therefore put about 11 fF of wiring on each top node, top plate and
comparator input together, where the schematic estimates 5 fF. The Layout section's budgets allow 25 fF on the top
plate and 25 fF on the comparator input. The present drawn stage reads as about 70 fF more than the schematic on
each top node (Cs/g − Cs at its gains).

Trial copies of the schematic netlists with the estimated wire loads replaced, half on the top plate and half on the
comparator input, give on the gain bench:

| Wiring on each top node | g, ff_hot | g, tt |
|---|---|---|
| 5 fF (the schematic's estimates) | 0.5130 | 0.5603 |
| 20 fF | 0.4819 | 0.5322 |
| 50 fF (both budgets spent) | 0.4297 | |

The untrimmed offset reaches the input divided by g as well. The design review's 30-sample offset run at tt reads 6.8 mV sigma on the
schematic against the 7.5 mV allowed. At 20 fF of wiring that becomes about 7.2 mV, and at the present drawn stage's
gain about 8.5 mV, if the comparator's own offset stays as it is (hand arithmetic).

## Options

Each option below is set against 20 fF of wiring on each top node, a figure a drawn stage can reach, and ff_hot,
where g is lowest. Every g is from the gain bench on scratch copies of the schematic netlists unless it is marked as
hand arithmetic.

| Trial, 20 fF on each top node | g, ff_hot | g, tt | Other figures, schematic |
|---|---|---|---|
| Sizes as now | 0.4819 | 0.5322 | decision at 5 mV, ss_cold: 0.555 ns, trip offset −0.44 mV |
| 72 units, switches 1.2 times | 0.5219 | | |
| 75 units, switches 1.25 times | 0.5307 | 0.5804 | tracking time constant, ss_cold: 149.8 ps |
| 90 units, switches 1.5 times | 0.5691 | | |
| Input pair and kick devices at half width (6 um and 3 um) | 0.5206 | 0.5665 | |
| Fold switches and their duplicates at 3 um | 0.5071 | | decision at 5 mV, ss_cold: 0.57 ns, trip offset −0.79 mV |
| Top shorts at 8 um | 0.4951 | | |
| Fold switches at 3 um and top shorts at 8 um | 0.5216 | | tracking time constant, ss_cold: 167.5 ps, decision 0.545 ns, trip offset −1.55 mV |
| 75 units, switches 1.25 times, 50 fF of wiring | 0.4794 | | |
| 90 units, switches 1.5 times, 50 fF of wiring | 0.5194 | | |

In the unit trials the input switches, the threshold input switches, the top-plate switches and the top shorts grow
with Cs, so that the tracking time constant stays at its 150 ps budget (147.4 ps with the present sizes).

### More Cs units

With the switches scaled, Ctop at ff_hot is about 93.3 fF + 0.23 fF × N + W for N units and wiring W on each top
node, against 1.981 fF × N of Cs. g reaches 0.5 for N ≥ (93.3 fF + W)/1.75 fF, plus about one unit for the bench's
large step: 58 units at 5 fF, 66 at 20 fF and 83 at 50 fF (hand arithmetic, checked by the trials above).

The trim step is 2·Vs·Cu/Cs = 2·Vs/N, with the far-plate step Vs taken from ladder taps 12.5 mV apart, so only some
unit counts keep today's step.

| Units | vth tap | Vs | Average step | 15 steps |
|---|---|---|---|---|
| 60 (now) | 12, 0.150 V | 50 mV | 1.67 mV | 25.0 mV |
| 66 | 13, 0.1625 V | 62.5 mV | 1.89 mV | 28.4 mV |
| 72 | 13, 0.1625 V | 62.5 mV | 1.74 mV | 26.0 mV |
| 75 | 13, 0.1625 V | 62.5 mV | 1.67 mV | 25.0 mV |
| 84 | 14, 0.175 V | 75 mV | 1.79 mV | 26.8 mV |
| 90 | 14, 0.175 V | 75 mV | 1.67 mV | 25.0 mV |

The first step runs about 20 % above the average (2.03 mV against 1.70 mV at tt with 60 units), so a larger average
step takes the first step further over 2.0 mV, while a smaller one leaves 15 steps short of the ±27 mV that the
Trim section asks. 75 and 90 units keep the present step exactly. 66 units meets g at 20 fF but not the step.

The other costs grow with N/60:
- Area. A slice has 23 columns of 15 units, 16 of them sampler columns. 90 units makes that 31 columns and the
  stage 63 columns instead of 47, about 61 um wider at the 3.8 um pitch. 90 units keeps three columns of each net on
  each side of the slice's axis. 75 units makes five columns a net, which cannot split evenly about the axis, and
  72 units fits four columns of 18 units.
- Tracking. With the switches as now the time constant grows with Cs, to about 184 ps at 75 units (hand
  arithmetic). Scaled switches hold it (149.8 ps measured at 75 units).
- Sampling power. About 70 % of a sampler's switch charge scales with the switches (sig_trkb, sig_trk, the threshold
  switches and the shorts and top-plate switches on top, about 345 of 490 fC a conversion in the net table of the note
  "Power over the limit at tt"). Against the 493 uW of sampling drive now, 75 units adds about 85 uW and 90 units about 170 uW (hand
  arithmetic). The converter is already about 110 uW over its 1.0 mW limit.
- Residue lines. A line gives a conversion Cs(1 − g) times its step. At tt with 20 fF of wiring that is 74 fC per
  volt of step with 60 units and 83 fC with 75, about 12 % more, and the bottom-plate and residue switches would
  need the same scaling as the input switches to hold their settling.

### Smaller input pair

The input pairs and their kick devices hold 38.4 fF of each top node at ff_hot, and the kick device is sized at half
the input device, so the two shrink together. At half width g reaches 0.5206 at ff_hot with 20 fF of wiring. If the
pairs carry all of the comparator's mismatch, the untrimmed offset grows with 1/√(W·L) and falls with g. The
6.8 mV sigma at tt is then 3.8 mV at the comparator's inputs, and at half width it becomes 5.4 mV there, or about
9.5 mV at the input against the 7.5 mV allowed. With 20 fF of wiring the pairs can shrink by about 12 % before the
offset reaches 7.5 mV, which buys about 0.01 of g at ff_hot (hand arithmetic). The kickback balance (note "Kickback turned into
offset by the residue switches") was also tuned at the present ratio.

### Smaller switches on the top node

The fold switches hold 24.5 fF of each top node at ff_hot (the one that is on, at both its ends, and the one that is
off) and the top short 12.4 fF. Folds and duplicates at 3 um give 0.5071 at ff_hot with 20 fF of wiring, and the
decision bench at ss_cold moves its trip offset from −0.44 to −0.79 mV, which we did not trace further. Adding top
shorts at 8 um gives 0.5216, but the tracking time constant at ss_cold rises to 167.5 ps against the 150 ps budget.
Winning that back takes the input PMOS from 54 to about 72 um, a third more charge on sig_trkb (about 55 uW), against
roughly 35 uW saved on top and the fold lines (hand arithmetic, from the note "Wider top-plate shorts do not pay for narrower input PMOS"). With both
changes the trip offset at ss_cold moved to −1.55 mV.

### The wiring itself

With nothing else changed, g stays at 0.5 at ff_hot only with about 11 fF of wiring on each top node, top plate and
comparator input together. That is a fifth of the Layout section's two budgets and a sixth of the present drawing's
figure.

These changes add up roughly linearly, 0.0022 of g at ff_hot for each femtofarad taken off a top node. For example,
folds at 3 um take 12 fF off without touching the tracking path (at the cost in trip offset above), and leave the unit count to cover what the wiring adds beyond
about 23 fF.

## Runs

All on the schematic, one ngspice process at a time. gf.toml and gfb.toml are scratch configurations that include the
converter's limits file and take phebe_sampler and phebe_comparator (and the ladder and residue netlists for the
block benches) from a variant folder of scratch netlists.

| Run | Command |
|---|---|
| Gain bench, every trial | `signoff sim build/gainfloor/gf.toml gain --corner ff_hot -D variant=NAME --out build/gainfloor/run-NAME-ff_hot` (and `--corner tt`, `ss_cold`) |
| Tracking bench | `signoff sim build/gainfloor/gfb.toml tracking --corner ss_cold -D variant=NAME --out build/gainfloor/trk-NAME-ss_cold` |
| Decision bench | `signoff sim build/gainfloor/gfb.toml decision --corner ss_cold -D variant=NAME --out build/gainfloor/dec-NAME-ss_cold` |
| MIM corner swapped | `ngspice -b run.sp` on copies of the gain runs' decks with parameters_cap_low, _nom or _high exchanged |
| Top-node make-up | `python3 build/gainfloor/ctop.py base CORNER`, an AC deck as described above |

A gain run takes about 7 s, a tracking run about 30 s and a decision run about 55 s. Nothing here was run on the
extracted stage.
