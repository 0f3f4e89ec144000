# Wider top-plate shorts do not pay for narrower input PMOS

One way to cut the sampling drive was to widen the top-plate shorts MSHORT and MTSHORT, which by a hand
estimate carried about half of the tracking resistance at ss_cold, and then shrink the input PMOS MIPP and MIPN. In
simulation the shorts carry much less than that, and widening them costs more gate charge on top than it saves on
sig_trkb.

## Tracking

Each row is the tracking bench at ss_cold (benches/blocks/tracking.sp as review/review.toml runs it) with the
sampler's sizes changed as listed, schematic. The worst level was always one side at 0.8 V to 1.0 V.

| Input PMOS | Input NMOS | Shorts | tracking_tau_ps |
|---|---|---|---|
| 54 | 24 | 16 | 151.1 |
| 54 | 24 | 32 | 139.9 |
| 36 | 24 | 16 | 195.5 |
| 36 | 24 | 32 | 182.2 |

Near 1.0 V the time constant fits 60 ps + 4870 ps um / Wp with 16 um shorts, and 49 ps + 4870 ps um / Wp with 32 um.
The input PMOS are 90 ps of the 150 ps at Wp = 54 um and the shorts about 22 ps, so doubling the shorts buys back
only about 6 um of PMOS.

## Gate charge and path gains

The sampler bench at tt with 32 um shorts, against the same schematic with 16 um, schematic:

| Figure | Shorts 16 um | Shorts 32 um |
|---|---|---|
| Charge drawn by top, a conversion | 109 fC | 148 fC |
| Charge drawn by sig_trkb | 184 fC | 184 fC |
| gain_signal | 0.5846 | 0.5552 |
| threshold_vs_signal_pct | 0.29 | 0.81 |
| residue_vs_signal_pct | 0.22 | 0.64 |
| injection_mv | -0.39 | -1.57 |
| switch_energy_fj | 1009 | 1080 |

Every micron of short adds about 1.24 fC on top, so the 32 um of extra short cost 40 fC a conversion, while the
6 um of PMOS it allows saves about 20 fC on sig_trkb. The short's channel charge also splits between the two top
plates by the resistance of the input switches behind them (`sampling-injection.md`), so the path gains drift apart
by three times their 0.2 % allowance, and g falls by 5 %.

## Why the PMOS charge does not come down

When sig_trkb rises, most of the charge drawn is the inversion charge of the PMOS channel, which scales with the same
W L (Vsg - |Vt|) as its conductance divided by L squared. At L = 0.35 um, the shortest the low-Vt PMOS allows, the
charge for each siemens of on-conductance at 1.0 V is fixed by the device, and any cut in sig_trkb charge is a
proportional rise in the PMOS part of the time constant. The shorts keep 16 um.
