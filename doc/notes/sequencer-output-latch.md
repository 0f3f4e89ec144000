# Last bit lost at ss_cold

At ss_cold the block bench read code 12 for 13 and 14 for 15: B5 was lost whenever B1 = 0 and stage 5 decided 0. The output latches closed on busy, and busy falls on the last decision through three gates and the flop's reset, while that same decision reaches the latch input through the folded bit, the fallback gate and the xnor. At ss_cold the bit arrived about 0.2 ns late.

The latches are now open only from the end of the search (finish_b low) until hold falls, which comes about 0.5 ns after busy at tt. A first try opened them with a nor2_2 from finish_b and the inverted hold; that pulse lasted under 0.3 ns and never wrote the latches, so every code read 0. The and2b_2 from finish_b and the loaded hold net gives a window of 0.5 ns at tt and 0.7 ns at ss_cold, and the bit settles 0.1 ns before it opens at ss_cold. Since the latches no longer follow the comparators during the search, dec changes once a conversion instead of twice.
