# Mismatch of the schematic's MIM capacitors

The xschem schematics draw each sampling capacitor as one cap_mim_m3_1 symbol of 1.0 um by 1.0 um with MF=60, and
each trim capacitor with MF of 1, 2, 4 or 8. xschem writes these as `MF=60 m=60`. ngspice multiplies the device by
m, but the kit's continuous models scale the mismatch draw by the square root of `mult` only, and read no MF. So in
a mismatch sample of the schematic every copy of the capacitor takes the same draw, and a 60-unit capacitor varies
as much as a single unit, about sqrt(60) = 7.7 times too widely. The trim capacitors of 2, 4 and 8 units are too
wide by sqrt(2), 2 and sqrt(8).

It was found while merging the parallel MIM units of the extracted stage (note on the extracted stage's CPU time).
On 40 mismatch copies of one 60-unit capacitor at tt, the relative spread was 0.047 % with the units drawn
separately, 0.054 % with one device of `mult=60`, and 0.34 % with `mf=60 m=60` (runs under build/cpu, not
committed). The extracted stage is not affected, because Magic writes every unit as its own device.

## Effect

The schematic's mismatch figures (the untrimmed offset of `make review-offset` and of the cal rows of signoff run,
and the spread of the trim steps) carry a capacitor mismatch about 7.7 times what the kit predicts for the sampling
capacitors. They are pessimistic, not optimistic, in that part. The transistors are drawn one instance a device
where matching matters, and are not affected.

## Fix

Not made yet. Each MIM instance of the schematics gets `mult` equal to its unit count, so that one instance draws
the spread of its N units, or the capacitors are drawn as separate instances. The schematic's mismatch runs are
then taken again (pending row project:review:mim_mismatch).
