# Trim step drivers and the top line of the drawn stage

top drives the top-plate switches, shorts and reset switches of row T1 above the array, and also the step inverter
(msbp, msbn) and two of the rail select switches (mupl, mdnh) of row B2 under it. Its line therefore runs along
channel C2, up the riser at the left edge and along channel T1, and the second hand-placed cut read 126.7 fF of
wiring on it against the 60 fF budget.

## Step drivers in the core row

We moved the step inverter and all four rail select switches to the outer ends of the comparator row T2, so that
top stays above the array and joins its two upper tracks over the middle column. The rise and fall lines of each
slice then carry the step down to the rail sign switches in B2, on risers at the left edge for the lo slice and at
the right edge for the hi slice. DRC and LVS stayed clean, and top fell to about 102 fF, but the stage drifted off
the schematic at ss_cold. Every figure below is from `python3 -m phebe.wiring` on the extraction and from
`signoff sim signoff/phebe_stage.toml decision --corner ss_cold --samples 0 -j 1` (schematic trip offset -0.56 mV,
so the row allows -1.56 to +0.44 mV).

| Drawing | top | latch_p (lo) | rise, fall (lo) | Decision at ss_cold | Trip offset at ss_cold |
|---|---|---|---|---|---|
| Second hand-placed cut | 126.7 fF | 26.6 fF | 29.3, 28.6 fF | 1.375 ns | +0.26 mV |
| Step drivers in T2, their tracks between the core row and the core's own tracks, 0.9 um apart | 104.2 fF | 36.2 fF | 48.3, 56.3 fF | 1.6125 ns | +0.91 mV |
| Step drivers in T2, top first and their other tracks beyond the core's own tracks | 101.7 fF | 30.3 fF | 52.0, 55.9 fF | 1.49 ns | +0.67 mV |
| Same, with top in T1 on its old fourth track | 114.0 fF | 30.3 fF | 52.6, 56.4 fF | 1.50 ns | +0.67 mV |
| Second cut with the lower channels at 0.9 um track pitch | 126.9 fF | 26.6 fF | 29.3, 28.6 fF | one point undecided | not measured |
| Second cut with top first in C2 and T1 (drawn) | 111.3 fF | 26.6 fF | 29.6, 28.5 fF | 1.37 ns | +0.15 mV |

Between the core row and its own channel the six new tracks lengthened every drop of the latch and integrating
nodes, which took latch_p from 26.6 to 36.2 fF and the decision past its 1.6 ns limit. Beyond the core's tracks
they cost the latch only 3.7 fF, but the trip offset still moved by +0.41 mV, out of the 1 mV row. The kicks of top,
step_b, rise and fall into the signal and reference sides stayed alike within 0.05 fF, so we do not read the shift
as a kick. What changed besides is the load of the latch (the decision slowed by 0.12 ns) and of rise and fall, which
nearly doubled on the risers, so the trim step reaches the reference plates later. We did not run a trial that
separates the two.

## Drawn

The step drivers stay in B2. top is instead the first track of C2 and of T1, next to the rows whose gates it
drives, with an empty track after it. The drops of its gates then cross no other line, and top fell from 126.7 to
111.3 fF with the trip offset at ss_cold moving from +0.26 to +0.15 mV. A trial extraction of the second cut
without top's C2 track and the B2 gates (LVS fails, not committed) still read 73.6 fF on top, so most of its load
lies in T1, where every gate of the top-plate row drops to it. The 60 fF budget needs fewer and shorter gate drops
there as well as the step drivers above the array.
