# Cal bench fold gates too weak

The cal bench stands in for the sequencer's fold and tracking gates with single standard cells. The crossed fold came
from a nor3b_1 that drove the gates of four 12 um fold switches, and 1 ns after hold it had reached only 0.5 V. The
comparator inputs then crept towards the top plates for nanoseconds, and the stage-3 trip point ran out of its search
window. Each stand-in gate now drives its net through a buf_4 or buf_2, as the sequencer's drivers will.
