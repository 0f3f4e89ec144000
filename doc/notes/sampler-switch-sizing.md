# Input switch sizing against the sampling edge

In the whole converter at tt the sampling edge took about 3.5 ns to reach stage 1's firing, against 1.3 ns at ss_cold, and vdd power was 0.81 mW plus 0.25 mW of ladder. Most of the load was the input PMOS of the samplers. Each was a pfet_01v8_lvt of W = 76 um and L = 0.35 um, and the 18 of them put about 4 pF of gate on sig_trkb, which toggles every conversion.

## Device choice

The plan was to move these switches to standard-Vt devices at L = 0.15 um. At ss_cold that does not pay. With its n-well at vdd, a PMOS at 1.0 V conducts as follows.

| Device | 0.9 V | 1.0 V | 1.1 V | 1.3 V |
|---|---|---|---|---|
| pfet_01v8_lvt, L = 0.35 um, uS per um | 39 | 70 | 101 | 158 |
| pfet_01v8, L = 0.15 um, uS per um | 0.34 | 3.0 | 20 | 108 |
| nfet_01v8_lvt, L = 0.15 um, body at vss, uS per um | 62 | 3.8 | 0.12 | 0 |

Per square micron of gate the low-Vt PMOS still wins at every level up to about 1.2 V, and the tracking time constant is set near 1.0 V, so the standard-Vt PMOS would need several times the gate area. The residue selects pass lp from 0.925 V up with their n-well on lp, where the same comparison holds. Tying the input switch wells to the input would remove the body effect, but a held bottom plate then forward-biases the well whenever the input moves more than a diode drop away, so the wells stay on the rails.

The old sizes left the time constant worst at 0.9 V, where the PMOS is weak and the NMOS has lost most of its drive, and left margin at 1.0 V. The NMOS is the cheaper device at and below vcm, so the input NMOS went from 12 um to 24 um and the PMOS came down until the 1.0 V point met the budget.

## Change

| Device | Cell | Old | New |
|---|---|---|---|
| MIPP, MIPN | phebe_sampler | pfet_01v8_lvt W = 76 L = 0.35 nf = 2 | pfet_01v8_lvt W = 54 L = 0.35 nf = 2 |
| MINP, MINN | phebe_sampler | nfet_01v8_lvt W = 12 L = 0.15 nf = 2 | nfet_01v8_lvt W = 24 L = 0.15 nf = 2 |
| MCPP, MCPN, MTPP, MTPN | phebe_sampler | pfet_01v8_lvt W = 6 L = 0.35 | unchanged |
| MPP, MNN | phebe_residue | pfet_01v8_lvt W = 16 L = 0.35 | unchanged |

Gate on sig_trkb falls from 53 to 38 square microns per sampler, 29 % less, and sig_trk gains 3.6. The calibration and threshold PMOS pass tp and tn near vcm, where a standard-Vt PMOS is weakest, and their gates are 4 % of the sampler's, so they stay.

## Tracking

The bench benches/blocks/tracking.sp holds one phebe_sampler tracking, with four idle phebe_residue cells on its bottom plates and every control from a sky130_fd_sc_hd buffer. It steps the differential input by 20 mV through 50 ohm at each p-side level from 0.4 V to 1.4 V, with the n side mirrored about vcm, and prints the worst time constant across either signal capacitor. The budget is 150 ps at ss_cold.

| Run | Schematic | tracking_tau_ps | Worst level | CPU |
|---|---|---|---|---|
| tracking, ss_cold | old, P 76 / N 12 | 143.5 | 0.9 V | 27.9 s |
| tracking, tt | old, P 76 / N 12 | 78.7 | 0.9 V | 29.3 s |
| tracking, ss_cold | P 52 / N 24 | 149.8 | 1.0 V | 22.5 s |
| tracking, ss_cold | new, P 54 / N 24 | 147.1 | 1.0 V | 29.1 s |
| tracking, tt | new, P 54 / N 24 | 96.6 | 1.0 V | 27.1 s |

## Side effects in the sampler bench

benches/blocks/sampler.sp at tt, old and new schematic, 68 s and 67 s of CPU.

| Figure | Old, P 76 / N 12 | New, P 54 / N 24 |
|---|---|---|
| gain_signal | 0.58596 | 0.58452 |
| threshold_vs_signal_pct | 0.064 | 0.311 |
| residue_vs_signal_pct | -0.013 | 0.232 |
| injection_mv | 0.94 | -0.42 |
| switch_energy_fj | 1048 | 987 |

Injection is now inside its 0.5 mV line, but the signal gain moved 0.25 % against the threshold and residue paths. At the largest threshold of the 1.6 Vpp range that is about 0.6 mV, over the 0.5 mV line for path gain difference. The threshold input switches MTNP and MTPP are sized for the signal pair's gain and have not yet been retuned to the new input ratio.

## Residue selects

benches/blocks/residue.sp now also prints the settling time from the select edge crossing half supply to the last moment either bottom plate is more than 0.5 mV off its line node.

| Run | Schematic | Line step 175 mV | 25 mV | 350 mV | Error 1 ns after, 175 / 25 / 350 mV | CPU |
|---|---|---|---|---|---|---|
| residue, ss_cold | old, P 16 | 954 ps | 1048 ps | 838 ps | 0.58 / 0.77 / 0.33 mV | 15.5 s |
| residue, tt | old, P 16 | 868 ps | 888 ps | 820 ps | 0.31 / 0.35 / 0.22 mV | 15.3 s |
| residue, ss_cold | P 12 | 1092 ps | 1210 ps | 922 ps | 1.03 / 1.25 / 0.48 mV | 12.8 s |

The selects settle through the PMOS on resistance rather than through the gate slew, so a narrower PMOS is slower even with less load on its inv_2. They keep W = 16 um.

## Still open

The input switch change takes about 1.4 pF off sig_trkb across the converter, which does not close the 1.3 ns edge budget alone. By a hand estimate the top-plate short carries about half of the tracking resistance at ss_cold, so widening MSHORT and MTSHORT would let the input PMOS shrink further, at some cost in g.
