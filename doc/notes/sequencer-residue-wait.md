# Stages fired before their residue select had switched

The first residue wait started a clkdlybuf4s50 on the select enable of each stage, in parallel with the select gates themselves. On the block bench at tt the stage 5 clock rose up to 0.25 ns before the select that its slice uses (0.34 ns at ss_cold). The lo-slice selects of stages 4 and 5 waited for both vcm nets through a nor4b_1, whose four series PMOS took 0.55 ns, while the wait was timed from the hi-slice enable.

Each wait now starts from the select nets of its own stage (a nand of their complements), then passes a clkdlybuf4s15 before it enables the stage's clocks. On the bench every slice that uses a select now fires at least 0.30 ns after the later of the select and its complement crosses half supply at tt. The enables of the lo slices use a nor3, and the decided input that kept them from pulsing while the vcm nets rise after hold was dropped, since a select cannot follow such a pulse while the comparators are still reset.
