* phebe_adc: 5-bit asynchronous binary-search converter

.subckt phebe_adc vdd vss vref vip vin vcm clk rng cal
+ trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid

* reference ladder and line copies
xladder vdd vss vref rng vcm vtl vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8 s4p12 s4n12 s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* stage 1
xstage1 vdd vss vcm vip vin sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb top hold fs12 fs12
+ ck0 c0p c0n vtl vth trim4 trim3 trim2 trim1 trim0 phebe_msb

* stage 2, fixed residues of -1/2 (lo) and +1/2 (hi) from hold on
xstage2 vdd vss vcm vip vin vcm vcm b2lop b2lon b2hip b2hin sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm2 vcm2 fs12 vss fs12 ck1 ck2 c1p c1n c2p c2n vtl vth
+ trim9 trim8 trim7 trim6 trim5 trim14 trim13 trim12 trim11 trim10 phebe_stage
xr2lo vdd vss s2p8 s2n8 vss vdd r2 r2b b2lop b2lon phebe_residue
xr2hi vdd vss s2p8 s2n8 r2 r2b vss vdd b2hip b2hin phebe_residue

* stage 3, hi residue 1/2 signed by B1
xstage3 vdd vss vcm vip vin s3tp s3tn b3lop b3lon b3hip b3hin sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold hold vcm3hi fs345 fx345 tf345 ck3 ck4 c3p c3n c4p c4n vtl vth
+ trim19 trim18 trim17 trim16 trim15 trim24 trim23 trim22 trim21 trim20 phebe_stage
xr3hi8 vdd vss s3p8 s3n8 p30 p30b n30 n30b b3hip b3hin phebe_residue

* stage 4, residues f2/2 (lo) and f2/2 + 1/4 (hi)
xstage4 vdd vss vcm vip vin s4tp s4tn b4lop b4lon b4hip b4hin sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm4lo vcm4hi fs345 fx345 tf345 ck5 ck6 c5p c5n c6p c6n vtl vth
+ trim29 trim28 trim27 trim26 trim25 trim34 trim33 trim32 trim31 trim30 phebe_stage
xr4lo8 vdd vss s4p8 s4n8 p41 p41b n41 n41b b4lop b4lon phebe_residue
xr4hi4 vdd vss s4p4 s4n4 p40 p40b n40 n40b b4hip b4hin phebe_residue
xr4hi12 vdd vss s4p12 s4n12 p41 p41b n41 n41b b4hip b4hin phebe_residue

* stage 5, residues f2/2 + f3/4 (lo) and that plus 1/8 (hi)
xstage5 vdd vss vcm vip vin s5tp s5tn b5lop b5lon b5hip b5hin sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm5lo vcm5hi fs345 fx345 tf345 ck7 ck8 c7p c7n c8p c8n vtl vth
+ trim39 trim38 trim37 trim36 trim35 trim44 trim43 trim42 trim41 trim40 phebe_stage
xr5lo4 vdd vss s5p4 s5n4 p51 p51b n51 n51b b5lop b5lon phebe_residue
xr5lo8 vdd vss s5p8 s5n8 p52 p52b n52 n52b b5lop b5lon phebe_residue
xr5lo12 vdd vss s5p12 s5n12 p53 p53b n53 n53b b5lop b5lon phebe_residue
xr5hi2 vdd vss s5p2 s5n2 p50 p50b n50 n50b b5hip b5hin phebe_residue
xr5hi6 vdd vss s5p6 s5n6 p51 p51b n51 n51b b5hip b5hin phebe_residue
xr5hi10 vdd vss s5p10 s5n10 p52 p52b n52 n52b b5hip b5hin phebe_residue
xr5hi14 vdd vss s5p14 s5n14 p53 p53b n53 n53b b5hip b5hin phebe_residue

* sequencer
xsequencer vdd vss clk cal
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n c8p c8n
+ top sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb hold vcm2 r2 r2b
+ vcm3hi vcm4lo vcm4hi vcm5lo vcm5hi fs12 fs345 fx345 tf345
+ p30 p30b n30 n30b p40 p40b n40 n40b p41 p41b n41 n41b
+ p50 p50b p51 p51b p52 p52b p53 p53b n50 n50b n51 n51b n52 n52b n53 n53b
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ dout4 dout3 dout2 dout1 dout0 done
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_sequencer

* estimated wire loads of the nets that run across all five stages
cwtop top vss 40f
cwsigtrk sig_trk vss 30f
cwsigtrkb sig_trkb vss 30f
cwcaltrk cal_trk vss 30f
cwcaltrkb cal_trkb vss 30f
cwthrtrk thr_trk vss 30f
cwthrtrkb thr_trkb vss 30f
cwhold hold vss 40f
cwfs12 fs12 vss 15f
cwfs345 fs345 vss 25f
cwfx345 fx345 vss 25f
cwtf345 tf345 vss 25f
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
