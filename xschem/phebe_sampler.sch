v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=vip}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=vin}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=tp}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=tn}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=bp}
C {devices/iopin.sym} -600 -280 0 0 {name=p9 lab=bn}
C {devices/iopin.sym} -600 -240 0 0 {name=p10 lab=cip}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=cin}
C {devices/iopin.sym} -600 -160 0 0 {name=p12 lab=crp}
C {devices/iopin.sym} -600 -120 0 0 {name=p13 lab=crn}
C {devices/ipin.sym} -600 -80 0 0 {name=p14 lab=sig_trk}
C {devices/ipin.sym} -600 -40 0 0 {name=p15 lab=sig_trkb}
C {devices/ipin.sym} -600 0 0 0 {name=p16 lab=cal_trk}
C {devices/ipin.sym} -600 40 0 0 {name=p17 lab=cal_trkb}
C {devices/ipin.sym} -600 80 0 0 {name=p18 lab=thr_trk}
C {devices/ipin.sym} -600 120 0 0 {name=p19 lab=thr_trkb}
C {devices/ipin.sym} -600 160 0 0 {name=p20 lab=top}
C {devices/ipin.sym} -600 200 0 0 {name=p21 lab=hold}
C {devices/ipin.sym} -600 240 0 0 {name=p22 lab=vcm_on}
C {devices/ipin.sym} -600 280 0 0 {name=p23 lab=straight}
C {devices/ipin.sym} -600 320 0 0 {name=p24 lab=crossed}
C {devices/ipin.sym} -600 360 0 0 {name=p25 lab=thr_fold}
T {Signal pair} -40 -190 0 0 0.3 0.3 {}
T {The input PMOS stay low-Vt. At ss_cold a standard-Vt PMOS of L = 0.15 um passes 3 uS per um at 1.0 V against 70 uS for low-Vt at L = 0.35 um, so it would need several times the gate area.} -40 -290 0 0 0.2 0.2 {}
T {Every NMOS that passes vcm sits in an isolated p-well tied to vcm. With its body at vss such a switch is nearly off at ss_cold (37 kohm um). A top plate far below vcm forward-biases its p-well a little, which sets the droop at ff_hot.} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=MINP L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=bp}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l2 lab=vip}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=sig_trk}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l4 lab=vss}
T {low half and vcm, less gate than P for it} -40 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -40 0 0 {name=MIPP L=0.35 W=54 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l5 lab=vip}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l6 lab=bp}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l7 lab=sig_trkb}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l8 lab=vdd}
T {high half, 147 ps at ss_cold at 1.0 V} 240 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -40 0 0 {name=MCNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l9 lab=tp}
C {devices/lab_pin.sym} 580 -10 0 1 {name=l10 lab=bp}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l11 lab=cal_trk}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l12 lab=vss}
T {as the threshold pair's input} 520 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -40 0 0 {name=MCPP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l14 lab=bp}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l15 lab=cal_trkb}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l16 lab=vdd}
T {as the threshold pair's input} 800 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -40 0 0 {name=MVP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l17 lab=bp}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l18 lab=vcm}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l19 lab=vcm_on}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l20 lab=vcm}
T {settled before stage 3 fires} 1080 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -40 0 0 {name=CSP model=cap_mim_m3_1 W=1 L=1 MF=60 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l21 lab=sig_top_p}
C {devices/lab_pin.sym} 1400 -10 0 1 {name=l22 lab=bp}
T {60 cells, g over 0.5 at ff_hot} 1360 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MTP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l23 lab=sig_top_p}
C {devices/lab_pin.sym} 20 210 0 1 {name=l24 lab=vcm}
C {devices/lab_pin.sym} -20 180 0 0 {name=l25 lab=top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l26 lab=vcm}
T {common mode only} -40 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 180 0 0 {name=MINN L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 150 0 1 {name=l27 lab=bn}
C {devices/lab_pin.sym} 300 210 0 1 {name=l28 lab=vin}
C {devices/lab_pin.sym} 260 180 0 0 {name=l29 lab=sig_trk}
C {devices/lab_pin.sym} 300 180 0 1 {name=l30 lab=vss}
T {low half and vcm, less gate than P for it} 240 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 180 0 0 {name=MIPN L=0.35 W=54 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 1 {name=l31 lab=vin}
C {devices/lab_pin.sym} 580 210 0 1 {name=l32 lab=bn}
C {devices/lab_pin.sym} 540 180 0 0 {name=l33 lab=sig_trkb}
C {devices/lab_pin.sym} 580 180 0 1 {name=l34 lab=vdd}
T {high half, 147 ps at ss_cold at 1.0 V} 520 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 180 0 0 {name=MCNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 150 0 1 {name=l35 lab=tn}
C {devices/lab_pin.sym} 860 210 0 1 {name=l36 lab=bn}
C {devices/lab_pin.sym} 820 180 0 0 {name=l37 lab=cal_trk}
C {devices/lab_pin.sym} 860 180 0 1 {name=l38 lab=vss}
T {as the threshold pair's input} 800 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 180 0 0 {name=MCPN L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l39 lab=tn}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l40 lab=bn}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l41 lab=cal_trkb}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l42 lab=vdd}
T {as the threshold pair's input} 1080 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 180 0 0 {name=MVN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l43 lab=bn}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l44 lab=vcm}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l45 lab=vcm_on}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l46 lab=vcm}
T {settled before stage 3 fires} 1360 225 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CSN model=cap_mim_m3_1 W=1 L=1 MF=60 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l47 lab=sig_top_n}
C {devices/lab_pin.sym} 0 430 0 1 {name=l48 lab=bn}
T {60 cells, g over 0.5 at ff_hot} -40 445 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 400 0 0 {name=MTN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l49 lab=sig_top_n}
C {devices/lab_pin.sym} 300 430 0 1 {name=l50 lab=vcm}
C {devices/lab_pin.sym} 260 400 0 0 {name=l51 lab=top}
C {devices/lab_pin.sym} 300 400 0 1 {name=l52 lab=vcm}
T {common mode only} 240 445 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 400 0 0 {name=MSHORT L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 1 {name=l53 lab=sig_top_p}
C {devices/lab_pin.sym} 580 430 0 1 {name=l54 lab=sig_top_n}
C {devices/lab_pin.sym} 540 400 0 0 {name=l55 lab=top}
C {devices/lab_pin.sym} 580 400 0 1 {name=l56 lab=vcm}
T {differential tracking, shares charge alike} 520 445 0 0 0.16 0.16 {}
T {Signal fold} -40 630 0 0 0.3 0.3 {}
T {The top plate carries the inverted sample, so straight connects each comparator input to the opposite plate.} -40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MSTP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 lab=cip}
C {devices/lab_pin.sym} 20 810 0 1 {name=l58 lab=sig_top_n}
C {devices/lab_pin.sym} -20 780 0 0 {name=l59 lab=straight}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 lab=vcm}
T {passes vcm +-60 mV at ss_cold} -40 825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 780 0 0 {name=MSTN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 750 0 1 {name=l61 lab=cin}
C {devices/lab_pin.sym} 300 810 0 1 {name=l62 lab=sig_top_p}
C {devices/lab_pin.sym} 260 780 0 0 {name=l63 lab=straight}
C {devices/lab_pin.sym} 300 780 0 1 {name=l64 lab=vcm}
T {passes vcm +-60 mV at ss_cold} 240 825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 780 0 0 {name=MXP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 750 0 1 {name=l65 lab=cip}
C {devices/lab_pin.sym} 580 810 0 1 {name=l66 lab=sig_top_p}
C {devices/lab_pin.sym} 540 780 0 0 {name=l67 lab=crossed}
C {devices/lab_pin.sym} 580 780 0 1 {name=l68 lab=vcm}
T {as straight} 520 825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 780 0 0 {name=MXN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 1 {name=l69 lab=cin}
C {devices/lab_pin.sym} 860 810 0 1 {name=l70 lab=sig_top_n}
C {devices/lab_pin.sym} 820 780 0 0 {name=l71 lab=crossed}
C {devices/lab_pin.sym} 860 780 0 1 {name=l72 lab=vcm}
T {as straight} 800 825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 780 0 0 {name=MRCP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 1140 810 0 1 {name=l74 lab=cip}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l75 lab=top}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l76 lab=vcm}
T {reset during tracking} 1080 825 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 780 0 0 {name=MRCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l78 lab=cin}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l79 lab=top}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l80 lab=vcm}
T {reset during tracking} 1360 825 0 0 0.16 0.16 {}
T {Threshold pair, a copy of the signal pair} -40 1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MTNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l81 lab=tp}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l82 lab=thr_bottom_p}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l83 lab=thr_trk}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l84 lab=vss}
T {sized for the signal pair's gain} -40 1165 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1120 0 0 {name=MTPP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1090 0 1 {name=l85 lab=tp}
C {devices/lab_pin.sym} 300 1150 0 1 {name=l86 lab=thr_bottom_p}
C {devices/lab_pin.sym} 260 1120 0 0 {name=l87 lab=thr_trkb}
C {devices/lab_pin.sym} 300 1120 0 1 {name=l88 lab=vdd}
T {sized for the signal pair's gain} 240 1165 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1120 0 0 {name=MHP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1090 0 1 {name=l89 lab=thr_bottom_p}
C {devices/lab_pin.sym} 580 1150 0 1 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l91 lab=hold}
C {devices/lab_pin.sym} 580 1120 0 1 {name=l92 lab=vcm}
T {as the signal pair's vcm switch} 520 1165 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1120 0 0 {name=CTP model=cap_mim_m3_1 W=1 L=1 MF=60 spiceprefix=X}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l93 lab=thr_top_p}
C {devices/lab_pin.sym} 840 1150 0 1 {name=l94 lab=thr_bottom_p}
T {as the signal pair} 800 1165 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1120 0 0 {name=MTTP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1090 0 1 {name=l95 lab=thr_top_p}
C {devices/lab_pin.sym} 1140 1150 0 1 {name=l96 lab=vcm}
C {devices/lab_pin.sym} 1100 1120 0 0 {name=l97 lab=top}
C {devices/lab_pin.sym} 1140 1120 0 1 {name=l98 lab=vcm}
T {as the signal pair} 1080 1165 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1120 0 0 {name=MTNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l99 lab=tn}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l100 lab=thr_bottom_n}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l101 lab=thr_trk}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l102 lab=vss}
T {sized for the signal pair's gain} 1360 1165 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1340 0 0 {name=MTPN L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l103 lab=tn}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l104 lab=thr_bottom_n}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l105 lab=thr_trkb}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l106 lab=vdd}
T {sized for the signal pair's gain} -40 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1340 0 0 {name=MHN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1310 0 1 {name=l107 lab=thr_bottom_n}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l108 lab=vcm}
C {devices/lab_pin.sym} 260 1340 0 0 {name=l109 lab=hold}
C {devices/lab_pin.sym} 300 1340 0 1 {name=l110 lab=vcm}
T {as the signal pair's vcm switch} 240 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1340 0 0 {name=CTN model=cap_mim_m3_1 W=1 L=1 MF=60 spiceprefix=X}
C {devices/lab_pin.sym} 560 1310 0 1 {name=l111 lab=thr_top_n}
C {devices/lab_pin.sym} 560 1370 0 1 {name=l112 lab=thr_bottom_n}
T {as the signal pair} 520 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1340 0 0 {name=MTTN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l113 lab=thr_top_n}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l114 lab=vcm}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l115 lab=top}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l116 lab=vcm}
T {as the signal pair} 800 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1340 0 0 {name=MTSHORT L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1310 0 1 {name=l117 lab=thr_top_p}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=l118 lab=thr_top_n}
C {devices/lab_pin.sym} 1100 1340 0 0 {name=l119 lab=top}
C {devices/lab_pin.sym} 1140 1340 0 1 {name=l120 lab=vcm}
T {as the signal pair} 1080 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1340 0 0 {name=MFP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l121 lab=crp}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l122 lab=thr_top_n}
C {devices/lab_pin.sym} 1380 1340 0 0 {name=l123 lab=thr_fold}
C {devices/lab_pin.sym} 1420 1340 0 1 {name=l124 lab=vcm}
T {straight copy} 1360 1385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=MFN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l125 lab=crn}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l126 lab=thr_top_p}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l127 lab=thr_fold}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l128 lab=vcm}
T {straight copy} -40 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 1560 0 0 {name=MDP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l129 lab=crp}
C {devices/lab_pin.sym} 300 1590 0 1 {name=l130 lab=thr_top_p}
C {devices/lab_pin.sym} 260 1560 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 300 1560 0 1 {name=l132 lab=vcm}
T {crossed copy, off} 240 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1560 0 0 {name=MDN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1530 0 1 {name=l133 lab=crn}
C {devices/lab_pin.sym} 580 1590 0 1 {name=l134 lab=thr_top_n}
C {devices/lab_pin.sym} 540 1560 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 580 1560 0 1 {name=l136 lab=vcm}
T {crossed copy, off} 520 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1560 0 0 {name=MRRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l138 lab=crp}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l139 lab=top}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l140 lab=vcm}
T {as the signal pair} 800 1605 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1560 0 0 {name=MRRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 1140 1590 0 1 {name=l142 lab=crn}
C {devices/lab_pin.sym} 1100 1560 0 0 {name=l143 lab=top}
C {devices/lab_pin.sym} 1140 1560 0 1 {name=l144 lab=vcm}
T {as the signal pair} 1080 1605 0 0 0.16 0.16 {}
T {Estimated wire loads} -40 1790 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1900 0 0 {name=CW1 value=3f}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l145 lab=bp}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l146 lab=vss}
C {devices/capa.sym} 280 1900 0 0 {name=CW2 value=3f}
C {devices/lab_pin.sym} 280 1870 0 1 {name=l147 lab=bn}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l148 lab=vss}
C {devices/capa.sym} 560 1900 0 0 {name=CW3 value=3f}
C {devices/lab_pin.sym} 560 1870 0 1 {name=l149 lab=thr_bottom_p}
C {devices/lab_pin.sym} 560 1930 0 1 {name=l150 lab=vss}
C {devices/capa.sym} 840 1900 0 0 {name=CW4 value=3f}
C {devices/lab_pin.sym} 840 1870 0 1 {name=l151 lab=thr_bottom_n}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l152 lab=vss}
C {devices/capa.sym} 1120 1900 0 0 {name=CW5 value=2f}
C {devices/lab_pin.sym} 1120 1870 0 1 {name=l153 lab=sig_top_p}
C {devices/lab_pin.sym} 1120 1930 0 1 {name=l154 lab=vss}
C {devices/capa.sym} 1400 1900 0 0 {name=CW6 value=2f}
C {devices/lab_pin.sym} 1400 1870 0 1 {name=l155 lab=sig_top_n}
C {devices/lab_pin.sym} 1400 1930 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 0 2120 0 0 {name=CW7 value=2f}
C {devices/lab_pin.sym} 0 2090 0 1 {name=l157 lab=thr_top_p}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l158 lab=vss}
C {devices/capa.sym} 280 2120 0 0 {name=CW8 value=2f}
C {devices/lab_pin.sym} 280 2090 0 1 {name=l159 lab=thr_top_n}
C {devices/lab_pin.sym} 280 2150 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 560 2120 0 0 {name=CW9 value=2f}
C {devices/lab_pin.sym} 560 2090 0 1 {name=l161 lab=cip}
C {devices/lab_pin.sym} 560 2150 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 840 2120 0 0 {name=CW10 value=2f}
C {devices/lab_pin.sym} 840 2090 0 1 {name=l163 lab=cin}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 1120 2120 0 0 {name=CW11 value=2f}
C {devices/lab_pin.sym} 1120 2090 0 1 {name=l165 lab=crp}
C {devices/lab_pin.sym} 1120 2150 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 1400 2120 0 0 {name=CW12 value=2f}
C {devices/lab_pin.sym} 1400 2090 0 1 {name=l167 lab=crn}
C {devices/lab_pin.sym} 1400 2150 0 1 {name=l168 lab=vss}
