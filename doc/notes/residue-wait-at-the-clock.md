# Residue waits end before the plates settle

The residue_wait deck (review/residue_wait.sp, `make review-residue-wait`, record in review/residue_wait.txt) runs the schematic converter in the 0.8 Vpp range on x = 0.97, -0.97, 1.2 and -1.2. Each of these fires the hi slice of stages 3 to 5 on the largest residue of its stage (lines 8, 12 and 14), with stages 2 to 4 deciding far from their thresholds, so every wait is as short as the sequencer makes it. For the slice that fires, the deck reads the plates' difference less its line pair's (swapped where the neg select is on) where the comparator clock has risen a tenth of the supply. The wait runs from the later of the select and its complement to that point.

| Corner | Stage 3 | Stage 4 | Stage 5 | Shortest wait, stages 3 / 4 / 5 |
|---|---|---|---|---|
| tt | 0.56 mV | 1.44 mV | 2.89 mV | 0.63 / 0.64 / 0.66 ns |
| ss_cold | 5.43 mV | 1.45 mV | 0.86 mV | 0.86 / 0.88 / 0.90 ns |
| ff_hot | 1.55 mV | 3.30 mV | 6.75 mV | 0.54 / 0.54 / 0.55 ns |

The budget is 1 mV in this range, and only stage 3 at tt and stage 5 at ss_cold meet it. Two causes show in the waveforms.

On stages 4 and 5 the plates approach their lines with a time constant of about 0.13 ns at every corner, and the line copy itself is pulled about 7 mV by the plates' charge and recovers over the same time. The waits are one clkdlybuf4s50 each, whose delay scales like the logic: 0.55 ns at ff_hot against 0.90 ns at ss_cold. The hot fast corner therefore has the shortest wait for the same settling, and stage 5, with the largest step, misses by the most. By the time constant, stage 5 needs about 0.25 ns more at ff_hot and 0.15 ns more at tt.

On stage 3 at ss_cold the error has the sign of an overshoot. Stage 3's fold (fx345 or fs345) closes with B1, 0.06 ns before stage 3's select, and the comparator inputs then charge from the top plates through the fold switches for more than 0.8 ns (a trial run with the inputs saved: 0 to 160 mV of their difference, still rising 3 mV every 50 ps at the clock). The top plates move with that charge and pull the bottom plates through Cs, 20 mV past the line at 0.3 ns. So at ss_cold stage 3 fires before its own fold has settled. The threshold pair's fold closes at the same moment and may cancel part of this at the comparator, which this deck does not read. Stages 4 and 5 are folded long before their selects.

Not fixed yet. The waits and fold drivers are in phebe_sequencer. The waits must follow the plate's settling rather than the logic, and be set on the drawn plates (0.31 ns against 0.18 ns on the schematic), where the same deck will read larger errors. Stage 3 also needs its fold settled, not only its select.

The reading point matters. At the half swing of the comparator clock the plates already carry the kick of the comparator's own edge, 3 to 5 mV on stage 3 at tt, ringing with both signs over the next 0.3 ns (see the note Firing kick turned into a residue error). That error belongs to the comparator's decision and to the offset that calibration sees, not to residue settling, so the deck keeps it apart (each run's post.log lists it for every reading).

The deck runs without device bypass, at reltol=1e-4 and with 20 ps steps, about 14 CPU minutes a corner. With the ramp's options (trtol=3, bypass) it read stage 5 0.3 mV lower at tt, with only eight time points in the 0.4 ns around the clock.
