# Stage 1 fired before the bottom plates reached vcm

In the first converter run at tt every code came out as 24 for inputs near negative full scale. Stage 1 had decided B1 = 1 for x = -1.05. The hold phase was driven by a sky130_fd_sc_hd__buf_2 into the gates of nine samplers and rose over about 2 ns, while stage 1's clock was timed from the unbuffered hold net and rose 0.5 ns after the sampling edge. The comparator saw the top plates while the bottom plates were still on their way from the input to vcm.

The hold driver is now a buf_4, the top-plate driver an inv_4, and stage 1's clock is timed by a clkdlybuf4s50 from the loaded hold net, so the firing follows the slowest sampler.
