v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=lp}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=ln}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=pos}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=posb}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=neg}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=negb}
C {devices/iopin.sym} -600 -280 0 0 {name=p9 lab=bp}
C {devices/iopin.sym} -600 -240 0 0 {name=p10 lab=bn}
T {Line switches} -40 -190 0 0 0.3 0.3 {}
T {lp is above vcm and ln below it, so each switch is one device. The NMOS sits in a p-well tied to ln and the PMOS in an n-well tied to lp, so neither sees body effect.} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=MPP L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 lab=lp}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l2 lab=bp}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l3 lab=posb}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l4 lab=lp}
T {on-resistance equal to the NMOS, 0.6 ns settling} -40 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -40 0 0 {name=MPN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l5 lab=bn}
C {devices/lab_pin.sym} 300 -10 0 1 {name=l6 lab=ln}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l7 lab=pos}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l8 lab=ln}
T {on-resistance equal to the PMOS} 240 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -40 0 0 {name=MNP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l9 lab=bp}
C {devices/lab_pin.sym} 580 -10 0 1 {name=l10 lab=ln}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l11 lab=neg}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l12 lab=ln}
T {on-resistance equal to the PMOS} 520 5 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -40 0 0 {name=MNN L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l13 lab=lp}
C {devices/lab_pin.sym} 860 -10 0 1 {name=l14 lab=bn}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l15 lab=negb}
C {devices/lab_pin.sym} 860 -40 0 1 {name=l16 lab=lp}
T {on-resistance equal to the NMOS, 0.6 ns settling} 800 5 0 0 0.16 0.16 {}
