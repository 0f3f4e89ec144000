# MIM unit under the kit's minimum width

The schematics drew every capacitor of the stage from one cap_mim_m3_1 unit of 0.9 um by 0.9 um: the 75-unit signal
and threshold pairs, the 1+2+4+8 trim arrays and their 15-unit dummies. The kit's rule capm.1 asks for a MIM at
least 1.0 um wide, in the KLayout deck and in Magic's rules alike, so every drawn unit was a violation. The first run
of `signoff run signoff/phebe_stage.toml` gave 848 capm.1 errors in KLayout (one for each unit, dummies included) and
3392 in Magic, and nothing else. Netgen merges parallel units and compares their total area, so a legal unit needs a
schematic with that unit.

## Fix

Every unit is now 1.0 um by 1.0 um. Each signal and threshold pair has 60 units (60 um2 against 60.75 um2 before), so
Cs and the tracking time stay where they were. The drawn stage uses the same unit in 40 columns of 15 and has no DRC errors in either
deck (note on the drawn bit-stage). A single unit is about 20 % larger than before against a Cs about
4 % smaller, because the edge capacitance weighs more on a small unit, so the trim step far-plate voltage comes down
from 62.5 mV to 50 mV: vth moves from ladder tap 13 to tap 12 (0.15 V), and the benches' stand-in rails follow.

| Figure | 0.9 um units, 75 a pair, 62.5 mV | 1.0 um units, 60 a pair, 50 mV | Run |
|---|---|---|---|
| First trim step, tt / ss_cold / ff_hot | 1.95 / 2.10 / 1.90 mV | 2.03 / 2.20 / 1.98 mV | cal bench, nominal devices |
| 15 steps, tt / ss_cold / ff_hot | 25.3 / 24.9 / 25.5 mV | 25.5 / 25.1 / 25.7 mV | same runs |
| Offset difference, threshold against zero, tt / ss_cold / ff_hot | 1.27 / 0.23 / 0.52 mV | 1.27 / 0.77 / 0.37 mV | same runs |
| Charge-sharing gain, signal / residue / threshold, tt | 0.585 / 0.586 / 0.586 | 0.561 / 0.562 / 0.563 | `make review-r9` |
| Tracking time constant, ss_cold | 147.1 ps | 147.4 ps | tracking bench |
| Decision time at 5 mV, ss_cold | 0.55 ns | 0.55 ns | decision bench |

All figures are from the schematic. The first trim step is now about 4 % larger and passes 2.0 mV at tt as well as
ss_cold, while the average step stays at 1.7 mV. The taps come in steps of 12.5 mV, so the next tap down (37.5 mV)
would leave 15 steps at about 19 mV, short of the trim range; the first step stays open with the trim rows.
