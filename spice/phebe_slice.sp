* phebe_slice: one sampler and its comparator

.subckt phebe_slice vdd vss vcm vip vin tp tn bp bn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm_on straight crossed thr_fold ck outp outn vtl vth ts tm3 tm2 tm1 tm0
xsampler vdd vss vcm vip vin tp tn bp bn cip cin crp crn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm_on straight crossed thr_fold phebe_sampler
* the trim far plates step with hold, after the top plates are released
xcomparator vdd vss ck cip cin crp crn outp outn hold vtl vth ts tm3 tm2 tm1 tm0 phebe_comparator
.ends
