# Folds closing after the comparators fired

The first whole-converter run of the second cut at tt read codes with stage 3 deciding 1 for every input: x = 0.1
gave 20 instead of 17 in the 1.6 Vpp range. A short run of twelve held inputs showed the threshold of stage 3
arriving at the comparator 1 ns after it fired. fs345 and tf345 came from x1 cells (a21o_1 and or2_1, the latter
behind the former), each driving twelve 6 um fold gates of six slices, and took about 1.5 ns to rise after B1.

After the fold drivers were fixed, stage 1 read the sign wrong for |x| below 0.6: fs12, an inv_1 driving the
twelve fold gates of stages 1 and 2, still rose when the faster stage 1 clock fired, and the comparator saw 0.1 mV
of the 40 mV it should have seen.

fs345, fx345 and tf345 are now x4 cells, tf345 taken straight from cal, hold, c0p and c0n in one a211o_4, and fs12 is
an inv_4. Stage 1 fires from fs12 through its clkdlybuf4s25, so its fold has closed by construction. The same
twelve-input run then read every code right apart from the transfer gain of `transfer-gain.md`.
