# Time-out window does not fit both corners

The time-out chain is five clkdlybuf4s50 cells, each loaded with a 10 um MIM capacitor and cleared by busy. Its delay grows 1.8 times from tt to ss_cold, while the longest search on the ramp grows only 1.45 times (8.7 ns at tt, 12.6 ns at ss_cold, 7.6 ns at ff_hot; `signoff sim signoff/phebe.toml ramp`). A chain long enough for tt (about 10.2 ns, 1.5 ns over the longest search) is too long at ss_cold. In the decision bench at ss_cold, where stage 5 never decides and every conversion ends on the time-out, a conversion started at 5 ns still held busy at the next sampling edge at 25 ns, so that edge was lost. The bench now starts its one conversion at 30 ns.

With 8.6 um loads the chain gave about 8.4 ns at tt, which the search now exceeds, and with 8 um it gave 13.5 ns at ss_cold. Not fixed yet. The chain needs a delay that follows the comparators and gates across corners, for example plain delay cells without MIM loads (1.4 times from tt to ss_cold in a first test), or a replica of one stage's decision path.
