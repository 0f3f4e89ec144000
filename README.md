# Phebe

Phebe is a 5-bit asynchronous binary-search ADC for SKY130, on 1.8 V devices, for the phase-current fast path of a
motor-drive controller. It converts at 50 MS/s with a full scale of 1.6 Vpp or 0.8 Vpp differential, chosen by the
pin rng, and gives its code one clock after the sample. Each of its five bit-stages holds its own sample on
cap_mim_m3_1 capacitors, the residue is applied by switching ladder references onto the bottom plates, and from
stage 3 on folding switches let positive thresholds serve negative inputs. Stage 1 has one comparator and stages 2
to 5 have two each, so nine comparators are built and five fire for each sample.

```
            vref      rng                                         clk  cal
             |         |                                           |    |
        +----+---------+----+                              +-------+----+--------+
        |   phebe_ladder    |--- vcm, vtl, vth             |  phebe_sequencer    |
        | res_high_po taps, |--- stage copies of the       |  sampling phases,   |
        | range muxes       |    threshold/residue lines   |  firing, time-out,  |
        +---------+---------+                              |  output registers   |
                  |                                        +--+-------------+----+
   vip, vin       v                                           | phases, ck  ^ decisions
  ----+-----> [stage 1: phebe_msb] ---B1-->                   v             |
      +-----> [stage 2: phebe_stage lo/hi + phebe_residue cells] ---B2-->  (each stage fires the next)
      +-----> [stage 3..5: phebe_stage lo/hi + phebe_residue cells, folded by B1] ---f3..f5-->
                                                              |
                                              dout[4:0], done, dec[8:0], dec_valid
```

## Ports of phebe_adc

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| vref | input | Ladder top, 1.3 V |
| vip, vin | input | Differential input, common mode at vcm |
| vcm | output | Ladder midpoint, 0.9 V, high impedance |
| clk | input | Conversion clock; the rising edge samples |
| rng | input | 1 for 1.6 Vpp, 0 for 0.8 Vpp; codes are invalid while the ladder settles after a change or after power-up |
| cal | input | Calibration mode |
| trim44..trim0 | input | Comparator k at bits 5k+4 (sign) to 5k (magnitude LSB) |
| dout4..dout0 | output | Code of the previous sample, registered on clk rising |
| done | output | High from the end of a conversion until the next sampling edge |
| dec8..dec0, dec_valid | output | Each comparator's last decision, and whether the last conversion ended without a time-out |

## Design

Each slice holds a signal pair and a threshold pair of cap_mim_m3_1 capacitors (60 cells of 1.0 um by 1.0 um a
capacitor) with bottom-plate sampling. The residue of a slice is chosen inside phebe_residue cells that switch one
stage copy of a ladder line pair straight onto that slice's bottom plates, a PMOS for the line above vcm and an NMOS
for the line below, signed by B1; no node between the line and the plate keeps charge from one conversion to the
next. The comparator's trim is a 1+2+4+8 array of the same cell on both reference inputs, whose far plates step by
50 mV between ladder taps 8 and 12 as the top plates are released. The sequencer fires stage 1 from hold, each
later stage from the decisions before it, and stages 3 to 5 only after their residue selects have switched and
waited; a chain of plain delay cells started by stage 1's firing ends a search that has not finished.

The ladder lines settle slowly after power-up and after a change of rng, and a code is valid only once they have
settled, so the system must drop the codes taken before that. After a change of rng the stage copies take 68
conversions at tt, and 56 to 73 at the crossed corners, to come within 0.25 mV of their final levels (ladder block
bench with the residue selects idle, `make review-crossed`, `review/crossed.md`, schematic). The settling after
power-up has no recorded run yet. In a scratch converter run after a fast supply ramp the codes were wrong for a
similar time.

## Results

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE
levels above, sky130_fd_sc_hd cells for the logic), simulated in ngspice with the kit's models, except the rows
marked extracted, which come from the drawn phebe_stage (the fourth hand-placed cut of `layout/phebe_stage.tcl`).
The converter still simulates the schematic stage, and there is no behavioural model yet. The logic is simulated
from the kit's cell netlists, which carry no junction areas and no wiring, so the cells as laid out switch more
slowly. The search times, the time-out ratios and the 80 MS/s row are therefore better than the chip's. The run that
made each figure is named beside it; `signoff sim` runs one bench of `signoff/phebe.toml` at one corner, and
"signoff run" is `signoff run signoff/phebe.toml` as `.ci/run` runs it on a clean clone. Two runs of `.ci/run` on
clean clones took 79 and 83 minutes on this machine's eight cores: 76 and 79 minutes of simulation and 4 of planted
faults for the converter's configuration (ten jobs), with the stage's configuration (two jobs) beside it. The
converter decks set trtol=3: at ngspice's default the comparator latches regenerated in two or three time steps and
the decisions followed the truncation error, which made the codes dither at tt and ss_cold
(`doc/notes/latch-time-steps.md`).

The converter rows below hold for the schematic stage with the kit's cell netlists, not yet for the chip. With the
drawn stage in stages 2 to 5 and the kit's cells extracted from their layouts, the converter fails the ramp rows at
ss_cold in both ranges: codes are missing, codes fall back, and some sampling edges start no conversion. It also
misreads codes at ss, 1.71 V and 125 C with resistors and capacitors high, and it needs a longer search and more
power than the table gives. Even with the schematic stage, the cells as laid out make a time-out at ss_cold (one
comparator kept from the sequencer) fire after the next sampling edge, which then starts no conversion. In the same
runs the first trim step of stage 3's lo comparator on the drawn stage was over 2 mV at ss_cold and at ff_hot, above
what the stage's own cal bench reads with no mismatch (table below), and the two setups have not been compared.
These come from scratch runs that are not make targets (`doc/notes/drawn-stage-in-the-converter.md`).

| Figure | Result | Limit | Run |
|---|---|---|---|
| Missing codes, 128-sample ramp, tt, 0.8 / 1.6 Vpp | 0 / 0 | 0 | signoff run, ramp |
| Samples whose code falls below the previous one, tt, 0.8 / 1.6 Vpp | 0 / 0 | 0 | same run |
| Missing codes, ff_hot, 0.8 / 1.6 Vpp | 0 / 0 | 0 | same run |
| Code fall-backs, ff_hot, 0.8 / 1.6 Vpp | 0 / 0 | 0 | same run |
| Missing codes, ss_cold, 0.8 / 1.6 Vpp | 0 / 0 | 0 | same run |
| Code fall-backs, ss_cold, 0.8 / 1.6 Vpp | 0 / 0 | 0 | same run |
| Largest transition error on the ramp, tt, 0.8 / 1.6 Vpp | 0.488 / 0.528 LSB (missed) | 0.3 LSB | same run |
| Transfer gain of a line through the transitions, and the largest error left, tt, 0.8 / 1.6 Vpp | 1.030 / 1.033, 0.233 / 0.281 LSB | | same run |
| Same, ff_hot, 0.8 / 1.6 Vpp | 0.685 / 0.425 LSB | | same run |
| Same, ss_cold, 0.8 / 1.6 Vpp | 0.425 / 0.465 LSB | | same run |
| Power, tt, 1.8 V, 27 C, 50 MS/s, 1.6 Vpp, schematic stage and cell netlists | 1.115 mW (missed; the drawn stage and the cells as laid out draw more) | 1.0 mW | same run |
| Power, ss_cold / ff_hot, 1.6 Vpp | 0.955 / 1.378 mW | | same run |
| Power by block, tt, 1.6 Vpp: ladder (vref) / sampling drive / comparators / logic / clocks / selects / time-out | 252 / 493 / 107 / 97 / 94 / 33 / 33 uW, 1111 uW in all | | `make review-power` (trtol 3, device bypass) |
| Longest search, sampling edge to done, tt / ss_cold / ff_hot | 7.8 / 11.2 / 6.8 ns | | signoff run, ramp |
| Conversions ended on the time-out, every ramp | 0 | 0 | signoff run, ramp |
| Time-out over the longest search, cell netlists, tt / ss_cold / ff_hot, 0.8 / 1.6 Vpp | 1.31 / 1.31, 1.22 / 1.24 (missed), 1.27 / 1.27 | 1.25 to 1.3 | same run |
| Plate error against its line at the comparator clock, stages 3 / 4 / 5, 0.8 Vpp, tt | 0.56 / 1.44 / 2.89 mV (missed) | 1 mV | `make review-residue-wait` |
| Same, ss_cold / ff_hot | 5.43 / 1.45 / 0.86 mV, 1.55 / 3.30 / 6.75 mV | 1 mV | same run |
| 80 MS/s, tt, 0.8 Vpp, schematic stage and cell netlists: missing codes / fall-backs (stretch) | 0 / 0 (with the drawn stage only every other sampling edge starts a conversion) | 0 | signoff run, ramp |
| Range pin: codes off 1 and 30 at 0.9 of full scale, tt, 1.6 Vpp | 0 | 0 | signoff run, range |
| Decision time at 5 mV from the trip point, ss_cold | 0.55 ns | 1.6 ns | signoff run, decision |
| Same, on the drawn stage (extracted) | 1.37 ns | 1.6 ns | `signoff run signoff/phebe_stage.toml` |
| Drawn stage: DRC errors, KLayout / Magic (extracted layout) | 0 / 0 | 0 | `signoff run signoff/phebe_stage.toml` |
| Drawn stage: LVS, area, wiring capacitance (extracted) | match, 38,159 um2, 3,297 fF | match | same run |
| Drawn stage: charge-sharing gain, smallest path, tt / ss_cold / ff_hot (extracted) | 0.449 / 0.496 / 0.398 (missed) | at least 0.5 | same run |
| Same, schematic stage | 0.560 / 0.600 / 0.513 | | benches/gain.sp on the schematic cells from a scratch configuration (`doc/notes/stage-gain-rows.md`) |
| Drawn stage: signal against threshold path gain, tt / ss_cold / ff_hot (extracted) | 0.12 / 0.07 / 0.07 % | 0.5 % | `signoff run signoff/phebe_stage.toml` |
| Drawn stage: untrimmed offset, fold crossed, no mismatch, at the stage-3 threshold, tt / ss_cold / ff_hot (extracted) | 1.85 / 1.32 / 0.68 mV | 2.5 mV | same run |
| Same, at zero threshold (extracted) | 0.06 / 2.12 / 0.23 mV | 2.5 mV | same run |
| Drawn stage: smallest trim range left over the untrimmed offset, 8 samples, tt / ss_cold / ff_hot (extracted) | −5.84 / 8.61 / −12.84 mV (missed at tt and ff_hot) | at least 0 | `make review-stage-margin`, `review/stage_margin.txt` |
| Drawn stage: wiring on a bottom plate / top plate / comparator input / top (extracted) | 52.4 / 50.1 / 34.8 / 111.1 fF (missed) | 20 / 25 / 25 / 60 fF | same run, `python3 -m phebe.wiring` |
| Drawn stage: latch / integrating sides, signal against threshold top plate, worst pair against its mirror (extracted) | 0.04 / 0.03 fF, 1.22 fF (missed), 0.45 fF (missed) | 0.2, 1, 0.2 fF | same run |
| Drawn stage: droop of a full-scale sample over 15 ns, ff_hot, 0.8 / 1.6 Vpp (extracted) | 0.31 / 1.99 mV (1.6 Vpp missed) | 0.5 / 1.0 mV | same run |
| Bisection on one threshold of each stage, ss_cold, 1.6 Vpp: codes off the two beside it / lost / timed out | 0 / 0 / 0, trip points within 0.12 LSB | 0 | `make review-r1` |
| Charge-sharing gain, signal / residue / threshold, tt | 0.561 / 0.562 / 0.563 | at least 0.5, equal | `make review-r9` |
| Sampler tracking time constant, worst of 0.4 V to 1.4 V, ss_cold / tt | 147 / 97 ps | 150 ps | `signoff sim review/review.toml tracking` |
| Trip shift at 30/31 after a burst at 15/16 against one at mid-scale, tt, 0.8 Vpp | 2.13 mV (missed) | 0.5 mV | signoff run, memory |
| Untrimmed offset of one stage, no mismatch, at the stage-3 threshold, tt / ss_cold / ff_hot | 2.39 / 0.56 / 1.00 mV | reported | `make review-r4` |
| Same, at zero threshold | 1.11 / 1.31 / 1.38 mV | | same run |
| Difference of the two | 1.28 / 0.75 / 0.38 mV (missed) | 0.3 mV | same run |
| First trim step, tt / ss_cold / ff_hot | 2.04 / 2.24 / 1.99 mV (missed at tt and ss_cold) | at most 2.0 mV | same run |
| Average of 15 trim steps, and 15 steps | 1.70 / 1.67 / 1.71 mV, 25.5 / 25.1 / 25.7 mV | about 1.8 mV, about 27 mV | same run |
| First trim step of the drawn stage, tt / ss_cold / ff_hot, no mismatch / largest of 8 samples (extracted) | 1.84 / 1.96 / 1.84 mV, 1.86 / 2.09 / 1.86 mV (missed at ss_cold) | at most 2.0 mV | `make review-stage-margin`, `review/stage_margin.txt` |
| Untrimmed offset, 60 comparators of 30 fixed-seed mismatch samples, tt | sigma 6.82 mV, mean -1.54 mV, largest 16.2 mV | sigma under 7.5 mV | `make review-offset` |
| Untrimmed offset, 8 samples at each of three corners | 1.49 to 10.53 mV | reported | signoff run, cal |
| Calibration mode, dec bits not following their trims / timed-out conversions, tt | 0 / 0 | 0 | signoff run, calmode |
| Same at ss_cold | 0 of 72 / 0 | 0 | `make review-r2r3` |
| Time-out over the longest search with comparator stand-ins, cell netlists, tt / ss_cold / ff_hot | 1.26 / 1.25 / 1.24 (ff_hot 0.01 under) | 1.25 to 1.3 | `make review-timeout` |
| CPU time of one ramp with device bypass, tt 1.6 Vpp run alone / ss_cold 0.8 Vpp on a loaded machine | 38 / about 46 minutes (63 / 73 without) | 20 minutes at tt | `make review-r7` (tt), a scratch run (ss_cold) |
| Same, tt 0.8 Vpp with about eight other runs on the machine | 77 minutes | | `signoff sim signoff/phebe.toml ramp --corner tt --at fclk=50e6 --at fs_vpp=0.8` on a clean clone |
| CPU time of a decision run, ss_cold / a cal run, tt | 20 s / 116 s (159 s before the trip searches were narrowed) | | `make review-r7` (decision), `signoff sim signoff/phebe.toml cal --corner tt --samples 0` beside other runs (cal) |
| Block benches at five crossed corners | see `review/crossed.md` | | `make review-crossed` |

The ramps at tt are plotted in `doc/plots/ramp_tt_0v8.png` and `doc/plots/ramp_tt_1v6.png`, made by
`benches/ramp_plot.py` from the tt ramps of signoff run (schematic). A 16-conversion run of the ramp's first
samples (schematic, described in `doc/notes/latch-time-steps.md`), with each comparator's inputs read at its clock,
puts the steady error that remains at stages 4 and 5: their inputs read 5 to 10 mV (0.8 Vpp) and up to 20 mV
(1.6 Vpp) above the ideal, which moves transitions by up to half an LSB without reversing the codes.

Rows that are not met, and parts not yet built (the calibration controller, the model, the drawn stage inside the
converter), stand in `signoff/pending` with their reasons.

## Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, GNU make, Python 3, and `signoff`, the
project's sign-off tool. `make setup` installs every Python package the project imports (NumPy, SciPy, Matplotlib
and pytest, listed in `requirements.txt`). Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a
sign-off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages of `requirements.txt` with pip |
| `make` | Netlists every xschem leaf cell into `build/xschem/` |
| `make layout` | Draws phebe_stage in Magic into `build/layout/`, with the schematic LVS compares it against |
| `make layout-plot` | Writes the layout picture `doc/plots/phebe_stage_layout.png` with KLayout's Python module |
| `make sim` | Runs the converter on the 1.6 Vpp ramp at typical, prints the codes and writes `build/ramp_tt.png` |
| `make check` | The test command: pytest, then `signoff run` on every configuration in `signoff/` |
| `make review` | The design review runs, which write their results under `review/`, among them the drawn stage's trim-margin sweep |

`.ci/run` runs `make setup`, then `make check`, and prints `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: phebe_comparator, phebe_sampler, phebe_ladder, phebe_residue |
| `spice/` | Levels above: phebe_slice, phebe_msb, phebe_stage, phebe_sequencer, phebe_adc |
| `benches/` | The ramp, decision and cal decks, the ramp's post script and the block decks |
| `layout/` | The Magic script of phebe_stage and the layout picture script |
| `phebe/` | Measurement code of the benches |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations (the converter and the drawn stage), the locked limits and the pending list |
| `review/` | Design review runs and their recorded results |
| `doc/` | Design review table and notes on design failures |
