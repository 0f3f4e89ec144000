* phebe_slice: one sampler and its comparator

.subckt phebe_slice vdd vss vcm vip vin tp tn bp bn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm_on straight crossed thr_fold ck outp outn vtl vth ts tm3 tm2 tm1 tm0
xsampler vdd vss vcm vip vin tp tn bp bn cip cin crp crn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm_on straight crossed thr_fold phebe_sampler
* The trim far plates step as top falls, once the reset switches have released the reference inputs,
* so the step has settled before stages 1 and 2 fire.
xcomparator vdd vss ck cip cin crp crn outp outn top vtl vth ts tm3 tm2 tm1 tm0 phebe_comparator
.ends
