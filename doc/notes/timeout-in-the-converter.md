# Time-out read from the converter's own ramp

The time-out's margin was first taken from the sequencer bench with comparator stand-ins (review/timeout.txt), 9.6 ns at tt against a longest search of 7.8 ns from the ramps, a ratio of 1.23. The ramp bench now reads both from the same run, so the figures follow whatever stage the converter simulates.

In a conversion that ends normally the time-out net never rises, so the ramp reads the chain's far end instead. Once the pass up reaches the far end, halfway sets and the pass down starts, and the far end falls at the end of that pass whether or not the search has ended meanwhile. The time-out net would rise one and2b_1 after that fall, so the figure is short by one gate delay and the ratio errs low. A conversion whose search ends before the pass up reaches the far end gives no reading, and a run in which no conversion turned the chain fails. The ramp prints the shortest delay over the conversions read as timeout_ns, and that delay over the run's slowest search as timeout_ratio. It also counts timed_out_conversions, those that leave dec_valid low at the next sampling edge or raise the time-out net, and the project row ramp_timeouts holds that count at 0 at every corner in both ranges.

| Figure, tt, 0.8 Vpp, 128 conversions | Value |
|---|---|
| Far end falls after the sampling edge | 10.18 to 10.35 ns (every conversion turned the chain) |
| Slowest search | 7.78 ns |
| timeout_ratio | 1.31 |
| timed_out_conversions | 0 |

That is 0.6 ns later than the stand-in bench, and the ratio lies just above the window of 1.25 to 1.3 that the architecture's Timing section asks for, rather than under it. The difference was not traced. The chain starts at stage 1's firing, and the stand-in bench drives the phase nets into estimated loads. The ramps at ss_cold and ff_hot, and the 1.6 Vpp range, were not run here. They print the same figures in the next sign-off run.
