# Delay cells read slow with a 100 ps step

With `.tran 100p` the sequencer bench put the time-out at 9.59 ns at tt, 0.7 ns longer than the same cell loop on its own with a 10 ps step, while at ff_hot the two agreed. The difference sat entirely in the falling pass of the loop: ngspice's default truncation tolerance (trtol = 7) lets the step grow across the slow internal nodes of the dlygate4sd2 and clkdlybuf4s50 cells, and their falling delays came out about 20 % long.

The same loop with a maximum step of 100, 50, 20, 10 and 5 ps gave a falling pass of 3.80, 3.37, 3.22, 3.20 and 3.19 ns. With `.option trtol=1` and a 100 ps step it gave 3.22 ns, and with `reltol=1e-4` 3.21 ns. The sequencer bench now sets trtol=1. Any deck that times delay cells with a coarse step (the converter ramp runs these cells too) should be checked the same way.
