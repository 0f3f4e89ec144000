# Stage 1 firing into a moving common mode

With stage 1 fired from fs12 through a clkdlybuf4s25, a 16-conversion run of the ramp deck at tt read x = -0.93
as positive: stage 1 fired 0.2 ns earlier in that conversion than in its neighbours, while its bottom plates were
still 0.4 V from vcm and the comparator inputs carried 18 mV of the 200 mV they settle to, with their common mode
rising 50 mV in the same 0.2 ns. The twelve-input runs had not shown it, because their firing happened to fall later.
The plates follow hold, which is the most heavily loaded phase net and the slowest to rise, so a wait timed from
fs12 started too early.

Stage 1 now fires from hold through a clkdlybuf4s50 and a buf_4, about 0.6 ns after hold crosses half supply at tt,
by when the plates are within a few millivolts of vcm. The residue waits of stages 3 to 5 were lengthened to
clkdlybuf4s50 at the same time, because the same run showed stage 4 firing 0.6 ns after its select with the plate
4 mV short of its line.
