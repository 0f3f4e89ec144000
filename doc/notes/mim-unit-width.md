# MIM unit under the kit's minimum width

The schematics draw every capacitor of the stage from one cap_mim_m3_1 unit of 0.9 um by 0.9 um: the 75-unit signal
and threshold pairs, the 1+2+4+8 trim arrays and their 15-unit dummies. The kit's rule capm.1 asks for a MIM at
least 1.0 um wide, in the KLayout deck and in Magic's rules alike, so every drawn unit is a violation. The first run
of `signoff run signoff/phebe_stage.toml` gave 848 capm.1 errors in KLayout (one for each unit, dummies included) and
3392 in Magic, and nothing else. The kit's Magic generator does not go below 2.0 um at all.

The layout script keeps the unit as a variable. With 1.0 um units (CAP_UNIT=1.0) the same drawing has no DRC error
in either deck, and LVS then fails on every capacitor, for example XCSP at 60.75 um2 in the schematic against 75 um2
in the layout. Netgen merges parallel units and compares their total area, so any legal unit needs a schematic with
that unit.

The fix belongs to the schematics, so the layout was left at 0.9 um and `phebe_stage:drc` stands in
`signoff/pending`. Two ways out, for the designer:

- 1.0 um units with the counts unchanged. Cs grows from 60.75 to 75 um2, which raises the charge-sharing gain and
  leaves the trim step, a ratio of units, as it is. The sampler's switches then settle a 23% larger capacitor.
- 1.0 um units with 61 units in each pair (61 um2, within 0.5% of today's Cs). The trim step Vs*Cu/Cs then grows
  by about 23%, from about 1.79 mV to about 2.2 mV, past the 2.0 mV the trim allows, unless the trim unit or the
  step voltage changes too.

Either way the array keeps its columns of 15. The second would need columns of other heights.
