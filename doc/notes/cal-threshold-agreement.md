# Offset depends on the threshold

The cal bench feeds each residue line pair through 32 ohm a side and one 30 x 30 um MIM across the pair, as the
ladder builds its stage copies, and feeds the threshold pair the same way at the stage-3 threshold (FS/8, 200 mV in
the 1.6 Vpp range) or at zero. Each slice reads its threshold from its own threshold bottom plates as top starts to
fall. One run finds the untrimmed trip at both thresholds and prints offset_before_mv, offset_zero_threshold_mv and
threshold_agreement_mv. With no mismatch the two offsets should agree within 0.3 mV. They do not (`make review-r4`):

| Corner | Offset at the threshold | Offset at zero threshold | Difference |
|---|---|---|---|
| tt | 2.30 mV | 3.30 mV | 1.00 mV |
| ss_cold | −7.40 mV | 0.84 mV | 8.24 mV |
| ff_hot | 6.04 mV | 3.98 mV | 2.06 mV |

At tt and ff_hot the cause is the one in comparator-kickback.md. When the tail falls, the input pair pulls a
common-mode kick from all four inputs. The residue cell holds bp through a PMOS and bn through an NMOS, so part of
that kick becomes a differential error on the signal pair, while the threshold pair is held by two equal vcm
switches. The error depends on the line levels that the residue switches pass, so it changes with the threshold.
Fix: make the bp and bn switches of phebe_residue look alike to a common-mode kick (a matched dummy on each side, or
transmission gates), or a neutralizer that cancels the kick at every corner rather than at tt.

At ss_cold two bench faults came first.
- The bench read the threshold when top crossed half supply. At ss_cold top falls slowly under the load of every
  top-plate switch, the tracking switches are already opening by then, and they had kicked the threshold bottom
  plates down by about 90 mV. The difference read 13.1 mV. The bench now reads as top starts to fall.
- The comparators were clocked 1.5 ns after the residue edge, when the bottom plates were still about 3 mV short of
  a 200 mV step at ss_cold. The clock now waits 2.5 ns.

The threshold read at ss_cold is still 207.8 mV against 200 mV at the source, so the threshold pair's tracking
switches open before its top-plate switches under the bench's stand-in phases. The sampling order (top plates
first) is then lost at ss_cold. Fix: a later tracking edge, or a stronger top driver, in the bench's phase cells and
in phebe_sequencer. Not yet done.
