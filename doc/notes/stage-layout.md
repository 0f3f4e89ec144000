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
| Array | 48 columns of 15 cap_mim_m3_1 units in a ring of dummies |
| Lower channel | Bottom plates, trim plates, input and threshold lines, supplies |
| Lower row | Bottom-plate switches at vcm (a second isolated p-well), the trim step drivers, the input and threshold switches, the trim switches |

The lo slice is on the left and the hi slice mirrors it about the axis, in the array and in both rows. Each slice owns
24 columns: five each for the signal and threshold pairs, one each for the trim arrays of refp and refn (bits 3 to 0
as 8, 4, 2 and 1 units from the bottom), and one each for the 15-unit dummies on inp and inn. The sampler columns
come in groups of four (sp hp sn hn, then hn sn hp sp), so every capacitor's centroid lies within 0.6 of a column
pitch of the others. No column stands beside its partner of the other polarity, because the two bottom plates swing
in opposite directions at hold and their coupling counts twice. The dummies' top plates are strapped to their bottom
plates, so LVS drops them, and the ring is tied to vss.

Each comparator core is mirrored about its own axis (the tail device is drawn as two halves, one on each side), so
latch_p and latch_n, and integ_p and integ_n, see the same wiring.

## Wiring

Every net runs on a horizontal m3 track in the channel next to its devices. Devices reach their tracks by vertical
m2 lines and the array by vertical m4 lines, so the two never meet. Top plates leave each column upward as the m4
strip that joins its units. Bottom plates are taken by via2 between units, because via2 must keep 0.1 um from the
MIM, then run in m2 under the dummy row and turn to m4 on a m3 pad 1.34 um clear of the MIM. Tracks are packed with
the shortest spans first on the lowest free track, so local nets stay near their devices. The two nets of a
differential pair share a track where their spans allow it, and the shorter of the two is lengthened to match.
vcm, vss and vdd, which both rows use, rise on the left of the block. top rises on the axis, under the middle dummy,
and its lower-row devices sit next to it, because a slow fall of top lets the top plates open after the input
switches (see the note on the extracted stage's gain).

Ports are labelled on their tracks. `signoff extract signoff/phebe_stage.toml phebe_stage` writes the netlist that
the configuration simulates.

## Results

All figures are from the extracted layout (capacitance only) except where the schematic is named for comparison.

| Figure | Result | Limit | Command |
|---|---|---|---|
| DRC, KLayout deck | 848 errors, every one capm.1 on a 0.9 um unit (extracted layout) | 0 | `signoff run signoff/phebe_stage.toml` |
| DRC, Magic full rules | 3392 errors, every one capm.1 (extracted layout) | 0 | same run |
| DRC of the same script with 1.0 um units, both decks | 0 | 0 | `CAP_UNIT=1.0 LAYOUT_OUT=build/layout_u1 magic ... layout/phebe_stage.tcl`, then `signoff run --only drc` on a scratch configuration naming that GDS (not committed) |
| LVS | match, 210 devices and 42 ports (extracted layout) | match | `signoff run signoff/phebe_stage.toml` |
| Area | 38,042 um2 (extracted layout) | | same run, phebe_stage.area_um2 |
| Wiring capacitance | 3,040 fF (extracted) | | same run, phebe_stage.wiring_fF |
| Decision time at 5 mV, ss_cold | 1.335 ns (extracted); 0.55 ns on the schematic | 1.6 ns | `signoff sim signoff/phebe_stage.toml decision --corner ss_cold` |
| Trip point offset in the same run | -7.5 mV (extracted); -0.23 mV on the schematic | | same run |
| Decision time at 5 mV, tt / ff_hot, for reference | 0.96 / 0.755 ns (extracted); 0.415 ns at tt on the schematic | | same command with `--corner tt` and `--corner ff_hot` |
| Planted fault stage_bottom_plate_via | caught by lvs | caught | `signoff run signoff/phebe_stage.toml` |

The configuration ends OPEN, with drc the only open check (`signoff/pending`). CPU time on this machine: `make -B
layout` 0.7 s, the decision run at ss_cold 29 s, and the whole `signoff run signoff/phebe_stage.toml` 45 s.

## Open

- The MIM unit is below the kit's minimum width (note on the MIM unit width). This is a schematic decision.
- The extracted stage is slower than the schematic and its charge-sharing gain is lower (note on the extracted
  stage's gain). The row holds at ss_cold with 0.27 ns to spare. tt and ff_hot were run once for
  reference, and no mismatch samples were run on the extracted stage.
- signoff/phebe.toml does not name the layout yet, so the converter benches still simulate the schematic stage.
- The script is not short (about 770 lines, a third of them the device table and sizes), and the block is 299 um by
  127 um, because every net gets a channel track. A hand-placed comparator core would shrink both.
