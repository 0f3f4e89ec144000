# Unequal drops of a pair on neighbouring tracks

In the hand-placed stage the two nets of a pair lie on neighbouring tracks, so the drops of the net on the far
track are one track pitch (1.2 um) longer than its partner's and cross the partner's track. With the comparator
core mirrored and the pairs' spans mirrored too, the first extraction still put 0.90 fF more on latch_n than on
latch_p and 0.61 fF more on integ_n, spread over its neighbours (cklo 0.29, vss 0.25, integ_p 0.15 fF). The
decision bench at ss_cold read a trip offset of -19.8 mV.

Each drop of a pair now runs on to its partner's track, so both nets cross the same tracks with drops of the same
length. latch and integ then differ by 0.04 and 0.03 fF (`python3 -m phebe.wiring` on the extraction), and the
trip offset at ss_cold went to -12.1 mV in the same bench. With the shared lines also spanning the whole block,
and each slice's lines spanning symmetrically about its axis, every pair is within 0.2 fF of its mirror to each
neighbour except tp/tn to vss. That was 0.66 fF while tp and tn ran in channel C1 and is 0.45 fF with them in C2,
below row B1.
