# Untrimmed offsets of the drawn stage against its trim range

Each comparator's untrimmed offset has to lie inside the range that its own 15 trim steps cover, or calibration
cannot null it. The cal bench prints that margin as trim_margin_mv: the smaller trim range of a slice (trim 15
against trim 0, sign bit set) less the larger of its two untrimmed offsets (at the stage-3 threshold and at zero
threshold). `make review-stage-margin` runs the bench on the extracted stage at three corners with 8 fixed-seed
mismatch samples each (`review/stage_margin.txt`, fourth hand-placed cut). The tt part came from the target
itself. The ss_cold and ff_hot parts were run by hand with the target's command and record format but with
`-j 1` and `-j 2`, beside other runs, and their header lines give the command as run. The number of jobs does
not change which fixed seed a sample takes.

| Corner | Untrimmed offset, 8 samples | Trim range | Smallest margin |
|---|---|---|---|
| tt | 7.9 to 30.8 mV, sigma 8.1 mV | 24.7 to 25.6 mV | −5.84 mV |
| ss_cold | 5.7 to 17.7 mV, sigma 3.7 mV | 23.8 to 25.2 mV | 8.61 mV |
| ff_hot | 6.5 to 38.1 mV, sigma 10.6 mV | 25.0 to 25.6 mV | −12.84 mV |

One sample at tt and one at ff_hot leave a comparator outside its trim range, so the drawn stage does not yet
calibrate in every sample. The offsets are referred to the stage input, so they grow as 1/g with the stage's
charge-sharing gain, and the drawn stage's gain is lowest at ff_hot (0.398 against 0.513 on the schematic stage,
note on the gain floor). At the schematic's gains the same comparator offsets would read about 22 % lower at
ff_hot and 20 % lower at tt (hand arithmetic), which is still not enough for the worst sample at ff_hot
(38.1 mV × 0.78 = 29.6 mV against 25.0 mV).

The third hand-placed cut gave smallest margins of 5.26 / 11.51 / 0.94 mV at tt / ss_cold / ff_hot with the same
seeds, run once as a row of `signoff/phebe_stage.toml`. The fourth cut changed only the bottom-plate row, and we
did not trace why the same seeds give other offsets on it. Eight samples are too few to tell the two drawings'
spreads apart.

## What closes it

A gain of at least 0.5 at every corner (the stage_gain row) takes about a fifth off the input-referred offsets at
ff_hot. The rest needs either a wider trim range (a larger far-plate step, which the first step's 2.0 mV limit
bounds) or a smaller comparator offset. Both belong with the choice of Cs in the note on the gain floor.
