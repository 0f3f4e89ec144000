# Undecided points taken for trip points

The decision and cal benches find trip points by bisection and judge each point by the comparator outputs at the
end of the run. Both benches used to take a comparator that was still undecided at the end as sitting on its trip
point, and closed the bracket there. The runs end 2.2 ns (decision) and 2.9 ns (cal) after the comparator clock,
which is enough for the schematic stage but not for the extracted one, whose latch regenerates more slowly. At
ss_cold the extracted stage was undecided at the threshold itself, the first point of the search, so the decision
bench printed a trip offset of exactly 0 mV and centred its 5 mV runs on the threshold.

An undecided point is now run again, to 12 ns after the clock. In the decision bench, a point still undecided then
is counted (decision.undecided_points), ends the search and leaves the trip point unknown, so the bench prints
neither the decision time nor the trip offset and the decision rows fail. A bracket still at either end of the
±30 mV window counts as a trip point not found as well. With the comparator clock held low, the bench prints
undecided_points = 1 and nothing else.

In the cal bench such a point is counted (cal.search_undecided) and ends that comparator's search. The trip is
then known only to the bracket that the decided points left, and the bench prints the widest bracket of all its
searches (cal.search_bracket_mv), which a row of the drawn stage holds at 0.1 mV. A full search leaves 0.02 mV.
We chose this over dropping the offsets, because the extracted stage at ss_cold sits at its balance point for the
whole 12 ns at points within 0.08 mV of its trip. Its lo comparator then ends with both outputs high (1.68 and
1.71 V), a balance that a simulation without noise does not break.

| Run | Runs repeated | Left undecided | Trip or offset before | Trip or offset now | Decision time now |
|---|---|---|---|---|---|
| Decision, extracted, ss_cold | 6 of 10 | 0 | 0 mV, 1.295 ns (as recorded) | 0.146 mV | 1.300 ns |
| Decision, extracted, tt | 4 of 10 | 0 | 4.219 mV | 4.072 mV | 0.935 ns |
| Decision, schematic, tt | 0 of 10 | 0 | 0.381 mV | 0.381 mV | 0.415 ns |
| Decision, schematic, ss_cold | 3 of 10 | 0 | −0.23 mV, 0.55 ns (as recorded) | −0.498 mV | 0.550 ns |
| Cal, extracted, tt | 8 of 46 | 0 | 52.568 mV | 52.579 mV | |
| Cal, schematic, tt | 0 of 46 | 0 | 2.372 mV | 2.372 mV | |

The cal run at ss_cold on the extracted stage repeated 21 of its 46 runs and ended one search 0.083 mV wide, with
offsets of −43.8 / −44.6 mV. The longer runs cost time only where they are needed. On the extracted stage the
decision run at ss_cold takes 130 to 154 s of CPU against about 35 s before, and a cal run 276 s at tt and 401 s at
ss_cold, over the 5 CPU minutes that the architecture's Verification section allows a cal run.
