# Trim step still moving when stage 1 fired

In calibration mode at tt, stage 1's decision did not follow its trim sign in five of eight conversions. The trim
far plates stepped with hold, and stage 1 fires about 0.4 ns after hold; its reference inputs were still moving by
10 mV then, with the common-mode jump of the hold and fold edges on top. With trim at zero the ramps could not
show it, but after calibration every stage 1 and stage 2 comparator would have decided on a trim still settling.

The ladder also gave the trim rails at vcm and vcm + 62.5 mV, while the comparator's trim switches are NMOS sized
for rails near vss, so at 0.9 V they had little gate drive.

The trim now steps as top falls, about 1.5 ns earlier, once the reset switches have released the reference
inputs; since those inputs float until the fold closes, the charge of the step stays on them and the final
threshold is the same. The comparator takes the inverted step, so the sign convention is unchanged. vtl and vth
are now ladder taps 8 and 13 (0.1 V and 0.1625 V), where the switches have full drive.
