* phebe_msb: stage 1, one slice deciding the sign

.subckt phebe_msb vdd vss vcm vip vin sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb top hold
+ straight thr_fold ck outp outn vtl vth ts tm3 tm2 tm1 tm0
xslice vdd vss vcm vip vin vcm vcm bp bn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold hold straight vss thr_fold ck outp outn vtl vth ts tm3 tm2 tm1 tm0 phebe_slice
.ends
