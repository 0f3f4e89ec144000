# Drawn bit-stage

phebe_stage is drawn by `layout/phebe_stage.tcl`, which `make layout` runs in Magic to write
`build/layout/phebe_stage.gds`. The same target joins the xschem netlists of phebe_sampler and phebe_comparator with
`spice/phebe_slice.sp` and `spice/phebe_stage.sp` into `build/layout/phebe_stage.spice`, the schematic that LVS
compares against. That file leaves out the estimated wire loads (the CW capacitors), because the extraction now
gives the real ones. Device sizes are variables at the top of the script, so a change of the sampler's input switch
or top-plate short is one line there. The script paints its own transistors and MIM units instead of calling the
kit's Magic generators: the MOS generator alternates the gate contacts of a multi-finger device above and below
when L is under 0.26 um and leaves the fingers unstrapped, and the MIM generator starts at 2 um, while the array
needs units that share one bottom plate per column. The picture is `doc/plots/phebe_stage_layout.png` (`make layout-plot`).

## Floorplan

The stage is three bands, with the capacitor array in the middle.

| Band | Contents |
|---|---|
| Upper row, drawn upside down | Top-plate, folding and reset switches at vcm of both slices in one isolated p-well, then each slice's comparator core |
| Upper channel | Top plates and comparator inputs, the core's own nets, the fold and clock controls |
| Array | 40 columns of 15 cap_mim_m3_1 units of 1.0 um by 1.0 um in a ring of dummies |
| Lower channel | Bottom plates, trim plates, input and threshold lines, supplies |
| Lower row | Bottom-plate switches at vcm (a second isolated p-well), the trim step drivers, the input and threshold switches, the trim switches |

The lo slice is on the left and the hi slice mirrors it about the axis, in the array and in both rows. Each slice owns
20 columns: four each for the signal and threshold pairs (60 units each), one each for the trim arrays of refp and
refn (bits 3 to 0 as 8, 4, 2 and 1 units from the bottom), and one each for the 15-unit dummies on inp and inn. The
sampler columns come in four groups of four, each group the one before turned by a column (sp hp sn hn, then hn sp hp
sn, sn hn sp hp and hp sn hn sp), so the four centroids coincide. No column stands beside its partner of the other
polarity, because the two bottom plates swing in opposite directions at hold and their coupling counts twice, and sp
stands beside hn as often as sn beside hp. The dummies' top plates are strapped to their bottom plates, so LVS drops
them, and the ring is tied to vss.

Columns are 2.5 um apart (3.8 um for the trim columns). Within a trim segment the rows are 1.85 um apart, and where
a segment begins and at the dummy ring the gap is the full 2.5 um, because a MIM must keep 1.34 um from a bottom
plate of another net (capm.11 in Magic's rules, capm.2b in the KLayout deck). All columns use the same rows, so the
units of one row line up across the array.

Each comparator core is mirrored about its own axis (the tail device is drawn as two halves, one on each side), so
latch_p and latch_n, and integ_p and integ_n, see the same wiring.

## Wiring

Every net runs on a horizontal m3 track in the channel next to its devices. Devices reach their tracks by vertical
m2 lines and the array by vertical m4 lines, so the two never meet. Top plates leave each column upward as the m4
strip that joins its units. Bottom plates are taken by via2 between units, because via2 must keep 0.1 um from the
MIM, then run in m2 under the dummy row and turn to m4 on a m3 pad 1.34 um clear of the MIM. Tracks are packed with
the shortest spans first on the lowest free track, so local nets stay near their devices. The two nets of a
differential pair share a track where their spans allow it, and the shorter of the two is lengthened to match.
Two pairs are placed by hand, because packing alone put a different neighbour beside each net of the pair.

- latch_p and latch_n take the tracks either side of the slice's clock, and the tracks outside them are kept clear
  along the core. With the clock beside latch_p only, latch_p had 6.9 fF to the clock against 3.7 fF on latch_n,
  and the comparator's trip point moved past the decision bench's 30 mV window.
- The four bottom plates of a slice take the tracks bn, thr_bottom_n, (clear), thr_bottom_p and bp, counted from
  the devices, with a clear track on either side, so each plate runs beside the other pair's plate that swings the
  same way at hold.

vcm, vss and vdd, which both rows use, rise on the left of the block. top rises on the axis, under the middle dummy,
and its lower-row devices sit next to it, because a slow fall of top lets the top plates open after the input
switches (see the note on the extracted stage's gain).

Ports are labelled on their tracks. `signoff extract signoff/phebe_stage.toml phebe_stage` writes the netlist that
the configuration simulates.

## Results

All figures are from the extracted layout (capacitance only) except where the schematic is named for comparison.

| Figure | Result | Limit | Command |
|---|---|---|---|
| DRC, KLayout deck (extracted layout) | 0 | 0 | `signoff run signoff/phebe_stage.toml` |
| DRC, Magic full rules (extracted layout) | 0 | 0 | same run |
| LVS (extracted layout) | match, 252 devices and 42 ports | match | same run |
| Area | 36,817 um2 (extracted layout), 299 um by 123 um | | same run, phebe_stage.area_um2 |
| Wiring capacitance | 2,905 fF (extracted) | | same run, phebe_stage.wiring_fF |
| Decision time at 5 mV, ss_cold | 1.295 ns (extracted); 0.55 ns on the schematic | 1.6 ns | `signoff sim signoff/phebe_stage.toml decision --corner ss_cold` |
| Trip point offset in the same run | 0 mV printed (extracted); -0.23 mV on the schematic | | same run |
| Decision time at 5 mV, tt / ff_hot, for reference | 0.935 / 0.735 ns (extracted), trip offset 4.2 / 6.6 mV | | same command with `--corner tt` and `--corner ff_hot` |
| Planted fault stage_bottom_plate_via | caught by lvs | caught | `signoff run signoff/phebe_stage.toml` |

The configuration is signed off (SIGNOFF PASS). The bench takes a comparator that is still undecided at the end of
a run as sitting on the trip point, and at ss_cold the extracted stage is undecided at the threshold itself, so it
prints 0. In a copy of the decision deck (not committed) the stage decided the right way 2 mV on either side of the
threshold. CPU time on this machine: `make -B layout` 1.4 s, the decision run at ss_cold about 35 s, and the whole
`signoff run signoff/phebe_stage.toml` about 45 s.

## Bottom-plate settling

The bottom plates carry far more wiring than the schematic's estimate (3 fF on each), and through the 4 um switch at
vcm they settle more slowly. We read them in a copy of the decision deck at ss_cold (not committed), 30 mV above the
threshold, with no change to the bench's phases. The residue is bp minus bn at 3.25 ns, just before the comparator
clock, and the time constant is taken from the decay between 3.0 and 3.3 ns.

| Cut, ss_cold | bp - bn | Time constant | Threshold plates | Time constant | Wiring on lobp / lobn | Decision at 5 mV |
|---|---|---|---|---|---|---|
| Schematic | 3.4 mV | 0.18 ns | 1.3 mV | 0.15 ns | 3 / 3 fF (estimate) | 0.55 ns |
| First 1.0 um cut: 2.5 um rows, packed tracks (extracted) | 17.6 mV | 0.317 ns | 9.6 mV | 0.309 ns | 85.0 / 90.0 fF | 1.335 ns |
| Turned groups, plate tracks placed, 1.85 um rows (extracted) | 16.6 mV | 0.309 ns | 10.5 mV | 0.286 ns | 85.8 / 79.1 fF | 1.295 ns |

Both time constants are shorter, by 3 % and 7 %, and the decision is 40 ps faster. The threshold plates' residue at
the clock is about 1 mV larger all the same, probably because they now run beside the signal plate that swings the
same way and settles later. Three other cuts were tried and dropped.

- Bottom plates on the tracks next to the array: their drops from the devices grew longer and added capacitance to
  vss and vdd, and the residue stayed at 18.8 mV.
- A pitch of 3.0 or 3.5 um in both directions: the taller columns added plate overlap, and the residue rose from
  18.6 to 19.1 and 19.5 mV.
- Input switches next to the vcm switches, ahead of the trim step drivers: the residue fell to 15.6 mV, but top then
  fell 3 ps after sig_trk, which the top plates cannot afford.

Adding 20 fF to each plate of the extracted stage raised the residue from 17.7 to 20.4 mV, so the plate wiring
accounts for about a third of the gap to the schematic. We think most of the rest is in the phases. At 2.5 ns the
extracted stage has vcm_on at 0.50 V and hold at 0.45 V against 0.69 V on the schematic, and sig_trk at 1.12 V
against 0.91 V, because the bench's buffers drive the extracted wiring of those lines.

## Open

- The extracted stage is slower than the schematic and its charge-sharing gain is lower (note on the extracted
  stage's gain). The row holds at ss_cold with 0.3 ns to spare. tt and ff_hot were run once for reference, and no
  mismatch samples were run on the extracted stage.
- The bottom plates still settle about 1.7 times more slowly than on the schematic (above).
- signoff/phebe.toml does not name the layout yet, so the converter benches still simulate the schematic stage.
- The script is not short (about 820 lines, a third of them the device table and sizes), and the block is 299 um by
  123 um, because every net gets a channel track. A hand-placed comparator core would shrink both.
