# Ladder range multiplexer resistance

The first range multiplexer used standard-Vt transmission gates (nfet W=4, pfet W=8, both L=0.15). The bench's Thevenin figure for s5p8 came out at 3.1 kΩ at tt instead of the expected 1.4 kΩ, and an operating point with a load current showed 1.8 kΩ across the gate at 1.1 V. A sweep of the gate alone then showed that even at W=10/40 a standard-Vt gate reaches about 10 kΩ between 0.9 V and 1.0 V at ss_cold. Near mid-supply both devices sit close to threshold, and the pfet also carries body effect.

The gates now use nfet_01v8_lvt (W=10, L=0.15) and pfet_01v8_lvt (W=40, L=0.35). The same sweep gives at most 460 Ω from 0.55 V to 1.25 V at tt, ss_cold and ff_hot. Leakage is not a concern, because an off gate always has at least 0.55 V of reverse gate drive.

Any switch that passes ladder lines has the same problem. A standard-Vt pfet of W=16 and L=0.35 conducts 0.24 uA at 1.1 V with 0.1 V across it at ss_cold, which is about 400 kΩ.
