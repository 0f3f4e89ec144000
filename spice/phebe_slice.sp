* phebe_slice: one sampler and its comparator

.subckt phebe_slice vdd vss vcm vip vin tp tn rp rn trk top hold res fs fx cal ck outp outn vtl vth ts tm3 tm2 tm1 tm0
xsampler vdd vss vcm vip vin tp tn rp rn cip cin crp crn trk top hold res fs fx cal phebe_sampler
* the trim far plates step with hold, after the top plates are released
xcomparator vdd vss ck cip cin crp crn outp outn hold vtl vth ts tm3 tm2 tm1 tm0 phebe_comparator
.ends
