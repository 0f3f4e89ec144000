* phebe_sequencer: sampling phases, firing, time-out and output registers from sky130_fd_sc_hd cells

.subckt phebe_sequencer vdd vss clk cal
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n c8p c8n
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ top trk hold fs12 fs345 fx345 res3 res4 res5
+ pos30 neg30 pos40 neg40 pos41 neg41 pos50 neg50 pos51 neg51 pos52 neg52 pos53 neg53
+ dout4 dout3 dout2 dout1 dout0 done
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid

* conversion flag: set by the sampling edge, cleared when the search ends
xbusy clk vdd finish_b vss vss vdd vdd busy sky130_fd_sc_hd__dfrtp_1
xfinish all_decided timeout vss vss vdd vdd finish_b sky130_fd_sc_hd__nor2_1
xalldec d5 all9 cal vss vss vdd vdd all_decided sky130_fd_sc_hd__mux2_1
xdone busy vss vss vdd vdd done sky130_fd_sc_hd__inv_2

* sampling phases
* top opens first, the input switches one delay later, then the bottom plates go to hold.
* hold falls with busy so the bottom plates leave vcm before tracking resumes.
xtop busy vss vss vdd vdd top sky130_fd_sc_hd__inv_4
xdly1 busy vss vss vdd vdd late1 sky130_fd_sc_hd__dlygate4sd1_1
xtrk late1 vss vss vdd vdd trk sky130_fd_sc_hd__inv_2
xdly2 late1 vss vss vdd vdd late2 sky130_fd_sc_hd__dlygate4sd1_1
xhold late2 busy vss vss vdd vdd hold_int sky130_fd_sc_hd__and2_1
xholdbuf hold_int vss vss vdd vdd hold sky130_fd_sc_hd__buf_4
xfs12buf hold_int vss vss vdd vdd fs12 sky130_fd_sc_hd__buf_2

* stage 1 firing, timed from the loaded hold net so the bottom plates have reached vcm
xfire hold vss vss vdd vdd fire sky130_fd_sc_hd__clkdlybuf4s50_1

* folded bits, dual rail from the comparator outputs
xf20 c2n c1p vss vss vdd vdd f20 sky130_fd_sc_hd__or2_1
xf21 c2p c1n vss vss vdd vdd f21 sky130_fd_sc_hd__or2_1
xf30 c3n c4n vss vss vdd vdd f30 sky130_fd_sc_hd__or2_1
xf31 c3p c4p vss vss vdd vdd f31 sky130_fd_sc_hd__or2_1
xf40 c5n c6n vss vss vdd vdd f40 sky130_fd_sc_hd__or2_1
xf41 c5p c6p vss vss vdd vdd f41 sky130_fd_sc_hd__or2_1
xf50 c7n c8n vss vss vdd vdd f50 sky130_fd_sc_hd__or2_1
xf51 c7p c8p vss vss vdd vdd f51 sky130_fd_sc_hd__or2_1

* stage decided flags
xd1 c0p c0n vss vss vdd vdd d1 sky130_fd_sc_hd__or2_1
xd2 f20 f21 vss vss vdd vdd d2 sky130_fd_sc_hd__or2_1
xd3 f30 f31 vss vss vdd vdd d3 sky130_fd_sc_hd__or2_1
xd4 f40 f41 vss vss vdd vdd d4 sky130_fd_sc_hd__or2_1
xd5 f50 f51 vss vss vdd vdd d5 sky130_fd_sc_hd__or2_1

* calibration end: every comparator decided
xe0 c0p c0n vss vss vdd vdd e0 sky130_fd_sc_hd__or2_1
xe1 c1p c1n vss vss vdd vdd e1 sky130_fd_sc_hd__or2_1
xe2 c2p c2n vss vss vdd vdd e2 sky130_fd_sc_hd__or2_1
xe3 c3p c3n vss vss vdd vdd e3 sky130_fd_sc_hd__or2_1
xe4 c4p c4n vss vss vdd vdd e4 sky130_fd_sc_hd__or2_1
xe5 c5p c5n vss vss vdd vdd e5 sky130_fd_sc_hd__or2_1
xe6 c6p c6n vss vss vdd vdd e6 sky130_fd_sc_hd__or2_1
xe7 c7p c7n vss vss vdd vdd e7 sky130_fd_sc_hd__or2_1
xe8 c8p c8n vss vss vdd vdd e8 sky130_fd_sc_hd__or2_1
xa0 e0 e1 e2 e3 vss vss vdd vdd all_a sky130_fd_sc_hd__and4_1
xa1 e4 e5 e6 e7 vss vss vdd vdd all_b sky130_fd_sc_hd__and4_1
xa2 all_a all_b e8 vss vss vdd vdd all9 sky130_fd_sc_hd__and3_1

* residue settling before stages 3 to 5 fire
* Their residues switch one stage earlier, through two transmission gates whose junctions give the bottom plate a
* time constant of about 0.25 ns; two delay cells on each firing enable give it about 1.4 ns at tt.
xw20a f20 vss vss vdd vdd f20d sky130_fd_sc_hd__clkdlybuf4s50_1
xw20b f20d vss vss vdd vdd f20w sky130_fd_sc_hd__clkdlybuf4s50_1
xw21a f21 vss vss vdd vdd f21d sky130_fd_sc_hd__clkdlybuf4s50_1
xw21b f21d vss vss vdd vdd f21w sky130_fd_sc_hd__clkdlybuf4s50_1
xw30a f30 vss vss vdd vdd f30d sky130_fd_sc_hd__clkdlybuf4s50_1
xw30b f30d vss vss vdd vdd f30w sky130_fd_sc_hd__clkdlybuf4s50_1
xw31a f31 vss vss vdd vdd f31d sky130_fd_sc_hd__clkdlybuf4s50_1
xw31b f31d vss vss vdd vdd f31w sky130_fd_sc_hd__clkdlybuf4s50_1
xw40a f40 vss vss vdd vdd f40d sky130_fd_sc_hd__clkdlybuf4s50_1
xw40b f40d vss vss vdd vdd f40w sky130_fd_sc_hd__clkdlybuf4s50_1
xw41a f41 vss vss vdd vdd f41d sky130_fd_sc_hd__clkdlybuf4s50_1
xw41b f41d vss vss vdd vdd f41w sky130_fd_sc_hd__clkdlybuf4s50_1

* comparator clocks
* late1 gates every clock so the output latches close before the comparators reset.
* In calibration all nine fire together from stage 1's firing; a decision that follows cannot cut it short.
xcalfire cal fire vss vss vdd vdd calfire sky130_fd_sc_hd__and2_1
xck0 fire late1 vss vss vdd vdd ck0 sky130_fd_sc_hd__and2_2
xck1 c0n calfire late1 vss vss vdd vdd ck1 sky130_fd_sc_hd__o21a_2
xck2 c0p calfire late1 vss vss vdd vdd ck2 sky130_fd_sc_hd__o21a_2
xck3 f20w calfire late1 vss vss vdd vdd ck3 sky130_fd_sc_hd__o21a_2
xck4 f21w calfire late1 vss vss vdd vdd ck4 sky130_fd_sc_hd__o21a_2
xck5 f30w calfire late1 vss vss vdd vdd ck5 sky130_fd_sc_hd__o21a_2
xck6 f31w calfire late1 vss vss vdd vdd ck6 sky130_fd_sc_hd__o21a_2
xck7 f40w calfire late1 vss vss vdd vdd ck7 sky130_fd_sc_hd__o21a_2
xck8 f41w calfire late1 vss vss vdd vdd ck8 sky130_fd_sc_hd__o21a_2

* B1 in dual rail, blocked in calibration so no residue or fold follows it
xncal cal vss vss vdd vdd ncal sky130_fd_sc_hd__inv_1
xb1p c0p ncal vss vss vdd vdd b1p sky130_fd_sc_hd__and2_1
xb1n c0n ncal vss vss vdd vdd b1n sky130_fd_sc_hd__and2_1

* folds of stages 3 to 5: straight or crossed once B1 is known, straight from hold in calibration
xfs345 cal hold_int b1p vss vss vdd vdd fs345 sky130_fd_sc_hd__a21o_2
xfx345 b1n vss vss vdd vdd fx345 sky130_fd_sc_hd__buf_4

* residue switches, one stage after the bits that select them
xres3 d1 vss vss vdd vdd res3 sky130_fd_sc_hd__buf_2
xres4 d2 vss vss vdd vdd res4 sky130_fd_sc_hd__buf_2
xres5 d3 vss vss vdd vdd res5 sky130_fd_sc_hd__buf_2

* residue selects: stage 3 by B1, stage 4 by f2, stage 5 by f2 and f3
xp30 b1p vss vss vdd vdd pos30 sky130_fd_sc_hd__buf_2
xn30 b1n vss vss vdd vdd neg30 sky130_fd_sc_hd__buf_2
xp40 f20 b1p vss vss vdd vdd pos40 sky130_fd_sc_hd__and2_2
xn40 f20 b1n vss vss vdd vdd neg40 sky130_fd_sc_hd__and2_2
xp41 f21 b1p vss vss vdd vdd pos41 sky130_fd_sc_hd__and2_2
xn41 f21 b1n vss vss vdd vdd neg41 sky130_fd_sc_hd__and2_2
xp50 f20 f30 b1p vss vss vdd vdd pos50 sky130_fd_sc_hd__and3_2
xn50 f20 f30 b1n vss vss vdd vdd neg50 sky130_fd_sc_hd__and3_2
xp51 f20 f31 b1p vss vss vdd vdd pos51 sky130_fd_sc_hd__and3_2
xn51 f20 f31 b1n vss vss vdd vdd neg51 sky130_fd_sc_hd__and3_2
xp52 f21 f30 b1p vss vss vdd vdd pos52 sky130_fd_sc_hd__and3_2
xn52 f21 f30 b1n vss vss vdd vdd neg52 sky130_fd_sc_hd__and3_2
xp53 f21 f31 b1p vss vss vdd vdd pos53 sky130_fd_sc_hd__and3_2
xn53 f21 f31 b1n vss vss vdd vdd neg53 sky130_fd_sc_hd__and3_2

* time-out chain from the sampling edge
* Every stage is gated by busy, so the whole chain clears within one stage once the search ends.
* The 10 um MIM loads set the delay: about 10.2 ns at tt and 17.5 ns at ss_cold, past the slowest search.
xt1 busy vss vss vdd vdd t1d sky130_fd_sc_hd__clkdlybuf4s50_1
xt1a t1d busy vss vss vdd vdd t1 sky130_fd_sc_hd__and2_1
xc1 t1d vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xt2 t1 vss vss vdd vdd t2d sky130_fd_sc_hd__clkdlybuf4s50_1
xt2a t2d busy vss vss vdd vdd t2 sky130_fd_sc_hd__and2_1
xc2 t2d vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xt3 t2 vss vss vdd vdd t3d sky130_fd_sc_hd__clkdlybuf4s50_1
xt3a t3d busy vss vss vdd vdd t3 sky130_fd_sc_hd__and2_1
xc3 t3d vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xt4 t3 vss vss vdd vdd t4d sky130_fd_sc_hd__clkdlybuf4s50_1
xt4a t4d busy vss vss vdd vdd t4 sky130_fd_sc_hd__and2_1
xc4 t4d vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xt5 t4 vss vss vdd vdd t5d sky130_fd_sc_hd__clkdlybuf4s50_1
xt5a t5d busy vss vss vdd vdd t5 sky130_fd_sc_hd__and2_1
xc5 t5d vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xtimeout t5 busy vss vss vdd vdd timeout sky130_fd_sc_hd__and2_1
xnotimeout t5 vss vss vdd vdd intime sky130_fd_sc_hd__inv_1

* output bits with the time-out fallback
* The first undecided stage reads 1 and every later one 0, which is the code next to its threshold.
xb1 c0n vss vss vdd vdd bit1 sky130_fd_sc_hd__inv_1
xg2 f20 d1 vss vss vdd vdd g2 sky130_fd_sc_hd__and2b_1
xg3 f30 d2 vss vss vdd vdd g3 sky130_fd_sc_hd__and2b_1
xg4 f40 d3 vss vss vdd vdd g4 sky130_fd_sc_hd__and2b_1
xg5 f50 d4 vss vss vdd vdd g5 sky130_fd_sc_hd__and2b_1
xb2 g2 bit1 vss vss vdd vdd bit2 sky130_fd_sc_hd__xnor2_1
xb3 g3 bit1 vss vss vdd vdd bit3 sky130_fd_sc_hd__xnor2_1
xb4 g4 bit1 vss vss vdd vdd bit4 sky130_fd_sc_hd__xnor2_1
xb5 g5 bit1 vss vss vdd vdd bit5 sky130_fd_sc_hd__xnor2_1

* end-of-search latches, closed by busy falling
* dec and dec_valid come straight from them: they open about 0.3 ns after the clk edge, so a register on clk still reads the last conversion.
xl1 bit1 busy vss vss vdd vdd q4 sky130_fd_sc_hd__dlxtp_1
xl2 bit2 busy vss vss vdd vdd q3 sky130_fd_sc_hd__dlxtp_1
xl3 bit3 busy vss vss vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
xl4 bit4 busy vss vss vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
xl5 bit5 busy vss vss vdd vdd q0 sky130_fd_sc_hd__dlxtp_1
xlv intime busy vss vss vdd vdd dec_valid sky130_fd_sc_hd__dlxtp_1
xld0 c0p busy vss vss vdd vdd dec0 sky130_fd_sc_hd__dlxtp_1
xld1 c1p busy vss vss vdd vdd dec1 sky130_fd_sc_hd__dlxtp_1
xld2 c2p busy vss vss vdd vdd dec2 sky130_fd_sc_hd__dlxtp_1
xld3 c3p busy vss vss vdd vdd dec3 sky130_fd_sc_hd__dlxtp_1
xld4 c4p busy vss vss vdd vdd dec4 sky130_fd_sc_hd__dlxtp_1
xld5 c5p busy vss vss vdd vdd dec5 sky130_fd_sc_hd__dlxtp_1
xld6 c6p busy vss vss vdd vdd dec6 sky130_fd_sc_hd__dlxtp_1
xld7 c7p busy vss vss vdd vdd dec7 sky130_fd_sc_hd__dlxtp_1
xld8 c8p busy vss vss vdd vdd dec8 sky130_fd_sc_hd__dlxtp_1

* output registers on the sampling edge
xr4 clk q4 vss vss vdd vdd dout4 sky130_fd_sc_hd__dfxtp_1
xr3 clk q3 vss vss vdd vdd dout3 sky130_fd_sc_hd__dfxtp_1
xr2 clk q2 vss vss vdd vdd dout2 sky130_fd_sc_hd__dfxtp_1
xr1 clk q1 vss vss vdd vdd dout1 sky130_fd_sc_hd__dfxtp_1
xr0 clk q0 vss vss vdd vdd dout0 sky130_fd_sc_hd__dfxtp_1
.ends
