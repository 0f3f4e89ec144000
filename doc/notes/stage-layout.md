# Drawn bit-stage

phebe_stage is drawn by `layout/phebe_stage.tcl`, which `make layout` runs in Magic to write
`build/layout/phebe_stage.gds`. The same target joins the xschem netlists of phebe_sampler and phebe_comparator with
`spice/phebe_slice.sp` and `spice/phebe_stage.sp` into `build/layout/phebe_stage.spice`, the schematic that LVS
compares against, without the estimated wire loads. Device sizes are variables at the top of the script. The script
paints its own transistors and MIM units rather than calling the kit's generators, because the MOS generator
alternates gate contacts on short multi-finger devices and the MIM generator starts at 2 um. The picture is
`doc/plots/phebe_stage_layout.png` (`make layout-plot`).

Every device and every track is placed by hand. There is no track packing: each channel's tracks are one list in the
script, and each row is a list of sections.

## Floorplan

The stage is one MIM array with two device rows under it and two over it. Each row has its own channel of m3
tracks between it and the array side, and row B1 also uses channel C2 on its far side. Nothing crosses the array.
Supplies, vcm and top go from channel to channel on m4 risers at the left edge of the block.

| Band, bottom to top | Contents |
|---|---|
| Row B2 | Trim plate switches, rail sign switches, rail select and step drivers, trim inverters |
| Channel C2 | Trim controls, vtl, vth, top, rails and trim plates, then tp/tn, vip/vin and the phase lines of B1 |
| Row B1 | Bottom-plate switches at vcm (isolated p-well), input, calibration and threshold switches |
| Channel C1 | vss, vdd, vcm and the four bottom-plate lines of each slice |
| Array | 47 columns of 15 cap_mim_m3_1 units of 1.0 um in a ring of dummies |
| Channel T1 | Phase lines of T1, the comparator inputs, the four top-plate lines of each slice |
| Row T1, upside down | Top-plate switches and shorts, folding switches and their duplicates, reset switches (isolated p-well) |
| Channel T2 | The comparator core's nets and its inputs |
| Row T2, upside down | Comparator core |

The lo slice is on the left and the hi slice mirrors it about the middle dummy column. Each slice is itself a mirror
image about its own axis, with every device and net of the p side swapped for its partner on the n side, the p side
outward. A slice holds 23 columns, 3.8 um apart: eight sampler columns, then V tn dp V dn tp V on the slice's axis,
then eight more sampler columns. The outer eight are sp hp sn hn sn hn sp hp, and the inner eight are the same turned
round with every net swapped for its partner (hn sn hp sp hp sp hn sn). Each of the four nets then has two columns on
each side, its centroid on the slice's axis, and the same neighbours as its partner. No column stands next to its
partner. The V columns are dummies strapped to the vss ring. dp and dn hold the comparator's 15-unit dummies on cip
and cin, tp and tn the trim units of crp and crn (bits 3 to 0 as 8, 4, 2 and 1 units from the bottom), so the
comparator inputs rise from the middle of the slice straight into the core above it.

The rows keep the middle of each slice free (10.5 um either side of its axis) so that the comparator inputs, the
trim plates and vtl pass between the array and their channels. The core is mirrored about the slice's axis with the
tail drawn as two halves. The top-plate shorts are drawn as two halves too, one on each side with drain and source
swapped, and LVS merges the halves.

Within a row the signal devices and their reference copies follow each other in the same order, because each gate
contact sits right beside the source bar of the device before it and so couples to that device's net. The core
row reads kick device and input device for the signal pair, a tail half, then kick device and input device for the
reference pair. The top-plate row reads short half, crossed and straight fold switches and reset switch for the
signal pair, then short half, dummy and thr_fold fold switches and reset switch for the threshold pair, then the
signal top-plate switch, and the threshold top-plate switch 1 um further on in a vcm section of its own. The note on
kicks into the signal and reference sides gives the reason and the figures.

In row B1 every bottom plate is on the drain side of its switch, which faces the array, so the calibration and
threshold n-switches are drawn with the bottom plate as drain. Their gates and sources face C2, and their drops go
straight down to the B1 end of that channel. Only the bottom plates and the supplies and vcm of the row's wells use
C1, so a bottom-plate drop crosses the supplies and the other bottom-plate pair of its slice, and no phase line. The
supply, vcm and source drops of the row cross it upward in m2.

## Wiring

Each channel is a list of tracks 1.2 um apart, the first next to its row. top is the first track of C2 and of T1,
with an empty track after it, because most of its load is the drops of its many gates, which then cross no other
line. The two nets of a pair lie on neighbouring tracks with a vss track on the far side of each, so each net meets
its partner and vss and nothing else along its run. A pair's lines span the mirror image of each other about the
slice's axis, and each drop of a pair runs on to its partner's track, so both nets cross the same tracks. In the
same way the drops of straight, crossed and thr_fold all run on to the farthest of the three fold tracks. Shared
lines (supplies, phase lines, vip/vin, tp/tn) span the whole block and are driven from its left end, where their
ports are labelled. Slice lines span symmetrically about their slice's axis.

Columns reach their lines as before: a top plate leaves upward as the m4 strip over its units, a bottom plate by
via2 between two units, in m2 under the dummy row, then up to m4 on a m3 pad 1.34 um clear of the MIM.

## Results

Every figure is on the extracted layout (capacitance only) unless the schematic is named. The schematic figures
come from the same commands with `--schematic`. The cal and gain runs were made with `--samples 0`, which leaves
out the eight mismatch samples of the trim-margin sweep (`make review-stage-margin`).

| Figure | Result | Budget or limit | Command |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 and 0 | 0 | `signoff run signoff/phebe_stage.toml --only drc,lvs,pex` |
| LVS | match | match | same run |
| Area | 38,159 um2, 193.7 um by 197.1 um | | same run, phebe_stage.area_um2 |
| Wiring, all nets | 3,297 fF | | `python3 -m phebe.wiring`, below |
| Bottom plate, worst (hibp) | 52.4 fF | 20 fF | `python3 -m phebe.wiring build/extracted/phebe_stage.spice` after `signoff extract signoff/phebe_stage.toml phebe_stage` |
| Fringe between a capacitor's own plates | 11.6 fF | not budgeted | same |
| Top plate, worst (xhi_xsampler_sig_top_p) | 50.1 fF | 25 fF | same |
| Comparator input, worst (xlo_crp) | 34.8 fF | 25 fF | same |
| top | 111.1 fF | 60 fF | same |
| latch_p against latch_n | 0.043 fF | 0.2 fF | same |
| integ_p against integ_n | 0.034 fF | 0.2 fF | same |
| Signal against threshold top plate | 1.22 fF | 1 fF | same |
| A pair's net against its mirror, worst neighbour (tp/tn to vss) | 0.45 fF | 0.2 fF | same |
| Decision time at 5 mV, tt / ss_cold / ff_hot | 0.86 / 1.37 / 0.66 ns; schematic 0.40 / 0.535 / 0.325 ns | 1.6 ns at ss_cold | `signoff sim signoff/phebe_stage.toml decision --corner CORNER` |
| Trip offset, fold straight, tt / ss_cold / ff_hot | +0.15 / -0.09 / +0.62 mV; schematic +0.44 / -0.56 / +1.03 mV | within 1 mV of the schematic | same runs |
| Offset at the stage-3 threshold, fold crossed, tt / ss_cold / ff_hot | 1.85 / 1.32 / 0.68 mV | 2.5 mV | `signoff run signoff/phebe_stage.toml` |
| Offset at zero threshold, same runs | 0.06 / 2.12 / 0.23 mV | 2.5 mV | same run |
| Widest bracket of the trip searches, same runs | 0.051 / 0.100 / 0.051 mV | 0.1 mV | same run |
| Smallest charge-sharing gain, tt / ss_cold / ff_hot | 0.449 / 0.496 / 0.398; schematic 0.560 / 0.600 / 0.513 | 0.5 | `signoff sim signoff/phebe_stage.toml gain --corner CORNER --samples 0` |
| Signal against threshold path gain, same runs | 0.12 / 0.07 / 0.07 % | 0.5 % | same runs |
| Droop of a full-scale sample over 15 ns, ff_hot, 0.8 / 1.6 Vpp | 0.31 / 1.99 mV | 0.5 / 1.0 mV | `signoff sim signoff/phebe_stage.toml droop --corner ff_hot --at fs_vpp=RANGE` |
| Planted fault stage_bottom_plate_via | lvs fails (each signal and threshold pair 56 units against 60) | fails | patch applied to a copy, `make layout`, `signoff run signoff/phebe_stage.toml --only lvs` there |

The previous cut, with B1's phase lines, vip/vin and tp/tn in C1 between the row and the bottom-plate
lines, gave 65.9 fF on the bottom plates, 0.66 fF for tp/tn against vss, 111.3 fF on top, trip offsets
of +0.09 / +0.15 / +0.56 mV, offsets of 1.89 / 1.27 / 0.75 mV at the threshold and 0.19 / 2.38 / 0.31 mV
at zero, gains matched within 0.10 / 0.05 / 0.08 % and the same droop to 0.001 mV. Its other figures are
those above. The cut before it, with top on the fourth track of C2 and T1, gave 126.7 fF on top. The
first hand-placed cut gave trip offsets of -11.6 / -14.8 / -9.9 mV. The schematic gains are those of the
note on the gain rows.

The cal run at tt reads 0.06 mV at zero threshold, and signoff took a figure that far under its limit for one
printed in the wrong unit and reported the row as not measured. The cal bench prints its offsets and brackets in
mV, so the cal bench of signoff/phebe_stage.toml lists them under as_printed.

The offsets and brackets above come from the cal bench with its present trip searches, which span 50 mV either side
of the nominal threshold in 12 rounds. With the earlier window of −40 to +300 mV in 14 rounds the same cut read
1.85 / 1.31 / 0.67 mV and 0.06 / 2.13 / 0.23 mV. At ss_cold one trim-1 search now meets a point where the
comparator stays undecided after 5 rounds, so the bracket there is 0.100 mV, exactly the row's limit.

## What the budgets cost

Most of the plate capacitance is in the array and the switches themselves, not in the lines. Magic extracts each
unit's fringe to its own bottom plate and each plate's fringe to the substrate as wiring. A trial extraction of one
column of 15 units with nothing else near it (not committed) gave 2.5 to 2.7 fF between the plates, 2.8 fF from the
bottom plate to the substrate and 2.0 fF from the top plate, whether the plate is one strip or a square a unit. With
four columns to a net that is about 22 fF on a bottom plate and 19 fF on a top plate before any line is drawn.
phebe.wiring leaves the fringe between a capacitor's own plates out of the plate budgets, since it acts as more Cs,
so a bottom plate starts at about 11 fF and a top plate at about 8 fF. The input switches add their own: the
interleaved drain and source stripes of minp and mipp put 10.0 fF between lobp and vip. Of the 52.4 fF on hibp,
21.0 fF is to vss (about 11 fF of it the columns' own fringe to the substrate), 10.0 fF to vip, 8.5 fF to the
threshold plates of the slice and 5.1 fF to hibn, so the 20 fF budget is spent before the line is drawn.

The top nodes cannot get lighter in this floorplan without more droop. A trial with a channel on each side of the
top-plate row (the note on lighter top nodes and the droop they cost) raised the gain at ff_hot from 0.398 to 0.435
and the droop at 1.6 Vpp from 1.99 to 2.52 mV, which is what the plates' larger swing predicts.

## Open

- The trip offsets with the fold straight are within 0.29 to 0.47 mV of the schematic's. On the previous cut the
  rest at ss_cold was mostly the signal bottom plates settling later than the threshold plates, since they carry
  the input and calibration switches that the threshold plates do not. The two now differ by 16.0 fF of wiring
  where they differed by 21.1 fF.
- The charge-sharing gain misses 0.5 at every corner (0.449 at tt, 0.398 at ff_hot). The schematic itself reads
  0.513 at ff_hot. From Ctop/Cs = 1/g - 1, that leaves room for wiring of about 5 % of Cs on each top node, where
  this drawing adds about 56 % (0.949 on the schematic, 1.513 extracted), so the row at ff_hot needs a larger Cs or
  smaller top-node devices as well as a lighter drawing. A lighter top side also needs the well of the top-plate
  switches below vcm first, or the droop grows with the gain.
- The plate and comparator input budgets are missed by about as much as on the first hand-placed cut, and top by
  51 fF. The switches are not split under each column, and top still runs the width of two channels and a riser,
  because the trim step drivers sit in the bottom row with the rail switches they drive. Moving them above the array
  shifted the trip offset at ss_cold out of its row (the note on the trim step drivers).
- The signal top plates carry 1.22 fF more than the threshold top plates. Most of it is crossed, whose fold
  switches stand where the threshold path has dummies with their gates on vss. The gain rows between the paths are
  met (0.07 to 0.12 %).
- tp/tn to vss is 0.45 fF apart against the 0.2 fF budget, and the lo slice's threshold bottom plates to vss
  0.20 fF (0.18 fF on the previous cut). Every other pair is within 0.19 fF of its mirror to each neighbour, and
  within 0.04 fF to every line that switches. The switches on tp stand at the outer ends of both slices, while
  those on tn face the other slice across the middle of the block. A trial extraction with row B1 of the hi
  slice drawn p side inward (not committed) gave 0.09 fF for tp/tn and 0.198 fF for the worst pair, but the hi
  slice's bottom plates then carried 1.2 to 1.4 fF more than the lo slice's, and the slices no longer mirror.
  Since tp, tn and vss are all quiet once the plates are sampled, we kept the mirrored slices.
- The offset at zero threshold at ss_cold reads 2.13 mV against the 2.5 mV row, and the offsets at the two
  thresholds differ by 0.85 to 1.91 mV where the note on threshold agreement aims at 0.3 mV.
- The script is 733 lines against the 400 aimed for.
