* phebe_stage: lo and hi slices of one bit-stage

.subckt phebe_stage vdd vss vcm vip vin tp tn lorp lorn hirp hirn trk top hold res fs fx cal
+ cklo ckhi lop lon hip hin vtl vth
+ lots lotm3 lotm2 lotm1 lotm0 hits hitm3 hitm2 hitm1 hitm0
xlo vdd vss vcm vip vin tp tn lorp lorn trk top hold res fs fx cal cklo lop lon vtl vth lots lotm3 lotm2 lotm1 lotm0 phebe_slice
xhi vdd vss vcm vip vin tp tn hirp hirn trk top hold res fs fx cal ckhi hip hin vtl vth hits hitm3 hitm2 hitm1 hitm0 phebe_slice

* estimated wire loads, shared input and threshold routing across both slices
cwip vip vss 8f
cwin vin vss 8f
cwtp tp vss 5f
cwtn tn vss 5f
.ends
