* phebe_msb: stage 1, one slice deciding the sign

.subckt phebe_msb vdd vss vcm vip vin trk top hold fs cal ck outp outn vtl vth ts tm3 tm2 tm1 tm0
xslice vdd vss vcm vip vin vcm vcm vcm vcm trk top hold vss fs vss cal ck outp outn vtl vth ts tm3 tm2 tm1 tm0 phebe_slice
.ends
