# Offset depends on the threshold

The cal bench feeds each residue line pair through 32 ohm a side and one 30 x 30 um MIM across the pair, as the
ladder builds its stage copies, and feeds the threshold pair the same way at the stage-3 threshold (FS/8, 200 mV in
the 1.6 Vpp range) or at zero. Each slice reads its threshold from its own threshold bottom plates as top starts to
fall. One run finds the untrimmed trip at both thresholds and prints offset_before_mv, offset_zero_threshold_mv and
threshold_agreement_mv. With no mismatch the two offsets should agree within 0.3 mV. They do not (`make review-r4`):

| Corner | Offset at the threshold | Offset at zero threshold | Difference |
|---|---|---|---|
| tt | 2.30 mV | 3.30 mV | 1.00 mV |
| ss_cold | −7.40 mV | 0.84 mV | 8.24 mV |
| ff_hot | 6.04 mV | 3.98 mV | 2.06 mV |

At tt and ff_hot the cause is the one in comparator-kickback.md. When the tail falls, the input pair pulls a
common-mode kick from all four inputs. The residue cell holds bp through a PMOS and bn through an NMOS, so part of
that kick becomes a differential error on the signal pair, while the threshold pair is held by two equal vcm
switches. The error depends on the line levels that the residue switches pass, so it changes with the threshold.
Fix: make the bp and bn switches of phebe_residue look alike to a common-mode kick (a matched dummy on each side, or
transmission gates), or a neutralizer that cancels the kick at every corner rather than at tt.

At ss_cold two bench faults came first.
- The bench read the threshold when top crossed half supply. At ss_cold top falls slowly under the load of every
  top-plate switch, the tracking switches are already opening by then, and they had kicked the threshold bottom
  plates down by about 90 mV. The difference read 13.1 mV. The bench now reads as top starts to fall.
- The comparators were clocked 1.5 ns after the residue edge, when the bottom plates were still about 3 mV short of
  a 200 mV step at ss_cold. The clock now waits 2.5 ns.

## Threshold read and phases

The bench then read 207.8 mV against 200 mV at ss_cold. Its tracking edge came from a source of its own, 0.15 ns
after top's, and hold and the vcm switches from two more. The tracking and hold edges now follow the top net through
gates, as phebe_sequencer builds them: tracking ends two inverters after top falls, and hold waits for the P gates of
every tracking switch. With those phases the plates still moved, because they are no measure of the threshold at
ss_cold. While top falls over about 0.4 ns, the top-plate switches couple a common-mode step into the top plates,
and the threshold pair's bottom plates, tracking through transmission gates of unequal strength at 1.0 V and 0.8 V,
recover at different rates. Their difference went from 200.0 mV to 221.8 mV in a run that saved them, and the
bench's read landed somewhere on that edge depending on the time step (212.4 mV in one run, 190.2 mV with a wider
threshold NMOS). Only the plates' value when the top-plate switches open enters the sample, and that was within
about 1 mV of the line.

The bench now takes the threshold from the line pair (tp, tn) when top starts to fall, so whatever the plates carry
into the sample counts as offset.

## Clock edge and dead zone

At ss_cold the bench's buf_2 clock drivers took 0.8 ns to lift the comparator clock, and a comparator within about
0.3 mV of its trip was still undecided when the run ended, both outputs high. The search takes an undecided end for
the trip itself, so the trip moved by up to 0.3 mV and the first trim step read exactly 2.0 or 2.4 mV. The clocks
now come from buf_4 cells, as strong as the sequencer's or2_4 and o31a_4, and runs last 9 ns. A comparator within
about 0.3 mV of its trip at ss_cold still ends balanced: its input pair has discharged both integrating nodes before
the latch builds up the difference, and a noiseless simulation keeps the latch at its balance point. In silicon, noise
decides it within a few time constants, so this is a dead zone of the measurement of about 0.3 mV, not a lost
decision. The edge rate also moves the offsets by 1 to 3 mV, since the kick of the input pair follows it.

`make review-r4` (schematic, nominal devices):

| Corner | Offset at the threshold | Offset at zero threshold | Difference | Before | First trim step |
|---|---|---|---|---|---|
| tt | -2.46 mV | -1.18 mV | 1.27 mV | 0.61 mV | 1.95 mV |
| ss_cold | 1.48 mV | 1.25 mV | 0.23 mV | 8.78 mV | 2.10 mV |
| ff_hot | -0.94 mV | -1.45 mV | 0.52 mV | 2.22 mV | 1.90 mV |

The ss_cold offset at the stage's threshold falls from 10.6 mV to 1.5 mV. The remaining difference at tt and ff_hot is
the input pair's kick through the residue switches (`comparator-kickback.md`), over the 0.3 mV line. The first trim step is now over 2.0 mV at ss_cold with
nominal devices, and the step at ss_cold has the 0.3 mV dead zone on each of its two trips.

## Residue NMOS width

A wider residue NMOS moves the balance of `residue-switch-balance.md`. Cal bench runs from a scratch copy of the
netlists with only the NMOS of phebe_residue changed, before the clock change (schematic, nominal devices),
difference between the two offsets:

| Residue NMOS | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 um (as built) | 0.82 mV | 1.22 mV | 1.83 mV |
| 8 um | 2.91 mV | 0.89 mV | 0.19 mV |
| 12 um | 4.07 mV | 0.11 mV | 0.77 mV |

No width holds all three corners under 0.3 mV; the cell keeps 4 um, which is balanced in on-resistance.
