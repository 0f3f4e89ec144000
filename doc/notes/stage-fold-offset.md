# Offset of the first drawn stage with its fold crossed

The first drawn stage (the channel-routed cut) reads 52.6 mV of offset at the stage-3 threshold on the cal bench at
tt with no mismatch, and its search clips at the ±40 mV window at zero threshold, in both slices with the same sign.
The schematic stage reads 1.1 to 2.4 mV on the same bench. The cal bench holds the fold crossed, as for B1 = 0, so
every negative input of a converter built on this stage carries the error.

## Cause

The fold gate lines switch after the top plates float, and they couple unequally into the two nets of each pair.
`python3 -m phebe.wiring` on that extraction, and a few lines over its couplings, give these figures (fF, each
slice alike):

| Line | sig_top_p | sig_top_n | thr_top_p | thr_top_n | cip / cin | crp / crn |
|---|---|---|---|---|---|---|
| crossed | 3.64 | 1.40 | 0.12 | 0.00 | 0.80 / 0.86 | 0.16 / 0.16 |
| straight | 0.53 | 3.69 | 0.00 | 0.00 | 0.80 / 0.85 | 0.16 / 0.18 |
| thr_fold | 2.24 | 0.20 | 0.56 | 3.40 | 0.17 / 0.17 | 0.69 / 0.75 |
| top | 2.11 | 3.02 | 1.77 | 3.00 | 2.37 / 4.06 | 1.63 / 0.64 |

A rising fold line pushes one plate of a pair further than the other, and that difference is read as input.

We checked this on copies of the extracted netlist under build/ (not committed), run through the cal bench at tt
with no mismatch from a scratch configuration that names the copy as the stage's extracted netlist.

| Copy of the extraction | Offset at 200 mV threshold | Offset at zero threshold |
|---|---|---|
| As extracted | 52.6 mV | 40 mV (search clipped) |
| Every coupling of a pair's net set to the mean of it and its mirror's | 7.7 mV | 0.51 mV |
| Same, and the threshold top plates loaded to the signal top plates' total (5.1 fF more each) | 10.0 mV | 0.49 mV |
| Mirror-equal, and the bottom plates' wiring cut to about 28 fF | 7.7 mV | 0.94 mV |
| Mirror-equal, and top's coupling halved | 12.9 mV | 0.69 mV |
| Mirror-equal, and top coupled alike into the signal and reference sides | 19.1 mV | 0.51 mV |

Mirror-equal couplings remove all but 0.5 mV at zero threshold, so the unequal kicks are the main cause. The 7.7 mV
left at the 200 mV threshold grows with the threshold, so the threshold path acts about 3.8 % weaker than the
signal path. It is not the top plates' wiring totals: loading the threshold plates up to the signal plates' total
made it worse, as it must if the threshold path already has the lower gain. It is not the bottom plates' wiring
either. It follows the kicks of the lines that switch after sampling into the signal side (sig_top, cip, cin) against
the reference side (thr_top, crp, crn). We read that as the two input pairs of the comparator sitting at different
common modes, so their transconductances and the two paths' gains at the comparator part.

## Fix

The redrawn stage must give every net of a pair the same coupling to each neighbour as its mirror, within 0.2 fF,
above all the lines that switch after sampling (straight, crossed, thr_fold, top and the comparator clock). It must
also let those lines couple alike into the signal and reference sides of each comparator, with the fold line that
rises on each side (crossed or straight against thr_fold) drawn alike. The cal bench on the extracted stage at tt,
ss_cold and ff_hot holds the offset with no mismatch at 2.5 mV at both thresholds.
