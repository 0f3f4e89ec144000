# Kickback turned into offset by the residue switches

When the comparator fires, its tail falls and the input pair draws its inversion charge from the four inputs, about
80 mV of common-mode kick on each. The kick reaches the bottom plates through the top plates. A residue cell holds
bp through a PMOS and bn through an NMOS, whose channel capacitance and resistance differ, so part of the kick becomes
a differential error. On the cal bench with the threshold lines at zero the residue path read 15 mV of offset at tt
with no mismatch, while the input path, held by two equal vcm switches, read 0.05 mV.

Two fixes were tried:
- Switching the input pair at its drains instead of its tail keeps the channels formed during reset and cut that
  offset to 1.4 mV, but integration then lasts only tens of picoseconds and the latch offset dominated, over 40 mV
  sigma in a mismatch run. It was dropped.
- An NMOS on each input whose source and drain are clk gives back inversion charge as clk rises. With 6 um / 0.5 um,
  half the input device, and the residue NMOS at 6 um, the zero-threshold offset is 3.2, 0.4 and 3.9 mV at tt,
  ss_cold and ff_hot.

The error still depends on the threshold. The cal bench's trip at the stage-3 threshold differs from the trip at
zero threshold by the figures in the cal bench table, and it grows at ff_hot. The comparator also compares the two
pairs at slightly different common modes, which matters at about 1 % of gain for 4 mV. The neutralizer costs about
0.05 of g and 100 fF on clk.
