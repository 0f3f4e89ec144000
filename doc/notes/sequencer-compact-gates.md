# Sequencer on compact gates, tried and not adopted

The sequencer's sky130_fd_sc_hd cells draw every finger as its own transistor (a nand3_4 is 24 devices, a dlxtp_1
18), so 1,914 of the converter's 2,850 transistors sit in them, and device evaluation is most of a ramp's CPU. A trial
rebuilt the logic on static CMOS gates with one device a series or parallel position, junction areas on every
device, and the time-out's kit delay cells kept (schematic, on a side branch, not in the tree).

| Figure | Kit cells | Compact gates |
|---|---|---|
| Sequencer transistors | 1,914 | 1,212 |
| Longest search, tt / ss_cold / ff_hot, sequencer bench | 7.64 / 10.55 / 6.37 ns | 7.17 / 9.90 / 6.03 ns |
| Time-out over the longest search, same runs | 1.257 / 1.253 / 1.243 | 1.283 / 1.291 / 1.254 |
| sequencer_uw, same runs | 600 / 526 / 716 | 602 / 531 / 699 |
| 16 conversions at tt, 0.8 Vpp: CPU, load time, expansion | 656 s, 535 s, 10 s | 546 s, 408 s, 61 s |
| Full tt ramp, 0.8 Vpp, no device bypass | 63 CPU minutes | 49 CPU minutes, same codes |

Phase orders, edges and codes held at the three corners, and the time-out came inside its window at ff_hot. Power
did not fall, since the new gates carry the junctions that the kit netlists leave out, and parameter expansion grew
sixfold with a width parameter on every instance. The specification has each decision clock the next stage through
sky130_fd_sc_hd cells and wants leaf cells as xschem schematics, and device bypass in the converter decks already cut
a third of the ramp's CPU, so the sequencer keeps its kit cells.
