# Codes falling back on the ramp at tt

The first whole-converter ramps at tt (schematic, `signoff sim signoff/phebe.toml ramp --corner tt`) showed every code in both ranges, but the code fell back by one step 9 times in the 0.8 Vpp range and 3 times in the 1.6 Vpp range. Each fall-back is a single sample at a transition (for example 2 2 2 3 2 3), so the transition is not monotonic in the input. The transfer is also stretched by about one LSB at both ends: codes below mid-scale read one low and codes above read one high.

The simulation has no noise, so the dither at the transitions must come from memory between conversions. The likely cause is the residue lines. Each conversion draws charge from a line through the residue selector, whose output node carries about 150 fF of switch junctions and keeps the previous conversion's residue. The master line then recovers with its decoupling times the ladder's Thevenin resistance, about 25 pF times 1.5 kOhm or 37 ns, so a line still carries the kicks of the last two conversions when the next one uses it. The same average charge compresses the residue lines at DC: in an earlier run stage 4's line 8 read 1.095 V and 0.703 V against 1.100 V and 0.700 V, and stage 5's line 14 read 8 mV short differentially, which stretches the transfer in the same direction as seen. The range bench in the 0.8 Vpp range shows it too: +0.9 of full scale, 15 mV below the 30/31 transition, reads 31.

Not fixed yet. The fix has to cut the charge a conversion draws from a line (reset the selector output to the line it will take, or merge the selector into the sampler's residue switch so no intermediate node remains) or make the stage copies recover within one conversion. The ladder current cannot simply grow, because the converter is already over its power limit.
