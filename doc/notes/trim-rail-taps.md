# Trim rail between vtl and vth at vcm, and a one-sided trim

The first trim of this cut kept vtl at vcm and vth 62.5 mV above it, with the far plates switched by low-Vt devices
whose wells sat on vth and vtl. On the comparator bench at tt the rail had reached only 0.93 V of its 0.96 V 1.3 ns
after the step, and when it stepped down the edge of step coupled through the rail drivers and lifted it to 1.03 V
first. The 15-step range then read 13.7 mV upward and 34.6 mV downward. The idle plates were a problem too. Each hung
on a 0.42 um switch, so during the comparator's kickback the reference input saw a different load from the others,
and the threshold path read 0.944 of the signal path.

vtl and vth now come from ladder taps near vss, 0.1 V and 0.1625 V (8 and 13 segments above vss), so every trim
switch is an ordinary NMOS with 1.5 V of gate drive. The ladder must bring out these two taps in place of vcm and
vcm + 5 segments.

A trim array on refp alone then worked at zero threshold but not at stage 3's own. On the cal bench at tt the first
step read 1.92 mV with the threshold lines at zero and 2.56 mV at the 200 mV threshold, where the 15-step range ran
past its 34 mV search window. With a threshold the two reference inputs sit on either side of vcm, so a step on one
of them meets the larger or the smaller gm of its pair. Both reference inputs now carry a 1+2+4+8 array, and for
either sign the plates of one rise while those of the other fall by 62.5 mV. The step is 2 x 62.5 mV / 70 cells =
1.786 mV, and inp and inn carry 15-cell dummies.

The MIM unit later grew to 1.0 um and Cs to 60 units, and vth moved to tap 12 (0.15 V, 50 mV above vtl) to keep
the step (`mim-unit-width.md`).
