# Sampling phases too slow on the new phase nets

Once the sequencer drove every phase net itself, the first version took 4.4 ns at tt from the clk edge to stage 1's firing (block bench, conversion 1). Each of top (0.4 pF), the input switch gates (0.18 and 0.36 pF) and hold (0.16 pF) was driven by an x2 or x4 cell, and every break-before-make step read the previous loaded net, whose slow edge then also slowed the gate reading it. top alone fell 1.3 ns after clk, because it waited for busy from the flop and then for a nor2_2 into 0.4 pF.

top now falls on clk itself through an or3 and an inv_8, the input switches are driven by inv_4 (N gates) and inv_8 (P gates) from clean copies of top, and hold waits for the P gates through one nand4 before an inv_8 drives it. Stage 1's clock now rises 2.2 ns after clk at tt and 3.1 ns at ss_cold, still above the 1.3 ns at ss_cold that the plan budgets for this interval. Going further needs x16 drivers on top and on the P gates; we left that for the integration run, where the real switch gates replace the estimated loads.
