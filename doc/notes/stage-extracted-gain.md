# Extracted stage did not decide: wiring on the sampling nodes and a late top

The first drawn stage passed LVS but failed the decision row at ss_cold. In every bisection step the comparator
decided the same way, the trip point ran to the edge of the bench's 30 mV window, and 5 mV from there no decision
came before the run ended (1.55 to 1.68 ns printed as the lower bound). That cut had one device row under the array,
with risers beside the array joining a device channel to an array channel.

We read the comparator inputs with a copy of the decision run's deck that prints them 3.25 ns into the run, 30 mV
above the threshold (not committed). The gains below are the comparator's differential input over the stage's, read
at the clock, so they include the part of the bottom plates that has not settled yet.

| Cut, ss_cold, 30 mV above the threshold | Signal gain | Threshold gain | Trip offset | Decision at 5 mV |
|---|---|---|---|---|
| Schematic | 0.608 | 0.621 | -0.23 mV | 0.55 ns |
| One row, comparator core mirrored, pairs on matched tracks (extracted) | 0.171 | 0.205 | past the window | none |
| Same, 1.2 um track pitch, partner columns apart, sampler switches beside the array (extracted) | 0.300 | 0.351 | past the window | none |
| Two rows (extracted) | 0.366 | 0.209 | past the window | none |
| Two rows, top's devices and riser on the axis (extracted) | 0.476 | 0.479 | -7.5 mV | 1.335 ns |

Three causes showed up, one after the other.

- The top plates and comparator inputs carried 60 to 110 fF each in the one-row cuts, much of it coupling between
  the two nets of a pair on neighbouring tracks, which counts twice for a differential signal. Moving the top-plate
  and folding switches and the comparator cores to a second row above the array let top plates and comparator
  inputs reach their devices through one channel without risers (about 60 and 40 fF now).
- The bottom plates carry 90 to 100 fF of wiring against about 20 fF in the schematic. Through the 4 um vcm switch
  at ss_cold, bp and bn are still 16 mV apart when the comparator fires 1.3 ns after sampling (2.3 mV on the
  schematic), and in the one-row cuts the signal and threshold plates settled by different amounts, so their gains
  parted. This is why the drawn stage decides more slowly than the schematic.
- In the two-row cut, top carried 176 fF of wiring on top of about 170 fF of gates, half of it on a lower track out
  to the trim step drivers at both ends of the row and back along a riser at the edge. The bench's buf_4 took it
  through half supply at about 2.55 ns, no earlier than the input switches, so the threshold pair lost part of its
  sample. The step drivers now sit next to the axis and top rises there, under the middle dummy. top has 112 fF of
  wiring and crosses half supply at 2.48 ns, 48 ps before sig_trk (122 ps on the schematic).

The 48 ps between top and sig_trk is the tightest margin in the stage. A stronger top driver, or a later input edge
in the sequencer, would widen it. The review's charge-sharing gain of at least 0.5 is measured by the sampler bench
on settled plates and has not been run on the extracted stage.
