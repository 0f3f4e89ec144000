# NMOS switches at vcm are nearly off at ss_cold

The second cut makes every switch that only passes vcm a single low-Vt NMOS. With its body at vss such a switch
sees about 0.9 V of source-to-body voltage, and at ss_cold (1.71 V, -40 C) its gate overdrive all but vanishes. A DC
sweep of nfet_01v8_lvt (L = 0.15) with 10 mV across it gave these resistances for 1 um of width:

| Channel voltage | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.8 V, body at vss | 2.3 kohm | 6.1 kohm | 1.8 kohm |
| 0.9 V, body at vss | 3.8 kohm | 37 kohm | 2.2 kohm |
| 1.0 V, body at vss | 9.6 kohm | 740 kohm | 3.0 kohm |
| 0.9 V, body at 0.9 V | 2.6 kohm | 7.1 kohm | 1.9 kohm |

The first sampler bench at ss_cold showed it twice. The signal gain read 0.47 against 0.57 for the threshold path,
because the bottom plates had not reached vcm 2.5 ns after hold, and the fold switch that joins a top plate at
vcm + 60 mV to its comparator input took over 2 ns to settle.

The fix puts the top-plate, short, fold, reset, vcm_on and hold switches in an isolated p-well tied to vcm (a deep
n-well region in the drawn stage). The residue cell has no vcm pin, so its NMOS sits in a p-well tied to its own line
ln and its PMOS in an n-well tied to lp, which removes the body effect there too.

The price is a forward-biased junction when a top plate swings well below vcm. At ff_hot a 1.25 times full-scale
sample loses 7 mV at the comparator inputs in 10 ns, and a 0.3 V sample 0.17 mV. The sampler bench reports the droop
of the largest sample.
