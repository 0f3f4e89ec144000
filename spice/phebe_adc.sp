* phebe_adc: 5-bit asynchronous binary-search converter

.subckt phebe_adc vdd vss vref vip vin vcm clk rng cal
+ trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid

* reference ladder and line copies
xladder vdd vss vref rng vcm vtl vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8 s4p12 s4n12 s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* stage 1
xstage1 vdd vss vcm vip vin trk top hold fs12 cal ck0 c0p c0n vtl vth trim4 trim3 trim2 trim1 trim0 phebe_msb

* stage 2, fixed residues of -1/2 (lo) and +1/2 (hi) from hold on
xstage2 vdd vss vcm vip vin vcm vcm s2n8 s2p8 s2p8 s2n8 trk top hold hold fs12 vss cal
+ ck1 ck2 c1p c1n c2p c2n vtl vth trim9 trim8 trim7 trim6 trim5 trim14 trim13 trim12 trim11 trim10 phebe_stage

* stage 3, hi residue 1/2 signed by B1
xresidue3 vdd vss vcm vcm vcm vcm vcm vcm vcm vcm s3p8 vcm vcm vcm s3n8 vcm vcm vcm
+ pos30 vss vss vss neg30 vss vss vss r3lop r3lon r3hip r3hin phebe_residue
xstage3 vdd vss vcm vip vin s3tp s3tn r3lop r3lon r3hip r3hin trk top hold res3 fs345 fx345 cal
+ ck3 ck4 c3p c3n c4p c4n vtl vth trim19 trim18 trim17 trim16 trim15 trim24 trim23 trim22 trim21 trim20 phebe_stage

* stage 4, residues f2/2 (lo) and f2/2 + 1/4 (hi)
xresidue4 vdd vss vcm s4p8 vcm vcm vcm s4n8 vcm vcm s4p4 s4p12 vcm vcm s4n4 s4n12 vcm vcm
+ pos40 pos41 vss vss neg40 neg41 vss vss r4lop r4lon r4hip r4hin phebe_residue
xstage4 vdd vss vcm vip vin s4tp s4tn r4lop r4lon r4hip r4hin trk top hold res4 fs345 fx345 cal
+ ck5 ck6 c5p c5n c6p c6n vtl vth trim29 trim28 trim27 trim26 trim25 trim34 trim33 trim32 trim31 trim30 phebe_stage

* stage 5, residues f2/2 + f3/4 (lo) and that plus 1/8 (hi)
xresidue5 vdd vss vcm s5p4 s5p8 s5p12 vcm s5n4 s5n8 s5n12 s5p2 s5p6 s5p10 s5p14 s5n2 s5n6 s5n10 s5n14
+ pos50 pos51 pos52 pos53 neg50 neg51 neg52 neg53 r5lop r5lon r5hip r5hin phebe_residue
xstage5 vdd vss vcm vip vin s5tp s5tn r5lop r5lon r5hip r5hin trk top hold res5 fs345 fx345 cal
+ ck7 ck8 c7p c7n c8p c8n vtl vth trim39 trim38 trim37 trim36 trim35 trim44 trim43 trim42 trim41 trim40 phebe_stage

* sequencer
xsequencer vdd vss clk cal
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n c8p c8n
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ top trk hold fs12 fs345 fx345 res3 res4 res5
+ pos30 neg30 pos40 neg40 pos41 neg41 pos50 neg50 pos51 neg51 pos52 neg52 pos53 neg53
+ dout4 dout3 dout2 dout1 dout0 done
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_sequencer

* estimated wire loads of the nets that run across all five stages
cwtop top vss 40f
cwtrk trk vss 40f
cwhold hold vss 60f
cwfs12 fs12 vss 15f
cwfs345 fs345 vss 25f
cwfx345 fx345 vss 25f
cwvip vip vss 30f
cwvin vin vss 30f
cwvcm vcm vss 40f
cwvtl vtl vss 30f
cwvth vth vss 30f
cwck0 ck0 vss 5f
cwc0p c0p vss 5f
cwc0n c0n vss 5f
cwck1 ck1 vss 5f
cwc1p c1p vss 5f
cwc1n c1n vss 5f
cwck2 ck2 vss 5f
cwc2p c2p vss 5f
cwc2n c2n vss 5f
cwck3 ck3 vss 5f
cwc3p c3p vss 5f
cwc3n c3n vss 5f
cwck4 ck4 vss 5f
cwc4p c4p vss 5f
cwc4n c4n vss 5f
cwck5 ck5 vss 5f
cwc5p c5p vss 5f
cwc5n c5n vss 5f
cwck6 ck6 vss 5f
cwc6p c6p vss 5f
cwc6n c6n vss 5f
cwck7 ck7 vss 5f
cwc7p c7p vss 5f
cwc7n c7n vss 5f
cwck8 ck8 vss 5f
cwc8p c8p vss 5f
cwc8n c8n vss 5f
.ends
