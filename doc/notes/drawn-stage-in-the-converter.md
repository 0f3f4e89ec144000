# The drawn stage and the laid-out cells inside the converter

The converter's sign-off runs simulate the schematic phebe_stage and the sequencer's sky130_fd_sc_hd cells from the
kit's cell netlists. Those netlists give no junction areas and no wiring, so every cell switches faster than it will
on the chip. We ran the converter on scratch decks (not committed) with the drawn stage and with the cells as laid
out, to see what the ramp rows of the README hold for. The decks are not make targets and their figures are not
recorded under `review/`, so the results below are given in words.

## What was run

| Part | Setting |
|---|---|
| Supply and reference | vdd from a supply, vref 1.3 V through 10 ohm |
| Input | Each input through 100 ohm, common mode 0.9 V |
| Clock | clkbuf_8 fed with 100 ps edges at 50 % duty |
| Outputs | Every digital output loaded by an inv_2 and 10 fF |
| Calibration | cal 0, every trim 0 |
| Stage 1 | Schematic slice |
| Stages 2 to 5 | Drawn phebe_stage, fourth hand-placed cut, capacitance-only extraction |
| Logic | The kit's cells extracted from their own layouts |
| Simulator | ngspice with trtol 3, as in the converter decks |

Some runs swapped the drawn stage for the schematic one, or the extracted cells for the kit's netlists, to tell the
two effects apart.

## What failed

- The extracted delay cells switch clearly more slowly than their netlists at tt, and a little more slowly than the
  kit's tt Liberty tables give at that load.
- At tt every code came in order in both ranges, but the longest search was several nanoseconds longer than the
  README's, and the power higher.
- At ss_cold the ramps in both ranges missed codes and fell back, and some sampling edges started no conversion.
  The search took most of the clock period and left only a few nanoseconds of tracking. A near-Nyquist sine in the
  1.6 Vpp range read most codes two or more codes off.
- At ss, 1.71 V and 125 C with resistors and capacitors high (1.6 Vpp, DC levels), both ends of full scale and a
  level just above mid-scale read the wrong code.
- With the schematic stage and the same extracted cells, ss_cold and ss at 125 C read every level right.
- At 80 MS/s and tt (0.8 Vpp) only every other sampling edge started a conversion.
- A forced time-out (stage 3's lo comparator kept from the sequencer for one conversion), with the schematic stage
  and the extracted cells, fired much later than with the netlists, and at ss_cold after the next sampling edge,
  which then started no conversion.
- The first trim step of stage 3's lo comparator was over 2 mV at ss_cold and at ff_hot. The stage's own cal bench
  reads less with no mismatch (`review/stage_margin.txt`), and the two setups have not been compared.
- After rng changed and after a fast supply ramp, the codes were wrong until the ladder lines had settled.

## Cause

The drawn stage carries more wiring than its budgets allow (the phebe_stage rows in signoff/pending), and each of
its decisions takes longer than the schematic stage's (the decision rows of the README). At the slow corner the
search grows until the next sampling edge comes before the sampling capacitors have tracked, or before the search
has ended. The laid-out cells add to the search and to the time-out chain, and push the time-out past the clock
period at ss_cold.

## Fix

Not made yet. The drawn stage must first meet its gain and wiring rows, then signoff/phebe.toml names its layout,
and the residue waits, the time-out chain and the vcm drivers of stages 3 to 5 are set on the extracted converter
with the cells as laid out. Until then the README's converter figures hold for the schematic stage with the cell
netlists only.
