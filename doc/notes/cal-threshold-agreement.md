# Offset depends on the threshold

The cal bench now feeds each residue line pair through 32 ohm a side and one 30 x 30 um MIM across the pair, as the
ladder builds its stage copies, and feeds the threshold pair the same way at the stage-3 threshold (FS/8, 200 mV in
the 1.6 Vpp range) or at zero. Each slice reads its threshold from its own threshold bottom plates at the sampling
edge. One run finds the untrimmed trip at both thresholds and prints offset_before_mv, offset_zero_threshold_mv and
threshold_agreement_mv. With no mismatch the two should agree within 0.3 mV. They do not:

| Corner | Offset at the threshold | Offset at zero threshold | Difference |
|---|---|---|---|
| tt | 3.01 mV | 3.63 mV | 0.62 mV |
| ss_cold | −11.98 mV | 1.17 mV | 13.1 mV |
| ff_hot | 6.22 mV | 4.19 mV | 2.03 mV |

Both slices read the same figures, as they should with nominal devices.

At tt and ff_hot the cause is the one in comparator-kickback.md. When the tail falls, the input pair pulls a
common-mode kick from all four inputs. The residue cell holds bp through a PMOS and bn through an NMOS, so part of
that kick becomes a differential error on the signal pair. The threshold pair is held by two equal vcm switches and
does not convert it. The size of the error depends on the line levels that the residue switches pass, so it changes
with the threshold. Fix: give bp and bn switches that look alike to a common-mode kick, for example a transmission
gate on each side or a matched dummy, in phebe_residue. The other fix is a neutralizer that cancels the kick at
every corner, not only at tt.

At ss_cold the difference is 6.5 % of the threshold. That is too large for the kick alone and looks like a gain
difference between the residue path and the threshold path. The likely causes are the threshold pair's input
switches (NMOS 1 um, PMOS 6 um, passing vcm ± 100 mV at 1.71 V and −40 C), whose bottom plate may still be moving
when the top plate opens, or a residue bottom plate that has not settled 1.5 ns after the residue switch closes.
This is not yet isolated. The next run saves bp, bn and the threshold bottom plates of one trip-point conversion at
ss_cold. The first cut of the bench read tp and tn at the ladder instead, and its figures did not show this.
