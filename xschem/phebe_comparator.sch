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
T {Kickback neutralizers} -40 710 0 0 0.3 0.3 {}
T {Each input also drives an NMOS whose source and drain are clk. Its channel vanishes as clk rises and returns the charge that the input pair draws as the tail falls, which keeps the kickback from reaching the bottom plates.} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MKSP L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l53 lab=clk}
C {devices/lab_pin.sym} 20 890 0 1 {name=l54 lab=clk}
C {devices/lab_pin.sym} -20 860 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 20 860 0 1 {name=l56 lab=vss}
T {half the input device, cancels at tt} -40 905 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 860 0 0 {name=MKRN L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 830 0 1 {name=l57 lab=clk}
C {devices/lab_pin.sym} 300 890 0 1 {name=l58 lab=clk}
C {devices/lab_pin.sym} 260 860 0 0 {name=l59 lab=refn}
C {devices/lab_pin.sym} 300 860 0 1 {name=l60 lab=vss}
T {half the input device, cancels at tt} 240 905 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 860 0 0 {name=MKRP L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 830 0 1 {name=l61 lab=clk}
C {devices/lab_pin.sym} 580 890 0 1 {name=l62 lab=clk}
C {devices/lab_pin.sym} 540 860 0 0 {name=l63 lab=refp}
C {devices/lab_pin.sym} 580 860 0 1 {name=l64 lab=vss}
T {half the input device, cancels at tt} 520 905 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 860 0 0 {name=MKSN L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l65 lab=clk}
C {devices/lab_pin.sym} 860 890 0 1 {name=l66 lab=clk}
C {devices/lab_pin.sym} 820 860 0 0 {name=l67 lab=inn}
C {devices/lab_pin.sym} 860 860 0 1 {name=l68 lab=vss}
T {half the input device, cancels at tt} 800 905 0 0 0.16 0.16 {}
T {Output buffers} -40 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBPP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l70 lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l71 lab=latch_p}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l72 lab=vdd}
T {three gates and wire} -40 1245 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1200 0 0 {name=MBNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l75 lab=latch_p}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l76 lab=vss}
T {three gates and wire} 240 1245 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MBPN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l78 lab=outn}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l79 lab=latch_n}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l80 lab=vdd}
T {three gates and wire} 520 1245 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MBNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l83 lab=latch_n}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l84 lab=vss}
T {three gates and wire} 800 1245 0 0 0.16 0.16 {}
T {Trim rails} -40 1430 0 0 0.3 0.3 {}
T {vtl and vth are ladder taps near vss, 50 mV apart, so every trim switch is an NMOS with full gate drive. The plates of refp and refn step in opposite directions, which keeps the step the same whichever side of vcm the reference inputs sit.} -40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=MSBP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l86 lab=step_b}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l87 lab=step}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l88 lab=vdd}
T {two gates} -40 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1580 0 0 {name=MSBN L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l89 lab=step_b}
C {devices/lab_pin.sym} 300 1610 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 260 1580 0 0 {name=l91 lab=step}
C {devices/lab_pin.sym} 300 1580 0 1 {name=l92 lab=vss}
T {two gates} 240 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1580 0 0 {name=MTBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1550 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 580 1610 0 1 {name=l94 lab=ts_b}
C {devices/lab_pin.sym} 540 1580 0 0 {name=l95 lab=ts}
C {devices/lab_pin.sym} 580 1580 0 1 {name=l96 lab=vdd}
T {static} 520 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1580 0 0 {name=MTBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l97 lab=ts_b}
C {devices/lab_pin.sym} 860 1610 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l99 lab=ts}
C {devices/lab_pin.sym} 860 1580 0 1 {name=l100 lab=vss}
T {static} 800 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1580 0 0 {name=MUPH L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1550 0 1 {name=l101 lab=rise}
C {devices/lab_pin.sym} 1140 1610 0 1 {name=l102 lab=vth}
C {devices/lab_pin.sym} 1100 1580 0 0 {name=l103 lab=step_b}
C {devices/lab_pin.sym} 1140 1580 0 1 {name=l104 lab=vss}
T {both rails in 0.2 ns at ss_cold} 1080 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1580 0 0 {name=MUPL L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l105 lab=rise}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l106 lab=vtl}
C {devices/lab_pin.sym} 1380 1580 0 0 {name=l107 lab=step}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l108 lab=vss}
T {both rails in 0.2 ns at ss_cold} 1360 1625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDNH L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l109 lab=fall}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l110 lab=vth}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l111 lab=step}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l112 lab=vss}
T {both rails in 0.2 ns at ss_cold} -40 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1800 0 0 {name=MDNL L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 1 {name=l113 lab=fall}
C {devices/lab_pin.sym} 300 1830 0 1 {name=l114 lab=vtl}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l115 lab=step_b}
C {devices/lab_pin.sym} 300 1800 0 1 {name=l116 lab=vss}
T {both rails in 0.2 ns at ss_cold} 240 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1800 0 0 {name=MSPU L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1770 0 1 {name=l117 lab=rail_p}
C {devices/lab_pin.sym} 580 1830 0 1 {name=l118 lab=rise}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l119 lab=ts}
C {devices/lab_pin.sym} 580 1800 0 1 {name=l120 lab=vss}
T {refp plates rise for ts} 520 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=MSPD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l121 lab=rail_p}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l122 lab=fall}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l123 lab=ts_b}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l124 lab=vss}
T {refp plates fall otherwise} 800 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MSNU L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1770 0 1 {name=l125 lab=rail_n}
C {devices/lab_pin.sym} 1140 1830 0 1 {name=l126 lab=rise}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l127 lab=ts_b}
C {devices/lab_pin.sym} 1140 1800 0 1 {name=l128 lab=vss}
T {refn plates rise otherwise} 1080 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MSND L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l129 lab=rail_n}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l130 lab=fall}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l131 lab=ts}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l132 lab=vss}
T {refn plates fall for ts} 1360 1845 0 0 0.16 0.16 {}
T {Trim arrays on refp and refn} -40 2030 0 0 0.3 0.3 {}
T {A selected plate follows its rail and the others stay at vtl. The unit is one cell of the sampling array.} -40 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2180 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l134 lab=tm0_b}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l135 lab=tm0}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l136 lab=vdd}
T {static} -40 2225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2180 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2150 0 1 {name=l137 lab=tm0_b}
C {devices/lab_pin.sym} 300 2210 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 260 2180 0 0 {name=l139 lab=tm0}
C {devices/lab_pin.sym} 300 2180 0 1 {name=l140 lab=vss}
T {static} 240 2225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2180 0 0 {name=MONP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2150 0 1 {name=l141 lab=plate_p0}
C {devices/lab_pin.sym} 580 2210 0 1 {name=l142 lab=rail_p}
C {devices/lab_pin.sym} 540 2180 0 0 {name=l143 lab=tm0}
C {devices/lab_pin.sym} 580 2180 0 1 {name=l144 lab=vss}
T {1 cell in 20 ps} 520 2225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2180 0 0 {name=MOFFP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l145 lab=plate_p0}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l146 lab=vtl}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l147 lab=tm0_b}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l148 lab=vss}
T {1 cell in 30 ps} 800 2225 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 2180 0 0 {name=CTP0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2150 0 1 {name=l149 lab=refp}
C {devices/lab_pin.sym} 1120 2210 0 1 {name=l150 lab=plate_p0}
T {1 cell, one draw} 1080 2225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2180 0 0 {name=MONN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2150 0 1 {name=l151 lab=plate_n0}
C {devices/lab_pin.sym} 1420 2210 0 1 {name=l152 lab=rail_n}
C {devices/lab_pin.sym} 1380 2180 0 0 {name=l153 lab=tm0}
C {devices/lab_pin.sym} 1420 2180 0 1 {name=l154 lab=vss}
T {1 cell in 20 ps} 1360 2225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MOFFN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l155 lab=plate_n0}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l156 lab=vtl}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l157 lab=tm0_b}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l158 lab=vss}
T {1 cell in 30 ps} -40 2445 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 2400 0 0 {name=CTN0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l159 lab=refn}
C {devices/lab_pin.sym} 280 2430 0 1 {name=l160 lab=plate_n0}
T {1 cell, one draw} 240 2445 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2400 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2370 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 580 2430 0 1 {name=l162 lab=tm1_b}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l163 lab=tm1}
C {devices/lab_pin.sym} 580 2400 0 1 {name=l164 lab=vdd}
T {static} 520 2445 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l165 lab=tm1_b}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l167 lab=tm1}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l168 lab=vss}
T {static} 800 2445 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2400 0 0 {name=MONP1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2370 0 1 {name=l169 lab=plate_p1}
C {devices/lab_pin.sym} 1140 2430 0 1 {name=l170 lab=rail_p}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l171 lab=tm1}
C {devices/lab_pin.sym} 1140 2400 0 1 {name=l172 lab=vss}
T {2 cells in 20 ps} 1080 2445 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=MOFFP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l173 lab=plate_p1}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l174 lab=vtl}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l175 lab=tm1_b}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l176 lab=vss}
T {2 cells in 30 ps} 1360 2445 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2620 0 0 {name=CTP1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l177 lab=refp}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l178 lab=plate_p1}
T {2 cells, one draw} -40 2665 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2620 0 0 {name=MONN1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2590 0 1 {name=l179 lab=plate_n1}
C {devices/lab_pin.sym} 300 2650 0 1 {name=l180 lab=rail_n}
C {devices/lab_pin.sym} 260 2620 0 0 {name=l181 lab=tm1}
C {devices/lab_pin.sym} 300 2620 0 1 {name=l182 lab=vss}
T {2 cells in 20 ps} 240 2665 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2620 0 0 {name=MOFFN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2590 0 1 {name=l183 lab=plate_n1}
C {devices/lab_pin.sym} 580 2650 0 1 {name=l184 lab=vtl}
C {devices/lab_pin.sym} 540 2620 0 0 {name=l185 lab=tm1_b}
C {devices/lab_pin.sym} 580 2620 0 1 {name=l186 lab=vss}
T {2 cells in 30 ps} 520 2665 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2620 0 0 {name=CTN1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 840 2590 0 1 {name=l187 lab=refn}
C {devices/lab_pin.sym} 840 2650 0 1 {name=l188 lab=plate_n1}
T {2 cells, one draw} 800 2665 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2620 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2590 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1140 2650 0 1 {name=l190 lab=tm2_b}
C {devices/lab_pin.sym} 1100 2620 0 0 {name=l191 lab=tm2}
C {devices/lab_pin.sym} 1140 2620 0 1 {name=l192 lab=vdd}
T {static} 1080 2665 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2620 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2590 0 1 {name=l193 lab=tm2_b}
C {devices/lab_pin.sym} 1420 2650 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1380 2620 0 0 {name=l195 lab=tm2}
C {devices/lab_pin.sym} 1420 2620 0 1 {name=l196 lab=vss}
T {static} 1360 2665 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=MONP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l197 lab=plate_p2}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l198 lab=rail_p}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l199 lab=tm2}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l200 lab=vss}
T {4 cells in 20 ps} -40 2885 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2840 0 0 {name=MOFFP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 2810 0 1 {name=l201 lab=plate_p2}
C {devices/lab_pin.sym} 300 2870 0 1 {name=l202 lab=vtl}
C {devices/lab_pin.sym} 260 2840 0 0 {name=l203 lab=tm2_b}
C {devices/lab_pin.sym} 300 2840 0 1 {name=l204 lab=vss}
T {4 cells in 30 ps} 240 2885 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2840 0 0 {name=CTP2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 560 2810 0 1 {name=l205 lab=refp}
C {devices/lab_pin.sym} 560 2870 0 1 {name=l206 lab=plate_p2}
T {4 cells, one draw} 520 2885 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2840 0 0 {name=MONN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2810 0 1 {name=l207 lab=plate_n2}
C {devices/lab_pin.sym} 860 2870 0 1 {name=l208 lab=rail_n}
C {devices/lab_pin.sym} 820 2840 0 0 {name=l209 lab=tm2}
C {devices/lab_pin.sym} 860 2840 0 1 {name=l210 lab=vss}
T {4 cells in 20 ps} 800 2885 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2840 0 0 {name=MOFFN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2810 0 1 {name=l211 lab=plate_n2}
C {devices/lab_pin.sym} 1140 2870 0 1 {name=l212 lab=vtl}
C {devices/lab_pin.sym} 1100 2840 0 0 {name=l213 lab=tm2_b}
C {devices/lab_pin.sym} 1140 2840 0 1 {name=l214 lab=vss}
T {4 cells in 30 ps} 1080 2885 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2840 0 0 {name=CTN2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2810 0 1 {name=l215 lab=refn}
C {devices/lab_pin.sym} 1400 2870 0 1 {name=l216 lab=plate_n2}
T {4 cells, one draw} 1360 2885 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3060 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l218 lab=tm3_b}
C {devices/lab_pin.sym} -20 3060 0 0 {name=l219 lab=tm3}
C {devices/lab_pin.sym} 20 3060 0 1 {name=l220 lab=vdd}
T {static} -40 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 3060 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 3030 0 1 {name=l221 lab=tm3_b}
C {devices/lab_pin.sym} 300 3090 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 260 3060 0 0 {name=l223 lab=tm3}
C {devices/lab_pin.sym} 300 3060 0 1 {name=l224 lab=vss}
T {static} 240 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3060 0 0 {name=MONP3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3030 0 1 {name=l225 lab=plate_p3}
C {devices/lab_pin.sym} 580 3090 0 1 {name=l226 lab=rail_p}
C {devices/lab_pin.sym} 540 3060 0 0 {name=l227 lab=tm3}
C {devices/lab_pin.sym} 580 3060 0 1 {name=l228 lab=vss}
T {8 cells in 20 ps} 520 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3060 0 0 {name=MOFFP3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3030 0 1 {name=l229 lab=plate_p3}
C {devices/lab_pin.sym} 860 3090 0 1 {name=l230 lab=vtl}
C {devices/lab_pin.sym} 820 3060 0 0 {name=l231 lab=tm3_b}
C {devices/lab_pin.sym} 860 3060 0 1 {name=l232 lab=vss}
T {8 cells in 30 ps} 800 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 3060 0 0 {name=CTP3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3030 0 1 {name=l233 lab=refp}
C {devices/lab_pin.sym} 1120 3090 0 1 {name=l234 lab=plate_p3}
T {8 cells, one draw} 1080 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3060 0 0 {name=MONN3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l235 lab=plate_n3}
C {devices/lab_pin.sym} 1420 3090 0 1 {name=l236 lab=rail_n}
C {devices/lab_pin.sym} 1380 3060 0 0 {name=l237 lab=tm3}
C {devices/lab_pin.sym} 1420 3060 0 1 {name=l238 lab=vss}
T {8 cells in 20 ps} 1360 3105 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3280 0 0 {name=MOFFN3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l239 lab=plate_n3}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l240 lab=vtl}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l241 lab=tm3_b}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l242 lab=vss}
T {8 cells in 30 ps} -40 3325 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 3280 0 0 {name=CTN3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3250 0 1 {name=l243 lab=refn}
C {devices/lab_pin.sym} 280 3310 0 1 {name=l244 lab=plate_n3}
T {8 cells, one draw} 240 3325 0 0 0.16 0.16 {}
T {Dummies} -40 3510 0 0 0.3 0.3 {}
T {inp and inn carry 15 cells each to vtl, so all four inputs load their top plates alike.} -40 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3660 0 0 {name=CDP model=cap_mim_m3_1 W=1 L=1 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l245 lab=inp}
C {devices/lab_pin.sym} 0 3690 0 1 {name=l246 lab=vtl}
T {15 cells} -40 3705 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 3660 0 0 {name=CDN model=cap_mim_m3_1 W=1 L=1 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 280 3630 0 1 {name=l247 lab=inn}
C {devices/lab_pin.sym} 280 3690 0 1 {name=l248 lab=vtl}
T {15 cells} 240 3705 0 0 0.16 0.16 {}
T {Estimated wire loads} -40 3890 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4000 0 0 {name=CW1 value=1f}
C {devices/lab_pin.sym} 0 3970 0 1 {name=l249 lab=inp}
C {devices/lab_pin.sym} 0 4030 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 280 4000 0 0 {name=CW2 value=1f}
C {devices/lab_pin.sym} 280 3970 0 1 {name=l251 lab=inn}
C {devices/lab_pin.sym} 280 4030 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 560 4000 0 0 {name=CW3 value=1f}
C {devices/lab_pin.sym} 560 3970 0 1 {name=l253 lab=refp}
C {devices/lab_pin.sym} 560 4030 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 840 4000 0 0 {name=CW4 value=1f}
C {devices/lab_pin.sym} 840 3970 0 1 {name=l255 lab=refn}
C {devices/lab_pin.sym} 840 4030 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 1120 4000 0 0 {name=CW5 value=1f}
C {devices/lab_pin.sym} 1120 3970 0 1 {name=l257 lab=latch_p}
C {devices/lab_pin.sym} 1120 4030 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 1400 4000 0 0 {name=CW6 value=1f}
C {devices/lab_pin.sym} 1400 3970 0 1 {name=l259 lab=latch_n}
C {devices/lab_pin.sym} 1400 4030 0 1 {name=l260 lab=vss}
C {devices/capa.sym} 0 4220 0 0 {name=CW7 value=0.5f}
C {devices/lab_pin.sym} 0 4190 0 1 {name=l261 lab=integ_p}
C {devices/lab_pin.sym} 0 4250 0 1 {name=l262 lab=vss}
C {devices/capa.sym} 280 4220 0 0 {name=CW8 value=0.5f}
C {devices/lab_pin.sym} 280 4190 0 1 {name=l263 lab=integ_n}
C {devices/lab_pin.sym} 280 4250 0 1 {name=l264 lab=vss}
C {devices/capa.sym} 560 4220 0 0 {name=CW9 value=2f}
C {devices/lab_pin.sym} 560 4190 0 1 {name=l265 lab=clk}
C {devices/lab_pin.sym} 560 4250 0 1 {name=l266 lab=vss}
C {devices/capa.sym} 840 4220 0 0 {name=CW10 value=2f}
C {devices/lab_pin.sym} 840 4190 0 1 {name=l267 lab=rail_p}
C {devices/lab_pin.sym} 840 4250 0 1 {name=l268 lab=vss}
C {devices/capa.sym} 1120 4220 0 0 {name=CW11 value=2f}
C {devices/lab_pin.sym} 1120 4190 0 1 {name=l269 lab=rail_n}
C {devices/lab_pin.sym} 1120 4250 0 1 {name=l270 lab=vss}
