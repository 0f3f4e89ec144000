* phebe_sequencer: sampling phases, firing, residue selects, time-out and output registers from sky130_fd_sc_hd cells

* time-out, one pass up and one pass down a chain of 18 delay cells, started by stage 1's firing
* The pass up sets halfway at the far end and turns the chain round, and the pass down ends the time-out there.
* Every fourth cell is a clkdlybuf4s50, whose delay scales like a comparator decision; the dlygate4sd2 cells scale like the logic.
.subckt phebe_timeout vdd vss start timeout
xturn halfway start vss vss vdd vdd turn sky130_fd_sc_hd__and2b_1
xd1 turn vss vss vdd vdd d1 sky130_fd_sc_hd__dlygate4sd2_1
xd2 d1 vss vss vdd vdd d2 sky130_fd_sc_hd__dlygate4sd2_1
xd3 d2 vss vss vdd vdd d3 sky130_fd_sc_hd__dlygate4sd2_1
xd4 d3 vss vss vdd vdd d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xd5 d4 vss vss vdd vdd d5 sky130_fd_sc_hd__dlygate4sd2_1
xd6 d5 vss vss vdd vdd d6 sky130_fd_sc_hd__dlygate4sd2_1
xd7 d6 vss vss vdd vdd d7 sky130_fd_sc_hd__dlygate4sd2_1
xd8 d7 vss vss vdd vdd d8 sky130_fd_sc_hd__clkdlybuf4s50_1
xd9 d8 vss vss vdd vdd d9 sky130_fd_sc_hd__dlygate4sd2_1
xd10 d9 vss vss vdd vdd d10 sky130_fd_sc_hd__dlygate4sd2_1
xd11 d10 vss vss vdd vdd d11 sky130_fd_sc_hd__dlygate4sd2_1
xd12 d11 vss vss vdd vdd d12 sky130_fd_sc_hd__clkdlybuf4s50_1
xd13 d12 vss vss vdd vdd d13 sky130_fd_sc_hd__dlygate4sd2_1
xd14 d13 vss vss vdd vdd d14 sky130_fd_sc_hd__dlygate4sd2_1
xd15 d14 vss vss vdd vdd d15 sky130_fd_sc_hd__dlygate4sd2_1
xd16 d15 vss vss vdd vdd d16 sky130_fd_sc_hd__clkdlybuf4s50_1
xd17 d16 vss vss vdd vdd d17 sky130_fd_sc_hd__dlygate4sd2_1
xd18 d17 vss vss vdd vdd far sky130_fd_sc_hd__dlygate4sd2_1
xhalfway halfway far start vss vss vdd vdd halfway sky130_fd_sc_hd__o21a_1
xtimeout far halfway vss vss vdd vdd timeout sky130_fd_sc_hd__and2b_1
.ends

.subckt phebe_sequencer vdd vss clk cal
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n c8p c8n
+ top sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb hold vcm2 r2 r2b
+ vcm3hi vcm4lo vcm4hi vcm5lo vcm5hi fs12 fs345 fx345 tf345
+ p30 p30b n30 n30b p40 p40b n40 n40b p41 p41b n41 n41b
+ p50 p50b p51 p51b p52 p52b p53 p53b n50 n50b n51 n51b n52 n52b n53 n53b
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ dout4 dout3 dout2 dout1 dout0 done
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid

* conversion flag
xbusy clk vdd finish_b vss vss vdd vdd busy sky130_fd_sc_hd__dfrtp_1
xfinish decided5 ncal all_decided timeout vss vss vdd vdd finish_b sky130_fd_sc_hd__a211oi_1
xlatch finish_b hold vss vss vdd vdd latch sky130_fd_sc_hd__and2b_2
xdone busy vss vss vdd vdd done sky130_fd_sc_hd__inv_1
xncal cal vss vss vdd vdd ncal sky130_fd_sc_hd__inv_1

* top plates
* top falls on clk itself, ahead of busy, and rises once clk, busy and the loaded hold net are all low.
xtop_input clk busy hold vss vss vdd vdd top_input sky130_fd_sc_hd__or3_2
xtop top_input vss vss vdd vdd top sky130_fd_sc_hd__inv_8

* input switches, once top is past half swing
xtopb top vss vss vdd vdd topb sky130_fd_sc_hd__inv_2
xtop_clean topb vss vss vdd vdd top_clean sky130_fd_sc_hd__inv_2
xsig_on topb cal vss vss vdd vdd sig_on sky130_fd_sc_hd__nor2_2
xsig_off sig_on vss vss vdd vdd sig_off sky130_fd_sc_hd__inv_2
xcal_on topb ncal vss vss vdd vdd cal_on sky130_fd_sc_hd__nor2_2
xcal_off cal_on vss vss vdd vdd cal_off sky130_fd_sc_hd__inv_2

* input switch drivers, the P gates with twice the load and twice the drive
xsig_trk sig_off vss vss vdd vdd sig_trk sky130_fd_sc_hd__inv_8
xsig_trkb sig_on vss vss vdd vdd sig_trkb sky130_fd_sc_hd__inv_16
xcal_trk cal_off vss vss vdd vdd cal_trk sky130_fd_sc_hd__inv_4
xcal_trkb cal_on vss vss vdd vdd cal_trkb sky130_fd_sc_hd__inv_8
xthr_trk topb vss vss vdd vdd thr_trk sky130_fd_sc_hd__inv_4
xthr_trkb top_clean vss vss vdd vdd thr_trkb sky130_fd_sc_hd__inv_8

* hold, once the P gates of the input switches are high
* The P gates switch one level after the N gates and carry twice their load, so they are the later ones.
xholdb busy thr_trkb sig_trkb cal_trkb vss vss vdd vdd holdb sky130_fd_sc_hd__nand4_2
xhold holdb vss vss vdd vdd hold sky130_fd_sc_hd__inv_8
* fs12 drives the twelve fold gates of stages 1 and 2
xfs12 holdb vss vss vdd vdd fs12 sky130_fd_sc_hd__inv_4

* stage 1 firing, once its fold has closed and the bottom plates have settled at vcm
* The wait runs from the loaded hold net itself, since the plates follow its slow edge; with a shorter wait the
* comparator fired into a moving common mode and took the wrong sign.
xfire hold vss vss vdd vdd fire0 sky130_fd_sc_hd__clkdlybuf4s50_1
xck0 fire0 vss vss vdd vdd ck0 sky130_fd_sc_hd__buf_4

* stage 2 residues
xvcm2 hold cal vss vss vdd vdd vcm2 sky130_fd_sc_hd__and2_1
xr2 hold ncal vss vss vdd vdd r2 sky130_fd_sc_hd__and2_4
xr2b hold ncal vss vss vdd vdd r2b sky130_fd_sc_hd__nand2_4

* comparator clocks
* Each takes the comparator outputs straight, so a stage fires two gate levels after the one before it.
* In calibration all nine fire together from stage 1's firing; a decision that follows cannot cut it short.
xcal_fire cal ck0 vss vss vdd vdd cal_fire sky130_fd_sc_hd__and2_1
xck1 c0n cal_fire vss vss vdd vdd ck1 sky130_fd_sc_hd__or2_4
xck2 c0p cal_fire vss vss vdd vdd ck2 sky130_fd_sc_hd__or2_4
xck3 c2n c1p cal_fire enable3 vss vss vdd vdd ck3 sky130_fd_sc_hd__o31a_4
xck4 c2p c1n cal_fire enable3 vss vss vdd vdd ck4 sky130_fd_sc_hd__o31a_4
xck5 c3n c4n cal_fire enable4 vss vss vdd vdd ck5 sky130_fd_sc_hd__o31a_4
xck6 c3p c4p cal_fire enable4 vss vss vdd vdd ck6 sky130_fd_sc_hd__o31a_4
xck7 c5n c6n cal_fire enable5 vss vss vdd vdd ck7 sky130_fd_sc_hd__o31a_4
xck8 c5p c6p cal_fire enable5 vss vss vdd vdd ck8 sky130_fd_sc_hd__o31a_4

* residue settling before stages 3 to 5 fire
* Each wait starts once a select of the stage has switched, and runs beside the previous stage's decision.
* A bottom plate needs about 0.9 ns after its select to come within 0.5 mV of its line, so the wait is a
* clkdlybuf4s50 and the select path is built from x2 and x4 cells.
* In calibration the enables are held high, since every comparator fires from stage 1's firing.
xapplied3 p30b n30b vss vss vdd vdd applied3 sky130_fd_sc_hd__nand2_1
xapplied4 p40b n40b p41b n41b vss vss vdd vdd applied4 sky130_fd_sc_hd__nand4_1
xapplied5p p50b p51b p52b p53b vss vss vdd vdd applied5p sky130_fd_sc_hd__nand4_1
xapplied5n n50b n51b n52b n53b vss vss vdd vdd applied5n sky130_fd_sc_hd__nand4_1
xsettle3 applied3 cal vss vss vdd vdd settle3 sky130_fd_sc_hd__or2_1
xsettle4 applied4 cal vss vss vdd vdd settle4 sky130_fd_sc_hd__or2_1
xsettle5 applied5p applied5n cal vss vss vdd vdd settle5 sky130_fd_sc_hd__or3_1
xenable3 settle3 vss vss vdd vdd enable3 sky130_fd_sc_hd__clkdlybuf4s50_1
xenable4 settle4 vss vss vdd vdd enable4 sky130_fd_sc_hd__clkdlybuf4s50_1
xenable5 settle5 vss vss vdd vdd enable5 sky130_fd_sc_hd__clkdlybuf4s50_1

* comparator states
xidle0 c0p c0n vss vss vdd vdd idle0 sky130_fd_sc_hd__nor2_1
xidle1 c1p c1n vss vss vdd vdd idle1 sky130_fd_sc_hd__nor2_1
xidle2 c2p c2n vss vss vdd vdd idle2 sky130_fd_sc_hd__nor2_1
xidle3 c3p c3n vss vss vdd vdd idle3 sky130_fd_sc_hd__nor2_1
xidle4 c4p c4n vss vss vdd vdd idle4 sky130_fd_sc_hd__nor2_1
xidle5 c5p c5n vss vss vdd vdd idle5 sky130_fd_sc_hd__nor2_1
xidle6 c6p c6n vss vss vdd vdd idle6 sky130_fd_sc_hd__nor2_1
xidle7 c7p c7n vss vss vdd vdd idle7 sky130_fd_sc_hd__nor2_1
xidle8 c8p c8n vss vss vdd vdd idle8 sky130_fd_sc_hd__nor2_1
xdecided1 idle0 vss vss vdd vdd decided1 sky130_fd_sc_hd__inv_1
xdecided2 idle1 idle2 vss vss vdd vdd decided2 sky130_fd_sc_hd__nand2_1
xdecided3 idle3 idle4 vss vss vdd vdd decided3 sky130_fd_sc_hd__nand2_1
xdecided4 idle5 idle6 vss vss vdd vdd decided4 sky130_fd_sc_hd__nand2_1
xdecided5 idle7 idle8 vss vss vdd vdd decided5 sky130_fd_sc_hd__nand2_1
xfirst_four idle0 idle1 idle2 idle3 vss vss vdd vdd first_four sky130_fd_sc_hd__nor4_1
xnext_four idle4 idle5 idle6 idle7 vss vss vdd vdd next_four sky130_fd_sc_hd__nor4_1
xall_decided idle8 first_four next_four vss vss vdd vdd all_decided sky130_fd_sc_hd__and3b_1

* folded bits in dual rail
xf20 c2n c1p vss vss vdd vdd f20 sky130_fd_sc_hd__or2_2
xf21 c2p c1n vss vss vdd vdd f21 sky130_fd_sc_hd__or2_2
xf30 c3n c4n vss vss vdd vdd f30 sky130_fd_sc_hd__or2_2
xf31 c3p c4p vss vss vdd vdd f31 sky130_fd_sc_hd__or2_2
xf40 c5n c6n vss vss vdd vdd f40 sky130_fd_sc_hd__or2_1
xf50 c7n c8n vss vss vdd vdd f50 sky130_fd_sc_hd__or2_1

* folds of stages 3 to 5
* fs345 needs no calibration gate, since in calibration it is already high from hold on.
* Each drives twelve fold gates of six slices; x4 so that the folds close within 0.3 ns of B1,
* well before stage 2 can decide and fire stage 3.
xfs345 cal hold c0p vss vss vdd vdd fs345 sky130_fd_sc_hd__a21o_4
xfx345 c0n ncal vss vss vdd vdd fx345 sky130_fd_sc_hd__and2_4
xtf345 cal hold c0p c0n vss vss vdd vdd tf345 sky130_fd_sc_hd__a211o_4

* vcm switches of stages 3 to 5, which fall once a residue applies and follow hold in calibration
xvcm3hi c0p ncal c0n ncal holdb vss vss vdd vdd vcm3hi sky130_fd_sc_hd__a221oi_2
xvcm4lo f21 ncal holdb vss vss vdd vdd vcm4lo sky130_fd_sc_hd__a21oi_2
xvcm4hi f20 ncal f21 ncal holdb vss vss vdd vdd vcm4hi sky130_fd_sc_hd__a221oi_2
xresidue5lo f21 f30 f31 vss vss vdd vdd residue5lo sky130_fd_sc_hd__a21o_2
xvcm5lo residue5lo ncal holdb vss vss vdd vdd vcm5lo sky130_fd_sc_hd__a21oi_2
xvcm5hi f30 ncal f31 ncal holdb vss vss vdd vdd vcm5hi sky130_fd_sc_hd__a221oi_2

* residue selects, each enabled once the vcm nets of its plates have fallen
* An enable can pulse while the vcm nets rise after hold, but no select follows it, since the comparators are still reset.
xconnect3 vcm3hi holdb vss vss vdd vdd connect3 sky130_fd_sc_hd__nor2_4
xconnect4hi vcm4hi holdb vss vss vdd vdd connect4hi sky130_fd_sc_hd__nor2_4
xconnect4lo vcm4hi vcm4lo holdb vss vss vdd vdd connect4lo sky130_fd_sc_hd__nor3_4
xconnect5hi vcm5hi holdb vss vss vdd vdd connect5hi sky130_fd_sc_hd__nor2_4
xconnect5lo vcm5hi vcm5lo holdb vss vss vdd vdd connect5lo sky130_fd_sc_hd__nor3_4

* f2 with the sign of B1, ready a stage ahead of the selects that use it
* B1 comes straight from stage 1, since the enables already block every select in calibration.
xpositive0 f20 c0p vss vss vdd vdd positive0 sky130_fd_sc_hd__and2_1
xpositive1 f21 c0p vss vss vdd vdd positive1 sky130_fd_sc_hd__and2_1
xnegative0 f20 c0n vss vss vdd vdd negative0 sky130_fd_sc_hd__and2_1
xnegative1 f21 c0n vss vss vdd vdd negative1 sky130_fd_sc_hd__and2_1

xp30b connect3 c0p vss vss vdd vdd p30b sky130_fd_sc_hd__nand2_4
xn30b connect3 c0n vss vss vdd vdd n30b sky130_fd_sc_hd__nand2_4
xp40b connect4hi positive0 vss vss vdd vdd p40b sky130_fd_sc_hd__nand2_4
xn40b connect4hi negative0 vss vss vdd vdd n40b sky130_fd_sc_hd__nand2_4
xp41b connect4lo positive1 vss vss vdd vdd p41b sky130_fd_sc_hd__nand2_4
xn41b connect4lo negative1 vss vss vdd vdd n41b sky130_fd_sc_hd__nand2_4
xp50b connect5hi positive0 f30 vss vss vdd vdd p50b sky130_fd_sc_hd__nand3_4
xp51b connect5lo positive0 f31 vss vss vdd vdd p51b sky130_fd_sc_hd__nand3_4
xp52b connect5lo positive1 f30 vss vss vdd vdd p52b sky130_fd_sc_hd__nand3_4
xp53b connect5lo positive1 f31 vss vss vdd vdd p53b sky130_fd_sc_hd__nand3_4
xn50b connect5hi negative0 f30 vss vss vdd vdd n50b sky130_fd_sc_hd__nand3_4
xn51b connect5lo negative0 f31 vss vss vdd vdd n51b sky130_fd_sc_hd__nand3_4
xn52b connect5lo negative1 f30 vss vss vdd vdd n52b sky130_fd_sc_hd__nand3_4
xn53b connect5lo negative1 f31 vss vss vdd vdd n53b sky130_fd_sc_hd__nand3_4

xp30 p30b vss vss vdd vdd p30 sky130_fd_sc_hd__inv_2
xn30 n30b vss vss vdd vdd n30 sky130_fd_sc_hd__inv_2
xp40 p40b vss vss vdd vdd p40 sky130_fd_sc_hd__inv_2
xn40 n40b vss vss vdd vdd n40 sky130_fd_sc_hd__inv_2
xp41 p41b vss vss vdd vdd p41 sky130_fd_sc_hd__inv_2
xn41 n41b vss vss vdd vdd n41 sky130_fd_sc_hd__inv_2
xp50 p50b vss vss vdd vdd p50 sky130_fd_sc_hd__inv_2
xp51 p51b vss vss vdd vdd p51 sky130_fd_sc_hd__inv_2
xp52 p52b vss vss vdd vdd p52 sky130_fd_sc_hd__inv_2
xp53 p53b vss vss vdd vdd p53 sky130_fd_sc_hd__inv_2
xn50 n50b vss vss vdd vdd n50 sky130_fd_sc_hd__inv_2
xn51 n51b vss vss vdd vdd n51 sky130_fd_sc_hd__inv_2
xn52 n52b vss vss vdd vdd n52 sky130_fd_sc_hd__inv_2
xn53 n53b vss vss vdd vdd n53 sky130_fd_sc_hd__inv_2

* time-out
xtimeout vdd vss ck0 timeout phebe_timeout
xintime timeout vss vss vdd vdd intime sky130_fd_sc_hd__inv_1

* output bits with the time-out fallback
* The first undecided stage reads 1 and every later one 0, which is the code next to its threshold.
xbit1 c0n vss vss vdd vdd bit1 sky130_fd_sc_hd__inv_1
xg2 f20 decided1 vss vss vdd vdd g2 sky130_fd_sc_hd__and2b_1
xg3 f30 decided2 vss vss vdd vdd g3 sky130_fd_sc_hd__and2b_1
xg4 f40 decided3 vss vss vdd vdd g4 sky130_fd_sc_hd__and2b_1
xg5 f50 decided4 vss vss vdd vdd g5 sky130_fd_sc_hd__and2b_1
xbit2 g2 bit1 vss vss vdd vdd bit2 sky130_fd_sc_hd__xnor2_1
xbit3 g3 bit1 vss vss vdd vdd bit3 sky130_fd_sc_hd__xnor2_1
xbit4 g4 bit1 vss vss vdd vdd bit4 sky130_fd_sc_hd__xnor2_1
xbit5 g5 bit1 vss vss vdd vdd bit5 sky130_fd_sc_hd__xnor2_1

* end-of-search latches, open from the end of the search until hold falls
* busy falls on the last decision, before its folded bit has passed the output logic, so the latches close with hold.
* dec and dec_valid come straight from them and change once a conversion, after the search; a register on clk reads the last conversion.
xq4 bit1 latch vss vss vdd vdd q4 sky130_fd_sc_hd__dlxtp_1
xq3 bit2 latch vss vss vdd vdd q3 sky130_fd_sc_hd__dlxtp_1
xq2 bit3 latch vss vss vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
xq1 bit4 latch vss vss vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
xq0 bit5 latch vss vss vdd vdd q0 sky130_fd_sc_hd__dlxtp_1
xdec_valid intime latch vss vss vdd vdd dec_valid sky130_fd_sc_hd__dlxtp_1
xdec0 c0p latch vss vss vdd vdd dec0 sky130_fd_sc_hd__dlxtp_1
xdec1 c1p latch vss vss vdd vdd dec1 sky130_fd_sc_hd__dlxtp_1
xdec2 c2p latch vss vss vdd vdd dec2 sky130_fd_sc_hd__dlxtp_1
xdec3 c3p latch vss vss vdd vdd dec3 sky130_fd_sc_hd__dlxtp_1
xdec4 c4p latch vss vss vdd vdd dec4 sky130_fd_sc_hd__dlxtp_1
xdec5 c5p latch vss vss vdd vdd dec5 sky130_fd_sc_hd__dlxtp_1
xdec6 c6p latch vss vss vdd vdd dec6 sky130_fd_sc_hd__dlxtp_1
xdec7 c7p latch vss vss vdd vdd dec7 sky130_fd_sc_hd__dlxtp_1
xdec8 c8p latch vss vss vdd vdd dec8 sky130_fd_sc_hd__dlxtp_1

* output registers on the sampling edge
xdout4 clk q4 vss vss vdd vdd dout4 sky130_fd_sc_hd__dfxtp_1
xdout3 clk q3 vss vss vdd vdd dout3 sky130_fd_sc_hd__dfxtp_1
xdout2 clk q2 vss vss vdd vdd dout2 sky130_fd_sc_hd__dfxtp_1
xdout1 clk q1 vss vss vdd vdd dout1 sky130_fd_sc_hd__dfxtp_1
xdout0 clk q0 vss vss vdd vdd dout0 sky130_fd_sc_hd__dfxtp_1
.ends
