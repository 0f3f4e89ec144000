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

The stage is one MIM array with two device rows under it and two over it, each row with its own channel of m3
tracks between it and the array side. Nothing crosses the array. Supplies and top go from channel to channel on
m4 risers at the left edge of the block.

| Band, bottom to top | Contents |
|---|---|
| Row B2 | Trim plate switches, rail sign switches, rail select and step drivers, trim inverters |
| Channel C2 | Trim controls, vtl, vth, top, rails and trim plates |
| Row B1 | Bottom-plate switches at vcm (isolated p-well), input, calibration and threshold switches |
| Channel C1 | Phase lines of B1, vip/vin, tp/tn, the four bottom-plate lines of each slice |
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

## Wiring

Each channel is a list of tracks 1.2 um apart, the first next to its row. The two nets of a pair lie on neighbouring
tracks with a vss track on the far side of each, so each net meets its partner and vss and nothing else along its
run. A pair's lines span the mirror image of each other about the slice's axis, and each drop of a pair runs on to
its partner's track, so both nets cross the same tracks. Shared lines (supplies, phase lines, vip/vin, tp/tn) span
the whole block and are driven from its left end, where their ports are labelled. Slice lines span symmetrically
about their slice's axis.

Columns reach their lines as before: a top plate leaves upward as the m4 strip over its units, a bottom plate by
via2 between two units, in m2 under the dummy row, then up to m4 on a m3 pad 1.34 um clear of the MIM.

## Results

All figures are on the extracted layout (capacitance only) unless the schematic is named.

| Figure | Result | Budget or limit | Command |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 and 0 | 0 | `signoff run signoff/phebe_stage.toml --only drc,lvs,pex` |
| LVS | match | match | same run |
| Area | 38,391 um2, 193.7 um by 198.3 um | | same run, phebe_stage.area_um2 |
| Wiring, all nets | 3,371 fF | | same run, phebe_stage.wiring_fF |
| Bottom plate, worst (hibp) | 77.5 fF | 20 fF | `python3 -m phebe.wiring build/extracted/phebe_stage.spice` after `signoff extract signoff/phebe_stage.toml phebe_stage` |
| Top plate, worst (xhi_xsampler_sig_top_p) | 61.6 fF | 25 fF | same |
| Comparator input, worst (xlo_crp) | 34.3 fF | 25 fF | same |
| top | 126.7 fF | 60 fF | same |
| latch_p against latch_n | 0.043 fF | 0.2 fF | same |
| integ_p against integ_n | 0.034 fF | 0.2 fF | same |
| Signal against threshold top node | 0.06 fF | 1 fF | same |
| A pair's net against its mirror, worst neighbour (tp/tn to vss) | 0.66 fF | 0.2 fF | same |
| Decision time at 5 mV, ss_cold | 1.330 ns; 0.55 ns on the schematic | 1.6 ns | `signoff sim signoff/phebe_stage.toml decision --corner ss_cold --out build/layout-decision` |
| Trip offset in the same run | -14.8 mV; -0.23 mV on the schematic | | same run |
| Decision time and trip offset, tt / ff_hot | 0.870 / 0.675 ns, -11.6 / -9.9 mV | | same command at `--corner tt` and `--corner ff_hot` |
| Planted fault stage_bottom_plate_via | lvs fails (each signal and threshold pair 56 units against 60) | fails | patch applied to a copy, `make layout`, `signoff run signoff/phebe_stage.toml --only lvs` there |

The channel-routed cut before this one gave 2,905 fF of wiring, 36,817 um2, 1.295 ns at ss_cold, 86 fF on a bottom
plate, 52 fF on a top plate, 38 fF on a comparator input, 111 fF on top, 1.9 fF between the latch nodes, 6.9 fF
between signal and threshold top nodes and 14.8 fF as its worst mirror difference (the same commands on that cut).

## What the budgets cost

Most of the plate capacitance is in the array and the switches themselves, not in the lines. Magic extracts each
unit's fringe to its own bottom plate and each plate's fringe to the substrate as wiring. A trial extraction of one
column of 15 units with nothing else near it (not committed) gave 2.5 to 2.7 fF between the plates, 2.8 fF from the
bottom plate to the substrate and 2.0 fF from the top plate, whether the plate is one strip or a square a unit. With
four columns to a net that is about 22 fF on a bottom plate and 19 fF on a top plate before any line is drawn. The
input switches add their own: the interleaved drain and source stripes of minp and mipp put 11.4 fF between lobp
and vip. The bottom-plate and top-plate budgets cannot be met with 60 units of 1.0 um drawn this way, and the
vss tracks that make the pairs match add to it.

## Open

- The extracted stage's trip point sits 10 to 15 mV below the schematic's at every corner with the fold straight.
  A copy of the decision deck (not committed) at ss_cold, 30 mV above the threshold, read the signal bottom plates
  23.4 mV from their final value at the comparator clock against 12.0 mV for the threshold plates, because the
  signal plates carry about 20 fF more wiring and the input switches' junctions. The lines that switch after
  sampling also kick the signal side harder than the reference side: straight gives 3.27 fF into the two signal top
  plates against thr_fold's 1.17 fF into the threshold top plates, and the slice's clock 6.3 fF into cip and cin
  against 3.0 fF into crp and crn. The note on the first drawn stage's fold offset reads such unequal kicks as a
  gain difference between the two paths. The cal bench has not been run on this cut.
- top carries 127 fF against 60 fF, because it runs the whole width of two channels and a riser between them. In
  the decision deck top falls through half supply at 2.499 ns, thr_trk at 2.517 ns and sig_trk at 2.548 ns, so
  the threshold pair has 18 ps of margin.
- Switches are not split under each column. Each net's four columns drop onto one line in the channel, and the
  line reaches the net's switches in the row below the slice.
- The script is about 715 lines against the 400 aimed for, a third of it the device tables and the drawing
  primitives kept from the first cut.
