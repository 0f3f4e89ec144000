# Codes dithering at tt: latches not resolved by the time step

On the second cut the tt ramps (schematic) fell back 26 and 14 times in the 0.8 and 1.6 Vpp ranges, by one code and
sometimes two, and the ss_cold ramps 42 and 39 times, while ff_hot was clean.

A 16-conversion run of the ramp's first samples at tt, 0.8 Vpp (benches/ramp.sp stopped after 16 conversions with
every node saved, schematic, run from a scratch configuration that is not committed) read each comparator's inputs
at the rise of its clock. Five decisions went against inputs of 7 to 22 mV referred to the converter input (4 to 11 mV at the
comparator), in both directions. In the raw file the latch went from reset to decided in two or three time points of
0.12 to 0.18 ns: ngspice's truncation-error control at the default trtol of 7 let the regeneration pass in a few
large steps, so the decision followed the truncation error and not the inputs. At ss_cold, 1.6 Vpp, the same deck decided
against inputs of up to 186 mV.

| Same 16 conversions, tt, 0.8 Vpp (15 codes registered) | Time points | CPU | Codes |
|---|---|---|---|
| default (trtol 7, 0.5 ns largest step) | 2,464 | 5.3 min | 0 0 0 0 0 0 1 0 1 1 1 1 1 0 2 |
| trtol 5 | 3,164 | 6.7 min | 0 0 0 0 0 0 0 0 0 1 1 1 1 2 2 |
| trtol 3 | 4,375 | 8.6 min | same |
| trtol 1 | 8,141 | 12.5 min | same |
| 25 ps largest step | 13,246 | 13.3 min | same |
| method gear | 4,507 | 8.9 min | same |

With trtol 3 the codes at ss_cold, 1.6 Vpp, and at ff_hot, 0.8 Vpp, are in order over the same samples too.

The calibration-mode run at ss_cold (`make review-r2r3`) had 5 of 72 dec bits wrong, put down then to a slow
stage 1; with trtol 3 it has none. The cal bench steps at 50 ps at most and gives the same trip points at trtol 3
as at the default; at trtol 1 its offset at ss_cold moves by 1.3 mV (10.59 to 9.32 mV), so its threshold
disagreement at ss_cold (C3) is mostly not a time-step effect.

Fix: the converter decks (ramp, range, calmode, memory, and the review decks r1 and power) set trtol=3. The decision
and cal benches already step at 20 and 50 ps. A whole ramp costs about 1.7 to 1.8 times as much CPU (63 minutes at tt, `make review-r7`).

What remains on those decisions is a steady error: stage 4 and 5 inputs read 5 to 10 mV (0.8 Vpp) and up to 20 mV
(1.6 Vpp) above their ideal values, growing over the first conversions, which points at the shift of the residue
lines with use. It moves transitions, not their order.

## Device bypass

Most of a ramp's CPU goes into loading the devices (79 % of a 16-conversion run at tt: 404 of 515 s, over 31,700
Newton iterations), and at any time most of the logic and switches sit still. ngspice's bypass option reuses a
device's last evaluation while its terminal voltages move by less than the tolerances. On the 16-conversion run it
took the load time from 404 s to 283 s with the same iterations and codes; `.option itl4=30` on top changed nothing,
so the rejected time points come from truncation error, not from Newton failures. The whole tt ramp at 0.8 Vpp
with bypass (scratch configuration, schematic) gave the same 128 codes as the clean-clone signoff run, power
1.1023 mW against 1.1021 mW, and took 2,561 CPU seconds against 3,777. The converter decks that judge codes and decisions
(ramp, range, calmode, and the review decks r1 and power) now set bypass=1 beside trtol=3.

Bypass is no good where a bench resolves fractions of a millivolt. The cal bench with bypass moved the untrimmed
offset at tt from 2.37 to 1.73 mV and the first trim step from 2.03 to 2.35 mV, for no less CPU, so the cal bench
and the memory bench, which bisects a trip point to a tenth of a millivolt, keep the full evaluation.

## Looser time steps, tried for CPU and not adopted

Since the ramps hold most of the CPU of a sign-off run, we tried to win back some of trtol 3's cost. A 35-conversion
cut of the ramp deck (a full-scale ramp of 32 samples after the two dropped conversions, schematic, device bypass
on, scratch decks not committed) read every comparator's differential input at the rise of its clock and the
decision that followed, 175 firings a run. A decision against an input of more than the comparator's own offset
is a time-step error.

| Run, 35 conversions | Newton iterations | Time points (rejected) | Analysis CPU | Decisions against the input |
|---|---|---|---|---|
| tt, 0.8 Vpp, trtol 3 | 69,424 | 13,200 (3,572) | 1,121 s | 0 |
| tt, trtol 4 | 59,818 | 10,654 (2,716) | 1,069 s | 0, same decisions as trtol 3 |
| tt, trtol 5 | 54,336 | 9,100 (2,213) | 975 s | 0, same decisions as trtol 3 |
| tt, trtol 7 (default) | 46,912 | 6,990 (1,605) | 706 s | 19, up to 40.6 mV |
| tt, trtol 7 and chgtol 1e-15 | | | over 1,640 s, stopped | |
| ss_cold, 1.6 Vpp, trtol 3 | 78,707 | 12,761 (3,421) | 1,353 s | 1, at 2.49 mV |
| ss_cold, trtol 5 | 65,847 | 9,046 (2,294) | 1,083 s | 3, up to 4.67 mV, and 10 decisions unlike trtol 3 |

The runs shared the machine with four to seven others, so their CPU times compare only roughly; the iteration
counts do not depend on the load. A tighter chgtol only on the latches' small charges was the idea behind the
fifth row, but every transistor's charges are small, so it tightened the whole circuit and cost more than trtol 3.
trtol 5 saves about a fifth of the iterations, and at ss_cold it decides against inputs twice as large as trtol 3
does. The converter decks keep trtol 3.
