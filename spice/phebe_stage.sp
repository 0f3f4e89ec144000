* phebe_stage: lo and hi slices of one bit-stage

.subckt phebe_stage vdd vss vcm vip vin tp tn lobp lobn hibp hibn sig_trk sig_trkb cal_trk cal_trkb
+ thr_trk thr_trkb top hold vcmlo vcmhi straight crossed thr_fold cklo ckhi lop lon hip hin vtl vth
+ lots lotm3 lotm2 lotm1 lotm0 hits hitm3 hitm2 hitm1 hitm0
xlo vdd vss vcm vip vin tp tn lobp lobn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcmlo straight crossed thr_fold cklo lop lon vtl vth lots lotm3 lotm2 lotm1 lotm0 phebe_slice
xhi vdd vss vcm vip vin tp tn hibp hibn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcmhi straight crossed thr_fold ckhi hip hin vtl vth hits hitm3 hitm2 hitm1 hitm0 phebe_slice

* estimated wire loads, input and threshold routing shared by both slices
cwip vip vss 8f
cwin vin vss 8f
cwtp tp vss 5f
cwtn tn vss 5f
.ends
