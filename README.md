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
      +-----> [stage 2: phebe_stage lo/hi] ---B2-->  ...  (each stage fires the next)
      +-----> [stage 3..5: phebe_stage lo/hi + phebe_residue, folded by B1] ---f3..f5-->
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
| rng | input | 1 for 1.6 Vpp, 0 for 0.8 Vpp |
| cal | input | Calibration mode |
| trim44..trim0 | input | Comparator k at bits 5k+4 (sign) to 5k (magnitude LSB) |
| dout4..dout0 | output | Code of the previous sample, registered on clk rising |
| done | output | High from the end of a conversion until the next sampling edge |
| dec8..dec0, dec_valid | output | Each comparator's last decision, and whether the last conversion ended without a time-out |

## Results

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE
levels above, sky130_fd_sc_hd cells for the logic), simulated in ngspice with the kit's models; nothing is drawn or
extracted yet, and there is no behavioural model yet. The run that made each figure is named beside it; `signoff sim`
runs one bench of `signoff/phebe.toml` at one corner.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Missing codes, 128-sample ramp, tt, 0.8 / 1.6 Vpp | 0 / 0 | 0 | `signoff sim signoff/phebe.toml ramp --corner tt` |
| Code fall-backs on the ramp, tt, 0.8 / 1.6 Vpp | 9 / 3 (missed) | 0 | same run |
| Missing codes, ff_hot, 0.8 / 1.6 Vpp | 0 / 0 | 0 | `signoff sim ... ramp --corner ff_hot` |
| Code fall-backs, ff_hot, 0.8 / 1.6 Vpp | 2 / 0 (missed) | 0 | same run |
| Missing codes, ss_cold, 0.8 / 1.6 Vpp | 2 / 0 (missed in 0.8 Vpp) | 0 | `signoff sim ... ramp --corner ss_cold` |
| Code fall-backs, ss_cold, 0.8 / 1.6 Vpp | 4 / 5 (missed) | 0 | same run |
| Power, tt, 1.8 V, 27 C, 50 MS/s, 1.6 Vpp | 1.63 mW (missed) | 1.0 mW | ramp at tt |
| Longest search, sampling edge to done, tt / ss_cold / ff_hot | 8.7 / 12.6 / 7.6 ns | | ramp runs |
| Decision time at 5 mV from the trip point, ss_cold | 0.66 ns | 1.6 ns | `signoff sim ... decision --corner ss_cold` |
| Untrimmed offset of one stage, no mismatch, at the stage-3 threshold, tt / ss_cold / ff_hot | 2.30 / −7.40 / 6.04 mV | reported | `make review-r4` |
| Same, at zero threshold | 3.30 / 0.84 / 3.98 mV | | same run |
| Difference of the two, tt / ss_cold / ff_hot | 1.00 / 8.24 / 2.06 mV (missed, `doc/notes/cal-threshold-agreement.md`) | 0.3 mV | same run |
| First trim step, tt / ss_cold / ff_hot | 1.85 / 2.00 / 1.84 mV | about 1.8 mV, at most 2.0 mV | same run |
| Average of 15 trim steps, and 15 steps | 1.68 / 1.67 / 1.71 mV, 25.2 / 25.1 / 25.6 mV | about 1.8 mV, about 27 mV | same run |
| Calibration mode, dec bits not following their trims / timed-out conversions, tt | 0 / 0 | 0 | `signoff sim ... calmode --corner tt` |
| Calibration mode at ss_cold, same two figures | 0 / 0 | 0 | `make review-r2r3` |
| Untrimmed offset sigma, 60 comparators of 30 fixed-seed mismatch samples, tt | 6.37 mV (mean 4.84 mV, largest 20.3 mV) | 7.5 mV | `make review-offset` |
| Sampler gains, signal / residue / threshold, tt | 0.3599 / 0.3592 / 0.3596 | equal | `make review-r9` |
| Untrimmed offset, larger of one stage's two comparators, 8 mismatch samples, tt / ff_hot | 1.4 to 26.8 / 2.5 to 30.4 mV | reported (trim covers about 28 mV) | `signoff run`, cal bench with fixed seeds |
| Missing codes at 80 MS/s, tt, 0.8 Vpp (stretch) | 0, with 4 fall-backs | 0 | ramp at tt |
| Largest transition error on the ramp, tt, 0.8 / 1.6 Vpp | 1.21 / 1.65 LSB (missed; the line pairs shrink 2.5 to 4.8 % while converting, `doc/notes/transfer-gain.md`) | 0.3 LSB | `signoff run`, ramp at tt |

The ramps at tt are plotted in `doc/plots/ramp_tt_0v8.png` and `doc/plots/ramp_tt_1v6.png`, made by
`benches/ramp_plot.py` from the ramp runs of `signoff run` at tt (schematic); the fall-backs show as single samples
one code below their neighbours at a transition.

Rows that are not met, and parts not yet built (the calibration controller, the model, the drawn stage), stand in
`signoff/pending` with their reasons. A ramp of 130 conversions takes about 72 CPU minutes at tt (ngspice user time,
four ramps running together on eight cores), against a budget of 10; about 4 minutes of that is ngspice reading the
kit's models for some 3,000 devices.

## Building and checking

The project needs the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, GNU make, Python 3, and `signoff`, the
project's sign-off tool. `make setup` installs every Python package the project imports (NumPy, SciPy, Matplotlib
and pytest, listed in `requirements.txt`). Only the last line of `signoff run`, when it reads SIGNOFF PASS, is a
sign-off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages of `requirements.txt` with pip |
| `make` | Netlists every xschem leaf cell into `build/xschem/` |
| `make sim` | Runs the converter on the 1.6 Vpp ramp at typical, prints the codes and writes `build/ramp_tt.png` |
| `make check` | The test command: pytest, then `signoff run` on every configuration in `signoff/` |
| `make review` | The design review runs, which write their results under `review/` |

`.ci/run` runs `make setup`, then `make check`, and prints `signoff/pending`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: phebe_comparator, phebe_sampler, phebe_ladder, phebe_residue |
| `spice/` | Levels above: phebe_slice, phebe_msb, phebe_stage, phebe_sequencer, phebe_adc |
| `benches/` | The ramp, decision and cal decks, the ramp's post script and the block decks |
| `phebe/` | Measurement code of the benches |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `review/` | Design review runs and their recorded results |
| `doc/` | Design review table and notes on design failures |
