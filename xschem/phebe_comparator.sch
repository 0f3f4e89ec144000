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
T {Latch and reset} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MRLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 lab=latch_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {reset} 60 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -600 0 0 {name=MPLP L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -570 0 1 {name=l5 lab=latch_p}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l6 lab=latch_n}
C {devices/lab_pin.sym} 240 -630 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 240 -600 0 1 {name=l8 lab=vdd}
T {L 0.3 for latch offset} 280 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -600 0 0 {name=MPLN L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -570 0 1 {name=l9 lab=latch_n}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l10 lab=latch_p}
C {devices/lab_pin.sym} 460 -630 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 460 -600 0 1 {name=l12 lab=vdd}
T {L 0.3 for latch offset} 500 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -600 0 0 {name=MRLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -570 0 1 {name=l13 lab=latch_n}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 680 -630 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l16 lab=vdd}
T {reset} 720 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -420 0 0 {name=MNLP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -450 0 1 {name=l17 lab=latch_p}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l18 lab=latch_n}
C {devices/lab_pin.sym} 240 -390 0 1 {name=l19 lab=integ_p}
C {devices/lab_pin.sym} 240 -420 0 1 {name=l20 lab=vss}
T {L 0.3 for latch offset} 280 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -420 0 0 {name=MNLN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -450 0 1 {name=l21 lab=latch_n}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l22 lab=latch_p}
C {devices/lab_pin.sym} 460 -390 0 1 {name=l23 lab=integ_n}
C {devices/lab_pin.sym} 460 -420 0 1 {name=l24 lab=vss}
T {L 0.3 for latch offset} 500 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l25 lab=integ_p}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l28 lab=vdd}
T {reset} 60 -210 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -250 0 0 {name=MRIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l29 lab=integ_n}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l32 lab=vdd}
T {reset} 720 -210 0 0 0.16 0.16 {}
T {Input pairs} -40 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSP L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=integ_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {WL 6 um2 for offset} 60 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MRN L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l37 lab=integ_p}
C {devices/lab_pin.sym} 200 0 0 0 {name=l38 lab=refn}
C {devices/lab_pin.sym} 240 30 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 240 0 0 1 {name=l40 lab=vss}
T {same as signal pair} 280 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MRP L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l41 lab=integ_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l42 lab=refp}
C {devices/lab_pin.sym} 460 30 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 460 0 0 1 {name=l44 lab=vss}
T {same as signal pair} 500 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MSN L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l45 lab=integ_n}
C {devices/lab_pin.sym} 640 0 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 680 30 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 680 0 0 1 {name=l48 lab=vss}
T {WL 6 um2 for offset} 720 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 200 0 0 {name=MTAIL L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 170 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 310 200 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 350 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 350 200 0 1 {name=l52 lab=vss}
T {sets the decision speed} 390 240 0 0 0.16 0.16 {}
T {Output buffers} 900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -600 0 0 {name=MBPP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -570 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l54 lab=latch_p}
C {devices/lab_pin.sym} 960 -630 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 960 -600 0 1 {name=l56 lab=vdd}
T {drives three gates and wire} 1000 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -420 0 0 {name=MBNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l58 lab=latch_p}
C {devices/lab_pin.sym} 960 -390 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 960 -420 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -600 0 0 {name=MBPN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l62 lab=latch_n}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l64 lab=vdd}
T {drives three gates and wire} 1300 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=MBNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l66 lab=latch_n}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l68 lab=vss}
T {Trim logic} 900 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=MTSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 30 0 1 {name=l69 lab=ts_bar}
C {devices/lab_pin.sym} 920 0 0 0 {name=l70 lab=ts}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 180 0 0 {name=MTSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 150 0 1 {name=l73 lab=ts_bar}
C {devices/lab_pin.sym} 920 180 0 0 {name=l74 lab=ts}
C {devices/lab_pin.sym} 960 210 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 960 180 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=MTM0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l77 lab=tm0_bar}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l78 lab=tm0}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 180 0 0 {name=MTM0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 150 0 1 {name=l81 lab=tm0_bar}
C {devices/lab_pin.sym} 1160 180 0 0 {name=l82 lab=tm0}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=MTM1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l85 lab=tm1_bar}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l86 lab=tm1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 180 0 0 {name=MTM1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l89 lab=tm1_bar}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l90 lab=tm1}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 0 0 0 {name=MTM2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l93 lab=tm2_bar}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l94 lab=tm2}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 180 0 0 {name=MTM2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 150 0 1 {name=l97 lab=tm2_bar}
C {devices/lab_pin.sym} 1640 180 0 0 {name=l98 lab=tm2}
C {devices/lab_pin.sym} 1680 210 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1680 180 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MTM3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l101 lab=tm3_bar}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l102 lab=tm3}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 0 0 {name=MTM3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l105 lab=tm3_bar}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l106 lab=tm3}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 450 0 0 {name=MSAP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 480 0 1 {name=l109 lab=raise_p_bar}
C {devices/lab_pin.sym} 920 450 0 0 {name=l110 lab=step}
C {devices/lab_pin.sym} 960 420 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 960 450 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 450 0 0 {name=MSBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l113 lab=raise_p_bar}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l114 lab=ts}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 630 0 0 {name=MSCP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 600 0 1 {name=l117 lab=raise_p_bar}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l118 lab=step}
C {devices/lab_pin.sym} 1080 660 0 1 {name=l119 lab=stack_p}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l120 lab=vss}
T {drives the rail switch gates} 1120 670 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 780 0 0 {name=MSDP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 750 0 1 {name=l121 lab=stack_p}
C {devices/lab_pin.sym} 1040 780 0 0 {name=l122 lab=ts}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1080 780 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 450 0 0 {name=MSEPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l125 lab=raise_p}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l126 lab=raise_p_bar}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1440 450 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 630 0 0 {name=MSEPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l129 lab=raise_p}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l130 lab=raise_p_bar}
C {devices/lab_pin.sym} 1440 660 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 450 0 0 {name=MSAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 480 0 1 {name=l133 lab=raise_n_bar}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l134 lab=step}
C {devices/lab_pin.sym} 1660 420 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1660 450 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 450 0 0 {name=MSBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l137 lab=raise_n_bar}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l138 lab=ts_bar}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 630 0 0 {name=MSCN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l141 lab=raise_n_bar}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l142 lab=step}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l143 lab=stack_n}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 780 0 0 {name=MSDN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l145 lab=stack_n}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l146 lab=ts_bar}
C {devices/lab_pin.sym} 1780 810 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 450 0 0 {name=MSENP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l149 lab=raise_n}
C {devices/lab_pin.sym} 2100 450 0 0 {name=l150 lab=raise_n_bar}
C {devices/lab_pin.sym} 2140 420 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 630 0 0 {name=MSENN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l153 lab=raise_n}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l154 lab=raise_n_bar}
C {devices/lab_pin.sym} 2140 660 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2140 630 0 1 {name=l156 lab=vss}
T {Far-plate switches, low-Vt PMOS in an n-well tied to vth} 2600 -700 0 0 0.3 0.3 {}
T {Low-Vt PMOS with the well at vth are used because every other switch at vcm is too slow at ss_cold.} 2600 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -500 0 0 {name=MRAILPH L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l157 lab=rail_p}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l158 lab=raise_p_bar}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l159 lab=vth}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l160 lab=vth}
T {as wide as all bits} 2660 -460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=MRAILPL L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l161 lab=rail_p}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l162 lab=raise_p}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l163 lab=vtl}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l164 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -500 0 0 {name=MRAILNH L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -470 0 1 {name=l165 lab=rail_n}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l166 lab=raise_n_bar}
C {devices/lab_pin.sym} 2920 -530 0 1 {name=l167 lab=vth}
C {devices/lab_pin.sym} 2920 -500 0 1 {name=l168 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=MRAILNL L=0.35 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l169 lab=rail_n}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l170 lab=raise_n}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l171 lab=vtl}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l172 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -600 0 0 {name=MONP0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l173 lab=plate_p0}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l174 lab=tm0_bar}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l175 lab=rail_p}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l176 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -420 0 0 {name=MOFFP0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -390 0 1 {name=l177 lab=plate_p0}
C {devices/lab_pin.sym} 3280 -420 0 0 {name=l178 lab=tm0}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=l179 lab=vtl}
C {devices/lab_pin.sym} 3320 -420 0 1 {name=l180 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 -240 0 0 {name=CTP0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l181 lab=refp}
C {devices/lab_pin.sym} 3320 -210 0 1 {name=l182 lab=plate_p0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -600 0 0 {name=MONP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l183 lab=plate_p1}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l184 lab=tm1_bar}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l185 lab=rail_p}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l186 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -420 0 0 {name=MOFFP1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -390 0 1 {name=l187 lab=plate_p1}
C {devices/lab_pin.sym} 3580 -420 0 0 {name=l188 lab=tm1}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l189 lab=vtl}
C {devices/lab_pin.sym} 3620 -420 0 1 {name=l190 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 -240 0 0 {name=CTP1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l191 lab=refp}
C {devices/lab_pin.sym} 3620 -210 0 1 {name=l192 lab=plate_p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -600 0 0 {name=MONP2 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -570 0 1 {name=l193 lab=plate_p2}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l194 lab=tm2_bar}
C {devices/lab_pin.sym} 3920 -630 0 1 {name=l195 lab=rail_p}
C {devices/lab_pin.sym} 3920 -600 0 1 {name=l196 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -420 0 0 {name=MOFFP2 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -390 0 1 {name=l197 lab=plate_p2}
C {devices/lab_pin.sym} 3880 -420 0 0 {name=l198 lab=tm2}
C {devices/lab_pin.sym} 3920 -450 0 1 {name=l199 lab=vtl}
C {devices/lab_pin.sym} 3920 -420 0 1 {name=l200 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -240 0 0 {name=CTP2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l201 lab=refp}
C {devices/lab_pin.sym} 3920 -210 0 1 {name=l202 lab=plate_p2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -600 0 0 {name=MONP3 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -570 0 1 {name=l203 lab=plate_p3}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l204 lab=tm3_bar}
C {devices/lab_pin.sym} 4220 -630 0 1 {name=l205 lab=rail_p}
C {devices/lab_pin.sym} 4220 -600 0 1 {name=l206 lab=vth}
T {width scales with the capacitor} 4260 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -420 0 0 {name=MOFFP3 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -390 0 1 {name=l207 lab=plate_p3}
C {devices/lab_pin.sym} 4180 -420 0 0 {name=l208 lab=tm3}
C {devices/lab_pin.sym} 4220 -450 0 1 {name=l209 lab=vtl}
C {devices/lab_pin.sym} 4220 -420 0 1 {name=l210 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 -240 0 0 {name=CTP3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l211 lab=refp}
C {devices/lab_pin.sym} 4220 -210 0 1 {name=l212 lab=plate_p3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MONN0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l213 lab=plate_n0}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l214 lab=tm0_bar}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l215 lab=rail_n}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l216 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 180 0 0 {name=MOFFN0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 210 0 1 {name=l217 lab=plate_n0}
C {devices/lab_pin.sym} 3280 180 0 0 {name=l218 lab=tm0}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l219 lab=vtl}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l220 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 360 0 0 {name=CTN0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l221 lab=refn}
C {devices/lab_pin.sym} 3320 390 0 1 {name=l222 lab=plate_n0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MONN1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l223 lab=plate_n1}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l224 lab=tm1_bar}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l225 lab=rail_n}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l226 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 180 0 0 {name=MOFFN1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 210 0 1 {name=l227 lab=plate_n1}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l228 lab=tm1}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l229 lab=vtl}
C {devices/lab_pin.sym} 3620 180 0 1 {name=l230 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3620 360 0 0 {name=CTN1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l231 lab=refn}
C {devices/lab_pin.sym} 3620 390 0 1 {name=l232 lab=plate_n1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=MONN2 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l233 lab=plate_n2}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l234 lab=tm2_bar}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l235 lab=rail_n}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l236 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 180 0 0 {name=MOFFN2 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 210 0 1 {name=l237 lab=plate_n2}
C {devices/lab_pin.sym} 3880 180 0 0 {name=l238 lab=tm2}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l239 lab=vtl}
C {devices/lab_pin.sym} 3920 180 0 1 {name=l240 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 360 0 0 {name=CTN2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3920 330 0 1 {name=l241 lab=refn}
C {devices/lab_pin.sym} 3920 390 0 1 {name=l242 lab=plate_n2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=MONN3 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l243 lab=plate_n3}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l244 lab=tm3_bar}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l245 lab=rail_n}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l246 lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 180 0 0 {name=MOFFN3 L=0.35 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 210 0 1 {name=l247 lab=plate_n3}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l248 lab=tm3}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l249 lab=vtl}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l250 lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 360 0 0 {name=CTN3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 330 0 1 {name=l251 lab=refn}
C {devices/lab_pin.sym} 4220 390 0 1 {name=l252 lab=plate_n3}
T {Dummies load inp and inn like refp and refn} 3300 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 950 0 0 {name=CDP model=cap_mim_m3_1 W=1 L=1 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 3320 920 0 1 {name=l253 lab=inp}
C {devices/lab_pin.sym} 3320 980 0 1 {name=l254 lab=dummy_p}
T {15 units} 3380 990 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 800 0 0 {name=MDUMP L=0.35 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3340 830 0 1 {name=l255 lab=dummy_p}
C {devices/lab_pin.sym} 3300 800 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 3340 770 0 1 {name=l257 lab=vtl}
C {devices/lab_pin.sym} 3340 800 0 1 {name=l258 lab=vth}
T {as wide as the bit switches} 3380 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 950 0 0 {name=CDN model=cap_mim_m3_1 W=1 L=1 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 3720 920 0 1 {name=l259 lab=inn}
C {devices/lab_pin.sym} 3720 980 0 1 {name=l260 lab=dummy_n}
T {15 units} 3780 990 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 800 0 0 {name=MDUMN L=0.35 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3740 830 0 1 {name=l261 lab=dummy_n}
C {devices/lab_pin.sym} 3700 800 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 3740 770 0 1 {name=l263 lab=vtl}
C {devices/lab_pin.sym} 3740 800 0 1 {name=l264 lab=vth}
T {Estimated wire loads} -40 420 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 560 0 0 {name=CW1 value=1f}
C {devices/lab_pin.sym} 0 530 0 1 {name=l265 lab=inp}
C {devices/lab_pin.sym} 0 590 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 160 560 0 0 {name=CW2 value=1f}
C {devices/lab_pin.sym} 160 530 0 1 {name=l267 lab=inn}
C {devices/lab_pin.sym} 160 590 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 320 560 0 0 {name=CW3 value=1f}
C {devices/lab_pin.sym} 320 530 0 1 {name=l269 lab=refp}
C {devices/lab_pin.sym} 320 590 0 1 {name=l270 lab=vss}
C {devices/capa.sym} 480 560 0 0 {name=CW4 value=1f}
C {devices/lab_pin.sym} 480 530 0 1 {name=l271 lab=refn}
C {devices/lab_pin.sym} 480 590 0 1 {name=l272 lab=vss}
C {devices/capa.sym} 640 560 0 0 {name=CW5 value=1f}
C {devices/lab_pin.sym} 640 530 0 1 {name=l273 lab=latch_p}
C {devices/lab_pin.sym} 640 590 0 1 {name=l274 lab=vss}
C {devices/capa.sym} 800 560 0 0 {name=CW6 value=1f}
C {devices/lab_pin.sym} 800 530 0 1 {name=l275 lab=latch_n}
C {devices/lab_pin.sym} 800 590 0 1 {name=l276 lab=vss}
C {devices/capa.sym} 960 560 0 0 {name=CW7 value=0.5f}
C {devices/lab_pin.sym} 960 530 0 1 {name=l277 lab=integ_p}
C {devices/lab_pin.sym} 960 590 0 1 {name=l278 lab=vss}
C {devices/capa.sym} 1120 560 0 0 {name=CW8 value=0.5f}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l279 lab=integ_n}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 1280 560 0 0 {name=CW9 value=2f}
C {devices/lab_pin.sym} 1280 530 0 1 {name=l281 lab=clk}
C {devices/lab_pin.sym} 1280 590 0 1 {name=l282 lab=vss}
C {devices/capa.sym} 1440 560 0 0 {name=CW10 value=2f}
C {devices/lab_pin.sym} 1440 530 0 1 {name=l283 lab=rail_p}
C {devices/lab_pin.sym} 1440 590 0 1 {name=l284 lab=vss}
C {devices/capa.sym} 1600 560 0 0 {name=CW11 value=2f}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l285 lab=rail_n}
C {devices/lab_pin.sym} 1600 590 0 1 {name=l286 lab=vss}
