v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=refp}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=refn}
C {devices/opin.sym} -600 -320 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -600 -280 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} -600 -240 0 0 {name=p10 lab=step}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=vtl}
C {devices/ipin.sym} -600 -160 0 0 {name=p12 lab=vth}
C {devices/ipin.sym} -600 -120 0 0 {name=p13 lab=ts}
C {devices/ipin.sym} -600 -80 0 0 {name=p14 lab=tm3}
C {devices/ipin.sym} -600 -40 0 0 {name=p15 lab=tm2}
C {devices/ipin.sym} -600 0 0 0 {name=p16 lab=tm1}
C {devices/ipin.sym} -600 40 0 0 {name=p17 lab=tm0}
T {Latch and reset} -40 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MRLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 lab=latch_p}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {reset} -40 -35 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -80 0 0 {name=MPLP L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l6 lab=latch_p}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l7 lab=latch_n}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l8 lab=vdd}
T {latch offset and speed} 240 -35 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=MPLN L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l10 lab=latch_n}
C {devices/lab_pin.sym} 540 -80 0 0 {name=l11 lab=latch_p}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l12 lab=vdd}
T {latch offset and speed} 520 -35 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -80 0 0 {name=MRLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l14 lab=latch_n}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l16 lab=vdd}
T {reset} 800 -35 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -80 0 0 {name=MNLP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -110 0 1 {name=l17 lab=latch_p}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l18 lab=integ_p}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l19 lab=latch_n}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l20 lab=vss}
T {latch offset and speed} 1080 -35 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MNLN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l21 lab=latch_n}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l22 lab=integ_n}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l23 lab=latch_p}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l24 lab=vss}
T {latch offset and speed} 1360 -35 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=integ_p}
C {devices/lab_pin.sym} -20 140 0 0 {name=l27 lab=clk}
C {devices/lab_pin.sym} 20 140 0 1 {name=l28 lab=vdd}
T {reset} -40 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 140 0 0 {name=MRIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 170 0 1 {name=l30 lab=integ_n}
C {devices/lab_pin.sym} 260 140 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 300 140 0 1 {name=l32 lab=vdd}
T {reset} 240 185 0 0 0.16 0.16 {}
T {Input pairs} -40 370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MSP L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 lab=integ_p}
C {devices/lab_pin.sym} 20 510 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} -20 480 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 lab=vss}
T {6 um2 for offset} -40 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 480 0 0 {name=MRN L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 450 0 1 {name=l37 lab=integ_p}
C {devices/lab_pin.sym} 300 510 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 260 480 0 0 {name=l39 lab=refn}
C {devices/lab_pin.sym} 300 480 0 1 {name=l40 lab=vss}
T {same as signal pair} 240 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 480 0 0 {name=MRP L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 450 0 1 {name=l41 lab=integ_n}
C {devices/lab_pin.sym} 580 510 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 540 480 0 0 {name=l43 lab=refp}
C {devices/lab_pin.sym} 580 480 0 1 {name=l44 lab=vss}
T {same as signal pair} 520 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MSN L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 450 0 1 {name=l45 lab=integ_n}
C {devices/lab_pin.sym} 860 510 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 820 480 0 0 {name=l47 lab=inn}
C {devices/lab_pin.sym} 860 480 0 1 {name=l48 lab=vss}
T {6 um2 for offset} 800 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=MTAIL L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l52 lab=vss}
T {sets the decision speed} 1080 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MKSP L=0.5 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l53 lab=clk}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l54 lab=clk}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l56 lab=vss}
T {returns the inversion charge} 1360 525 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MKRN L=0.5 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l57 lab=clk}
C {devices/lab_pin.sym} 20 730 0 1 {name=l58 lab=clk}
C {devices/lab_pin.sym} -20 700 0 0 {name=l59 lab=refn}
C {devices/lab_pin.sym} 20 700 0 1 {name=l60 lab=vss}
T {returns the inversion charge} -40 745 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 700 0 0 {name=MKRP L=0.5 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 1 {name=l61 lab=clk}
C {devices/lab_pin.sym} 300 730 0 1 {name=l62 lab=clk}
C {devices/lab_pin.sym} 260 700 0 0 {name=l63 lab=refp}
C {devices/lab_pin.sym} 300 700 0 1 {name=l64 lab=vss}
T {returns the inversion charge} 240 745 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 0 {name=MKSN L=0.5 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 670 0 1 {name=l65 lab=clk}
C {devices/lab_pin.sym} 580 730 0 1 {name=l66 lab=clk}
C {devices/lab_pin.sym} 540 700 0 0 {name=l67 lab=inn}
C {devices/lab_pin.sym} 580 700 0 1 {name=l68 lab=vss}
T {returns the inversion charge} 520 745 0 0 0.16 0.16 {}
T {Output buffers} -40 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MBPP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l70 lab=outp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l71 lab=latch_p}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l72 lab=vdd}
T {three gates and wire} -40 1085 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1040 0 0 {name=MBNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 260 1040 0 0 {name=l75 lab=latch_p}
C {devices/lab_pin.sym} 300 1040 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1040 0 0 {name=MBPN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1010 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l78 lab=outn}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l79 lab=latch_n}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l80 lab=vdd}
T {three gates and wire} 520 1085 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MBNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l83 lab=latch_n}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l84 lab=vss}
T {Trim rail} -40 1270 0 0 0.3 0.3 {}
T {vtl and vth are ladder taps near vss, 62.5 mV apart, so every trim switch is an NMOS with full gate drive.} -40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1420 0 0 {name=MSBP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l86 lab=step_b}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l87 lab=step}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l88 lab=vdd}
T {two gates} -40 1465 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1420 0 0 {name=MSBN L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1390 0 1 {name=l89 lab=step_b}
C {devices/lab_pin.sym} 300 1450 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 260 1420 0 0 {name=l91 lab=step}
C {devices/lab_pin.sym} 300 1420 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1420 0 0 {name=MTBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1390 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 580 1450 0 1 {name=l94 lab=ts_b}
C {devices/lab_pin.sym} 540 1420 0 0 {name=l95 lab=ts}
C {devices/lab_pin.sym} 580 1420 0 1 {name=l96 lab=vdd}
T {static} 520 1465 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=MTBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1390 0 1 {name=l97 lab=ts_b}
C {devices/lab_pin.sym} 860 1450 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l99 lab=ts}
C {devices/lab_pin.sym} 860 1420 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1420 0 0 {name=MUPH L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1390 0 1 {name=l101 lab=rise}
C {devices/lab_pin.sym} 1140 1450 0 1 {name=l102 lab=vth}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l103 lab=step}
C {devices/lab_pin.sym} 1140 1420 0 1 {name=l104 lab=vss}
T {rail in 50 ps} 1080 1465 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1420 0 0 {name=MUPL L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1390 0 1 {name=l105 lab=rise}
C {devices/lab_pin.sym} 1420 1450 0 1 {name=l106 lab=vtl}
C {devices/lab_pin.sym} 1380 1420 0 0 {name=l107 lab=step_b}
C {devices/lab_pin.sym} 1420 1420 0 1 {name=l108 lab=vss}
T {rail in 50 ps} 1360 1465 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MDNH L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l109 lab=fall}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l110 lab=vth}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l111 lab=step_b}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l112 lab=vss}
T {rail in 50 ps} -40 1685 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1640 0 0 {name=MDNL L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1610 0 1 {name=l113 lab=fall}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l114 lab=vtl}
C {devices/lab_pin.sym} 260 1640 0 0 {name=l115 lab=step}
C {devices/lab_pin.sym} 300 1640 0 1 {name=l116 lab=vss}
T {rail in 50 ps} 240 1685 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1640 0 0 {name=MSGU L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1610 0 1 {name=l117 lab=rail}
C {devices/lab_pin.sym} 580 1670 0 1 {name=l118 lab=rise}
C {devices/lab_pin.sym} 540 1640 0 0 {name=l119 lab=ts}
C {devices/lab_pin.sym} 580 1640 0 1 {name=l120 lab=vss}
T {sign: plates rise} 520 1685 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1640 0 0 {name=MSGD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1610 0 1 {name=l121 lab=rail}
C {devices/lab_pin.sym} 860 1670 0 1 {name=l122 lab=fall}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l123 lab=ts_b}
C {devices/lab_pin.sym} 860 1640 0 1 {name=l124 lab=vss}
T {sign: plates fall} 800 1685 0 0 0.16 0.16 {}
T {Trim array on refp} -40 1870 0 0 0.3 0.3 {}
T {A selected plate follows the rail and the others stay at vtl. The unit is one cell of the sampling array.} -40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2020 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l126 lab=tm0_b}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l127 lab=tm0}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l128 lab=vdd}
T {static} -40 2065 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2020 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1990 0 1 {name=l129 lab=tm0_b}
C {devices/lab_pin.sym} 300 2050 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 260 2020 0 0 {name=l131 lab=tm0}
C {devices/lab_pin.sym} 300 2020 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2020 0 0 {name=MON0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1990 0 1 {name=l133 lab=plate0}
C {devices/lab_pin.sym} 580 2050 0 1 {name=l134 lab=rail}
C {devices/lab_pin.sym} 540 2020 0 0 {name=l135 lab=tm0}
C {devices/lab_pin.sym} 580 2020 0 1 {name=l136 lab=vss}
T {1 cells in 20 ps} 520 2065 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2020 0 0 {name=MOFF0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l137 lab=plate0}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l138 lab=vtl}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l139 lab=tm0_b}
C {devices/lab_pin.sym} 860 2020 0 1 {name=l140 lab=vss}
T {1 cells in 30 ps} 800 2065 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 2020 0 0 {name=CT0 model=cap_mim_m3_1 W=0.9 L=0.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1990 0 1 {name=l141 lab=refp}
C {devices/lab_pin.sym} 1120 2050 0 1 {name=l142 lab=plate0}
T {1 cells} 1080 2065 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2020 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1990 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l144 lab=tm1_b}
C {devices/lab_pin.sym} 1380 2020 0 0 {name=l145 lab=tm1}
C {devices/lab_pin.sym} 1420 2020 0 1 {name=l146 lab=vdd}
T {static} 1360 2065 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l147 lab=tm1_b}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l149 lab=tm1}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 2240 0 0 {name=MON1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2210 0 1 {name=l151 lab=plate1}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l152 lab=rail}
C {devices/lab_pin.sym} 260 2240 0 0 {name=l153 lab=tm1}
C {devices/lab_pin.sym} 300 2240 0 1 {name=l154 lab=vss}
T {2 cells in 20 ps} 240 2285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2240 0 0 {name=MOFF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2210 0 1 {name=l155 lab=plate1}
C {devices/lab_pin.sym} 580 2270 0 1 {name=l156 lab=vtl}
C {devices/lab_pin.sym} 540 2240 0 0 {name=l157 lab=tm1_b}
C {devices/lab_pin.sym} 580 2240 0 1 {name=l158 lab=vss}
T {2 cells in 30 ps} 520 2285 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2240 0 0 {name=CT1 model=cap_mim_m3_1 W=0.9 L=0.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 840 2210 0 1 {name=l159 lab=refp}
C {devices/lab_pin.sym} 840 2270 0 1 {name=l160 lab=plate1}
T {2 cells} 800 2285 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2240 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2210 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1140 2270 0 1 {name=l162 lab=tm2_b}
C {devices/lab_pin.sym} 1100 2240 0 0 {name=l163 lab=tm2}
C {devices/lab_pin.sym} 1140 2240 0 1 {name=l164 lab=vdd}
T {static} 1080 2285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2240 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2210 0 1 {name=l165 lab=tm2_b}
C {devices/lab_pin.sym} 1420 2270 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1380 2240 0 0 {name=l167 lab=tm2}
C {devices/lab_pin.sym} 1420 2240 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MON2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l169 lab=plate2}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l170 lab=rail}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l171 lab=tm2}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l172 lab=vss}
T {4 cells in 20 ps} -40 2505 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2460 0 0 {name=MOFF2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2430 0 1 {name=l173 lab=plate2}
C {devices/lab_pin.sym} 300 2490 0 1 {name=l174 lab=vtl}
C {devices/lab_pin.sym} 260 2460 0 0 {name=l175 lab=tm2_b}
C {devices/lab_pin.sym} 300 2460 0 1 {name=l176 lab=vss}
T {4 cells in 30 ps} 240 2505 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2460 0 0 {name=CT2 model=cap_mim_m3_1 W=0.9 L=0.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 560 2430 0 1 {name=l177 lab=refp}
C {devices/lab_pin.sym} 560 2490 0 1 {name=l178 lab=plate2}
T {4 cells} 520 2505 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2460 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 860 2490 0 1 {name=l180 lab=tm3_b}
C {devices/lab_pin.sym} 820 2460 0 0 {name=l181 lab=tm3}
C {devices/lab_pin.sym} 860 2460 0 1 {name=l182 lab=vdd}
T {static} 800 2505 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2460 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2430 0 1 {name=l183 lab=tm3_b}
C {devices/lab_pin.sym} 1140 2490 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 1100 2460 0 0 {name=l185 lab=tm3}
C {devices/lab_pin.sym} 1140 2460 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2460 0 0 {name=MON3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l187 lab=plate3}
C {devices/lab_pin.sym} 1420 2490 0 1 {name=l188 lab=rail}
C {devices/lab_pin.sym} 1380 2460 0 0 {name=l189 lab=tm3}
C {devices/lab_pin.sym} 1420 2460 0 1 {name=l190 lab=vss}
T {8 cells in 20 ps} 1360 2505 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2680 0 0 {name=MOFF3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l191 lab=plate3}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l192 lab=vtl}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l193 lab=tm3_b}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l194 lab=vss}
T {8 cells in 30 ps} -40 2725 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 2680 0 0 {name=CT3 model=cap_mim_m3_1 W=0.9 L=0.9 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2650 0 1 {name=l195 lab=refp}
C {devices/lab_pin.sym} 280 2710 0 1 {name=l196 lab=plate3}
T {8 cells} 240 2725 0 0 0.16 0.16 {}
T {Dummies} -40 2910 0 0 0.3 0.3 {}
T {Each other input carries 15 cells to vtl, so all four inputs load their top plates alike.} -40 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3060 0 0 {name=CDRN model=cap_mim_m3_1 W=0.9 L=0.9 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l197 lab=refn}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l198 lab=vtl}
T {15 cells} -40 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 3060 0 0 {name=CDP model=cap_mim_m3_1 W=0.9 L=0.9 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 280 3030 0 1 {name=l199 lab=inp}
C {devices/lab_pin.sym} 280 3090 0 1 {name=l200 lab=vtl}
T {15 cells} 240 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 3060 0 0 {name=CDN model=cap_mim_m3_1 W=0.9 L=0.9 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 560 3030 0 1 {name=l201 lab=inn}
C {devices/lab_pin.sym} 560 3090 0 1 {name=l202 lab=vtl}
T {15 cells} 520 3105 0 0 0.16 0.16 {}
T {Estimated wire loads} -40 3290 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 3400 0 0 {name=CW1 value=1f}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l203 lab=inp}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 280 3400 0 0 {name=CW2 value=1f}
C {devices/lab_pin.sym} 280 3370 0 1 {name=l205 lab=inn}
C {devices/lab_pin.sym} 280 3430 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 560 3400 0 0 {name=CW3 value=1f}
C {devices/lab_pin.sym} 560 3370 0 1 {name=l207 lab=refp}
C {devices/lab_pin.sym} 560 3430 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 840 3400 0 0 {name=CW4 value=1f}
C {devices/lab_pin.sym} 840 3370 0 1 {name=l209 lab=refn}
C {devices/lab_pin.sym} 840 3430 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 1120 3400 0 0 {name=CW5 value=1f}
C {devices/lab_pin.sym} 1120 3370 0 1 {name=l211 lab=latch_p}
C {devices/lab_pin.sym} 1120 3430 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 1400 3400 0 0 {name=CW6 value=1f}
C {devices/lab_pin.sym} 1400 3370 0 1 {name=l213 lab=latch_n}
C {devices/lab_pin.sym} 1400 3430 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 0 3620 0 0 {name=CW7 value=0.5f}
C {devices/lab_pin.sym} 0 3590 0 1 {name=l215 lab=integ_p}
C {devices/lab_pin.sym} 0 3650 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 280 3620 0 0 {name=CW8 value=0.5f}
C {devices/lab_pin.sym} 280 3590 0 1 {name=l217 lab=integ_n}
C {devices/lab_pin.sym} 280 3650 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 560 3620 0 0 {name=CW9 value=2f}
C {devices/lab_pin.sym} 560 3590 0 1 {name=l219 lab=clk}
C {devices/lab_pin.sym} 560 3650 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 840 3620 0 0 {name=CW10 value=2f}
C {devices/lab_pin.sym} 840 3590 0 1 {name=l221 lab=rail}
C {devices/lab_pin.sym} 840 3650 0 1 {name=l222 lab=vss}
