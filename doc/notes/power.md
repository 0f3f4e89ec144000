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

Not fixed yet.
