# Residue selects of stages 4 and 5 switching late

In the second cut the select of a stage 5 slice is known once stage 3 has decided, one stage ahead of its use.
At tt it still switched 0.1 ns after stage 4 had decided, because the path from f3 to the select passed six x1
cells (or2, a21o, a21oi, nor3, nand3, inv) and the nor3 driving eight nand3 inputs took 0.5 ns to rise. The
comparator then fired 0.5 ns after its select, with the bottom plate 4 mV short of its line, and x = 0.3 read 21
instead of 20.

The select path is now built from x2 and x4 cells (or2_2, a21o_2, a21oi_2, a221oi_2, nor2_4, nor3_4, nand2_4,
nand3_4), the stage 2 residue nets from and2_4 and nand2_4, and each residue wait is a clkdlybuf4s25. A select now
switches during the previous stage's decision in most codes, and a stage fires at least 0.5 ns after its select
at tt.
