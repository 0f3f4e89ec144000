# Power over the limit at tt

The first converter drew 1.63 mW at tt in the 1.6 Vpp range against the specification's 1.0 mW. The second cut
draws about 1.1 mW. `make review-power` runs eight conversions of a slow ramp across the 1.6 Vpp range at tt with
one supply for each block (copies of phebe_adc and phebe_sequencer made by `review/split_supplies.py`) and records
`review/power.txt` (schematic).

| Block | Power |
|---|---|
| Ladder, from vref | 253 uW |
| Sampling phase drivers (top, input switches, hold, folds, vcm switches, stage 2 residues) | 493 uW |
| Comparators | 109 uW |
| Other sequencer logic and output registers | 99 uW |
| Comparator clocks and residue waits | 95 uW |
| Residue select drivers | 33 uW |
| Time-out chain | 33 uW |
| Total | 1114 uW |

The sampling drive is still the largest part, against 330 uW in the plan's budget. Most of it is the gate charge of
the eighteen input PMOS (low-Vt, 54 um by 0.35 um) on sig_trkb. They are sized for the 150 ps tracking time
constant at ss_cold near 0.9 V, where neither device of the transmission gate conducts well, and the standard-Vt
PMOS at 0.15 um was weaker there per unit of gate (`sampler-switch-sizing.md`). Cutting it further needs a smaller
Cs, which needs less capacitance on the comparator inputs to keep g at 0.5, or a different input switch.

## Sampling drive by net

The sampler bench at tt has a 0 V probe on every phase net of one sampler. On a variant with input switches of
P 60 / N 20 um and a 5 um threshold PMOS, which balanced the path gains but was not kept, one sampler draws for
each conversion (schematic):

| Net | Gates | Charge |
|---|---|---|
| sig_trkb | input PMOS, 2 x 60 um, L = 0.35 um | 204 fC |
| top | top-plate shorts and vcm switches, comparator inputs reset, comparator step | 109 fC |
| sig_trk | input NMOS, 2 x 20 um | 69 fC |
| straight, thr_fold | fold switches | 51 fC |
| hold, vcm_on | bottom plates to vcm | 34 fC |
| thr_trkb, thr_trk | threshold input switches | 23 fC |

Nine samplers at 1.8 V and 50 MS/s make 204 fC on sig_trkb worth about 165 uW, a third of the sampling drive. That
variant drew 1112 uW in `make review-power` and 1.117 mW on the tt ramp at 1.6 Vpp, no cut.

## Why sizing does not reach 1.0 mW

To reach 1.0 mW the converter must lose about 112 uW, and with 5 % margin about 160 uW, about as much as all the
input PMOS draw. Near 1.0 V at ss_cold the tracking time constant fits 60 ps + 4870 ps um / Wp, so taking 112 uW
from the PMOS alone leaves them about 19 um wide and about 320 ps against 150 ps. Their charge is mostly channel
inversion charge, which scales with their on-conductance at a fixed L, so no choice of W buys conductance more
cheaply. Wider top-plate shorts cost more on top than they save on sig_trkb (`top-plate-short-width.md`). An input
switch whose gate charge for each siemens is that of an NMOS at L = 0.15 um over the whole input range would do it.

## Bootstrapped NMOS input switch, tried and not adopted

One bootstrap circuit a side (a 0.73 pF boot capacitor and nine devices), shared by the nine slices since they sample
the same vip and vin, drove single low-Vt NMOS input switches of 8 um in a trial on the block benches and the
power deck (schematic, not in the tree):

| Figure | Transmission gates | Bootstrapped NMOS |
|---|---|---|
| Power by block, tt, 1.6 Vpp, `make review-power` | 1114 uW | 957 uW |
| Sampling drive | 493 uW | 335 uW |
| Tracking time constant, ss_cold / tt | 147 / 97 ps | 98 / 60 ps |
| Path gains, threshold and residue against signal, tt | 0.30 / 0.23 % | 0.05 / -0.02 % |
| Decision time at 5 mV, ss_cold | 0.55 ns | 0.555 ns |
| Power delivered by the input sources | 6 uW | 29 uW |

It meets the power row with margin, but the specification names transmission-gate sample switches among the analog
blocks and wants leaf cells as xschem schematics, so it is not adopted; the choice between the two is the
specification's. The power row stays missed with the transmission gates.
