# CPU time of the extracted stage

Magic's netlist of phebe_stage is flat and keeps every drawn device on its own line: 835 MIM units of 1 x 1 um (235
of them dummies with both plates on vss), 288 transistor fingers where the schematic has 182 devices, and 1,599
wiring capacitors among 108 nets. A cal run on it costs about twice the schematic's. We measured where that time
goes with ngspice's `rusage all`, added after every `tran` and `reset` of a copy of the deck that signoff wrote into
the run folder, and then tried the obvious cuts on scratch copies of the extracted netlist, each named by its own
configuration (`extracted = "..."` in [library]).

## Where the time goes

Cal bench at tt, no mismatch. The run names are the `--out` folders under build/cpu. CPU is the user time of the
whole `signoff sim` command (`signoff sim signoff/phebe_stage.toml cal --corner tt --samples 0 -j 1 --out
build/cpu/cal-extracted`, and the same with `--schematic --out build/cpu/cal-schematic`). The other rows come from
the rusage rerun of the deck in that folder (`ngspice -b rusage.sp`, num_threads=1).

| cal, tt | cal-schematic | cal-extracted |
|---|---|---|
| CPU of `signoff sim` | 150 s | 311 s |
| CPU of the ngspice rerun | 139 s | 276 s |
| Parsing and subcircuit expansion | 3.7 s | 3.0 s |
| Device evaluation (matrix load) | 90.5 s | 187.4 s |
| Factoring and solve | 14.8 s | 28.8 s |
| Truncation error | 3.7 s | 18.7 s |
| Equations | 2,784 | 3,314 |
| Transients to 9 ns, reruns to 18.1 ns | 48, 0 | 48, 10 |
| Time points, rejected | 10,124, 46 | 14,110, 112 |
| Newton iterations | 34,130 | 46,446 |
| Device evaluation per iteration | 2.65 ms | 4.03 ms |

Decision bench at ss_cold (`signoff sim signoff/phebe_stage.toml decision --corner ss_cold -j 1 --out
build/cpu/decision-extracted`, and `--schematic --out build/cpu/decision-schematic`).

| decision, ss_cold | decision-schematic | decision-extracted |
|---|---|---|
| CPU of `signoff sim` | 66 s | 127 s |
| CPU of the ngspice rerun | 71 s | 137 s |
| Parsing and subcircuit expansion | 12.5 s | 18.1 s |
| Device evaluation (matrix load) | 44.0 s | 85.4 s |
| Factoring and solve | 8.2 s | 14.9 s |
| Truncation error | 2.6 s | 10.1 s |
| Equations | 2,447 | 2,977 |
| Bisection points rerun to 15.5 ns | 3 of 10 | 7 of 10 |
| Time points, rejected | 7,742, 0 | 10,966, 0 |
| Newton iterations | 21,670 | 28,214 |

Two runs of the same deck differ by up to about 7 % in CPU on this machine with a second job running, so only the
larger differences below mean something. signoff itself spends about 14 s of each run before ngspice starts (kit
cell netlists, Magic's extraction and the netgen match), which the stage cannot change.

Device evaluation is two thirds of the time in both benches, as on the converter. The extra cost has two parts of
about equal weight.

- Each Newton iteration costs about 50 % more. Most of it is the transistor fingers: the kit's BSIM4 cards run with
  rbodymod=1, so every finger is one more device to evaluate with about five internal nodes of its own (the 530
  extra equations match the 106 extra fingers, and they go once the fingers are merged). The MIM units are cheap,
  because the continuous models make each one a single capacitor with no series resistance or internal node. The
  wiring capacitors load the matrix and the truncation-error check (18.7 s against 3.7 s).
- The extracted comparator regenerates more slowly (1.375 ns at 5 mV and ss_cold against 0.535 ns), so more
  bisection points near the trip point are still undecided at the end of the short run and are simulated again from
  zero over the long one. Those reruns are 28 % of the cal run's time points and 51 % of the decision run's.

The extracted kicks force no extra steps. A 9 ns cal transient takes 212 time points against 211 on the schematic,
because the 50 ps step limit sets the step almost everywhere, and under 1 % of the points are rejected. Parsing and
expansion are 1 % of a cal run. The decision bench resets the circuit at every bisection point, so it expands the
netlist 12 times and spends 13 % of its time there.

## Cuts tried

Each cut is a scratch copy of build/extracted/phebe_stage.spice with its own configuration under build/cpu, run as
`signoff sim build/cpu/NAME.toml cal --corner tt --samples 0 -j 1 --out build/cpu/cal-NAME`. signoff's netgen match
of every copy against the schematic read "Circuits match uniquely".

| Run | Netlist | CPU | offset_before_mv | offset_zero_threshold_mv | trim_step_mv |
|---|---|---|---|---|---|
| cal-schematic | schematic stage | 150 s | 2.293 | 1.246 | 2.078 |
| cal-extracted | Magic's | 311 s | 1.578 | 0.144 | 1.841 |
| cal-merged | shorted MIM dummies dropped, parallel units of one net pair as one device (28 MIM devices) | 291 s | 1.578 | 0.144 | 1.841 |
| cal-all-merged | as cal-merged, and parallel fingers of one device as one (182 transistors) | 235 s | 1.578 | 0.165 | 1.841 |
| cal-small-dropped | the 147 wiring capacitors under 0.05 fF dropped (6.1 fF in all) | 313 s | 1.599 | 0.144 | 1.822 |

Merging the MIM units alone stays within the noise of the cal run. The rusage rerun of cal-all-merged took 222 s
against 276 s: the same 46,439 iterations and 14,110 time points, 2,784 equations as on the schematic, and 3.27 ms
of device evaluation per iteration. Its zero-threshold offset moved by 0.021 mV on one comparator, less than the
0.025 mV bracket of the search. Dropping the small wiring capacitors saved nothing and moved two figures by one
bracket, so the wiring stays as extracted.

The same netlists on the decision bench at ss_cold (`signoff sim build/cpu/NAME.toml decision --corner ss_cold -j 1
--out build/cpu/decision-NAME`) gave exactly the extracted figures (t_decide_ns 1.375, trip_offset_mv 0.264, no
undecided point). There the MIM merge helps more, because the bench expands the netlist at every bisection point.

| Run | CPU |
|---|---|
| decision-schematic | 66 s |
| decision-extracted | 127 s |
| decision-merged | 111 s |
| decision-all-merged | 101 s |

At ss_cold the fully merged netlist (`signoff sim build/cpu/proposed.toml cal --corner ss_cold --samples 0 -j 1
--out build/cpu/cal-proposed-ss_cold`) took 239 s against 334 s for Magic's (`signoff sim signoff/phebe_stage.toml
cal --corner ss_cold --samples 0 -j 1 --out build/cpu/cal-extracted-ss_cold`), with every cal figure the same to the
last digit. Note that both read 6 undecided search points and a 0.166 mV bracket there.

A merged device is `m=N mult=N`. ngspice multiplies the device by m, and the kit's continuous models divide the
mismatch draw by the square root of mult (carea of the MIM, delvto of the transistors), so one merged device draws
the spread of the sum of N separate units. `m` alone would give the whole group one unit's draw, N times over. We
checked this on the MIM with 40 copies of each form in one transient (a scratch deck, not committed): the relative
spread of 60 units was 0.047 % drawn separately, 0.054 % merged with mult=60, and 0.34 % with `mf=60 m=60`. The
cal-merged and cal-all-merged copies still wrote the MIM groups as `mf=N m=N`, which is the same circuit without
mismatch, and build/cpu/proposed.toml names the same netlist with `mult=N`. For transistors the equivalence holds to
first order in the threshold shift, which is all the kit models. The fully merged netlist also ran the cal bench
with two mismatch samples at tt (`signoff sim build/cpu/proposed.toml cal --corner tt --samples 2 -j 2 --out
build/cpu/cal-proposed-mc`, 625 s for the three runs): untrimmed offsets of 3.8 and 4.8 mV and a trim margin of 20.6
mV at least. Two samples say nothing about the spread, and no mismatch run of Magic's netlist was made to compare
with.

We also tried a deck that stops each bisection transient at 9 ns (`stop when time > 9n` on an 18.1 ns run) and
resumes it only for an undecided point, so a rerun no longer repeats the first 9 ns. On cal-extracted it gave the
same figures with 16 % fewer iterations (239 s of analysis against 275 s), but ngspice kept every paused run (757 MB
against 361 MB) and spent the saving outside the analysis, 283 s in all. It is not worth a change to the benches as
it stands.

## What would cut the time

Simulating a merged copy of the extracted netlist cuts a cal run and a decision run by a fifth to a quarter (cal 311
to 235 s of `signoff sim`, 276 to 222 s of ngspice, cal at ss_cold 334 to 239 s, decision 127 to 101 s), which
brings a cal run under the five CPU minutes the architecture allows, and measures the same stage: the same nets,
capacitances, device sizes and mismatch statistics. The merge keeps every MIM unit and finger that connects two
different nets, and drops only MIM dummies with both plates on one net, as LVS does. The larger part of what remains
is the reruns forced by the slower decisions of the drawn comparator, which is what the benches are there to
measure. The rest is the wiring, which the benches also need.

Note that the schematic's own sampling and trim capacitors are written `MF=N m=N` by xschem, and the continuous
models read mult, not MF. In the schematic's mismatch samples a 60-unit capacitor therefore draws the relative
spread of a single unit, about sqrt(60) = 7.7 times too wide, and the trim units of 2, 4 and 8 likewise.
