v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=lop0}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=lop1}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=lop2}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=lop3}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=lon0}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=lon1}
C {devices/ipin.sym} -600 -80 0 0 {name=p9 lab=lon2}
C {devices/ipin.sym} -600 -40 0 0 {name=p10 lab=lon3}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=hip0}
C {devices/ipin.sym} -600 40 0 0 {name=p12 lab=hip1}
C {devices/ipin.sym} -600 80 0 0 {name=p13 lab=hip2}
C {devices/ipin.sym} -600 120 0 0 {name=p14 lab=hip3}
C {devices/ipin.sym} -600 160 0 0 {name=p15 lab=hin0}
C {devices/ipin.sym} -600 200 0 0 {name=p16 lab=hin1}
C {devices/ipin.sym} -600 240 0 0 {name=p17 lab=hin2}
C {devices/ipin.sym} -600 280 0 0 {name=p18 lab=hin3}
C {devices/ipin.sym} -600 320 0 0 {name=p19 lab=pos0}
C {devices/ipin.sym} -600 360 0 0 {name=p20 lab=pos1}
C {devices/ipin.sym} -600 400 0 0 {name=p21 lab=pos2}
C {devices/ipin.sym} -600 440 0 0 {name=p22 lab=pos3}
C {devices/ipin.sym} -600 480 0 0 {name=p23 lab=neg0}
C {devices/ipin.sym} -600 520 0 0 {name=p24 lab=neg1}
C {devices/ipin.sym} -600 560 0 0 {name=p25 lab=neg2}
C {devices/ipin.sym} -600 600 0 0 {name=p26 lab=neg3}
C {devices/opin.sym} -600 640 0 0 {name=p27 lab=lorp}
C {devices/opin.sym} -600 680 0 0 {name=p28 lab=lorn}
C {devices/opin.sym} -600 720 0 0 {name=p29 lab=hirp}
C {devices/opin.sym} -600 760 0 0 {name=p30 lab=hirn}
T {line switches, one row per output} 0 -150 0 0 0.4 0.4 {}
T {lvt transmission gates because lines near vcm leave both devices little drive at ss_cold} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=lop0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=lorp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pos0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=M2 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l5 lab=lop0}
C {devices/lab_pin.sym} 180 30 0 1 {name=l6 lab=lorp}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 lab=pos0b}
C {devices/lab_pin.sym} 180 0 0 1 {name=l8 lab=vdd}
T {line 0, straight} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=lon0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 lab=lorp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=neg0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M4 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l13 lab=lon0}
C {devices/lab_pin.sym} 580 30 0 1 {name=l14 lab=lorp}
C {devices/lab_pin.sym} 540 0 0 0 {name=l15 lab=neg0b}
C {devices/lab_pin.sym} 580 0 0 1 {name=l16 lab=vdd}
T {line 0, swapped} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=lop1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l18 lab=lorp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=pos1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M6 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l21 lab=lop1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l22 lab=lorp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l23 lab=pos1b}
C {devices/lab_pin.sym} 980 0 0 1 {name=l24 lab=vdd}
T {line 1, straight} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=lon1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l26 lab=lorp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=neg1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=M8 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l29 lab=lon1}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l30 lab=lorp}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l31 lab=neg1b}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l32 lab=vdd}
T {line 1, swapped} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l33 lab=lop2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l34 lab=lorp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=pos2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=M10 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l37 lab=lop2}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l38 lab=lorp}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l39 lab=pos2b}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l40 lab=vdd}
T {line 2, straight} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l41 lab=lon2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l42 lab=lorp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 lab=neg2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 0 0 0 {name=M12 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l45 lab=lon2}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l46 lab=lorp}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l47 lab=neg2b}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l48 lab=vdd}
T {line 2, swapped} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l49 lab=lop3}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l50 lab=lorp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l51 lab=pos3}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 0 0 0 {name=M14 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l53 lab=lop3}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l54 lab=lorp}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l55 lab=pos3b}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l56 lab=vdd}
T {line 3, straight} 2360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l57 lab=lon3}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l58 lab=lorp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l59 lab=neg3}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 0 0 0 {name=M16 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -30 0 1 {name=l61 lab=lon3}
C {devices/lab_pin.sym} 2980 30 0 1 {name=l62 lab=lorp}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l63 lab=neg3b}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l64 lab=vdd}
T {line 3, swapped} 2760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M17 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l65 lab=lon0}
C {devices/lab_pin.sym} 20 280 0 1 {name=l66 lab=lorn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l67 lab=pos0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 250 0 0 {name=M18 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 220 0 1 {name=l69 lab=lon0}
C {devices/lab_pin.sym} 180 280 0 1 {name=l70 lab=lorn}
C {devices/lab_pin.sym} 140 250 0 0 {name=l71 lab=pos0b}
C {devices/lab_pin.sym} 180 250 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=M19 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l73 lab=lop0}
C {devices/lab_pin.sym} 420 280 0 1 {name=l74 lab=lorn}
C {devices/lab_pin.sym} 380 250 0 0 {name=l75 lab=neg0}
C {devices/lab_pin.sym} 420 250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 250 0 0 {name=M20 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 1 {name=l77 lab=lop0}
C {devices/lab_pin.sym} 580 280 0 1 {name=l78 lab=lorn}
C {devices/lab_pin.sym} 540 250 0 0 {name=l79 lab=neg0b}
C {devices/lab_pin.sym} 580 250 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M21 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l81 lab=lon1}
C {devices/lab_pin.sym} 820 280 0 1 {name=l82 lab=lorn}
C {devices/lab_pin.sym} 780 250 0 0 {name=l83 lab=pos1}
C {devices/lab_pin.sym} 820 250 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 250 0 0 {name=M22 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 220 0 1 {name=l85 lab=lon1}
C {devices/lab_pin.sym} 980 280 0 1 {name=l86 lab=lorn}
C {devices/lab_pin.sym} 940 250 0 0 {name=l87 lab=pos1b}
C {devices/lab_pin.sym} 980 250 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=M23 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l89 lab=lop1}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l90 lab=lorn}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l91 lab=neg1}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 250 0 0 {name=M24 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l93 lab=lop1}
C {devices/lab_pin.sym} 1380 280 0 1 {name=l94 lab=lorn}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l95 lab=neg1b}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 250 0 0 {name=M25 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l97 lab=lon2}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l98 lab=lorn}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l99 lab=pos2}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 250 0 0 {name=M26 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 220 0 1 {name=l101 lab=lon2}
C {devices/lab_pin.sym} 1780 280 0 1 {name=l102 lab=lorn}
C {devices/lab_pin.sym} 1740 250 0 0 {name=l103 lab=pos2b}
C {devices/lab_pin.sym} 1780 250 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 250 0 0 {name=M27 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l105 lab=lop2}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l106 lab=lorn}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l107 lab=neg2}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 250 0 0 {name=M28 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 220 0 1 {name=l109 lab=lop2}
C {devices/lab_pin.sym} 2180 280 0 1 {name=l110 lab=lorn}
C {devices/lab_pin.sym} 2140 250 0 0 {name=l111 lab=neg2b}
C {devices/lab_pin.sym} 2180 250 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 250 0 0 {name=M29 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l113 lab=lon3}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l114 lab=lorn}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l115 lab=pos3}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 250 0 0 {name=M30 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 220 0 1 {name=l117 lab=lon3}
C {devices/lab_pin.sym} 2580 280 0 1 {name=l118 lab=lorn}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l119 lab=pos3b}
C {devices/lab_pin.sym} 2580 250 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 250 0 0 {name=M31 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l121 lab=lop3}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l122 lab=lorn}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l123 lab=neg3}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 250 0 0 {name=M32 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 220 0 1 {name=l125 lab=lop3}
C {devices/lab_pin.sym} 2980 280 0 1 {name=l126 lab=lorn}
C {devices/lab_pin.sym} 2940 250 0 0 {name=l127 lab=neg3b}
C {devices/lab_pin.sym} 2980 250 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M33 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l129 lab=hip0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l130 lab=hirp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l131 lab=pos0}
C {devices/lab_pin.sym} 20 500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 500 0 0 {name=M34 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 1 {name=l133 lab=hip0}
C {devices/lab_pin.sym} 180 530 0 1 {name=l134 lab=hirp}
C {devices/lab_pin.sym} 140 500 0 0 {name=l135 lab=pos0b}
C {devices/lab_pin.sym} 180 500 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=M35 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l137 lab=hin0}
C {devices/lab_pin.sym} 420 530 0 1 {name=l138 lab=hirp}
C {devices/lab_pin.sym} 380 500 0 0 {name=l139 lab=neg0}
C {devices/lab_pin.sym} 420 500 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 500 0 0 {name=M36 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 1 {name=l141 lab=hin0}
C {devices/lab_pin.sym} 580 530 0 1 {name=l142 lab=hirp}
C {devices/lab_pin.sym} 540 500 0 0 {name=l143 lab=neg0b}
C {devices/lab_pin.sym} 580 500 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=M37 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l145 lab=hip1}
C {devices/lab_pin.sym} 820 530 0 1 {name=l146 lab=hirp}
C {devices/lab_pin.sym} 780 500 0 0 {name=l147 lab=pos1}
C {devices/lab_pin.sym} 820 500 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 500 0 0 {name=M38 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 470 0 1 {name=l149 lab=hip1}
C {devices/lab_pin.sym} 980 530 0 1 {name=l150 lab=hirp}
C {devices/lab_pin.sym} 940 500 0 0 {name=l151 lab=pos1b}
C {devices/lab_pin.sym} 980 500 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=M39 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l153 lab=hin1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l154 lab=hirp}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l155 lab=neg1}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 500 0 0 {name=M40 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l157 lab=hin1}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l158 lab=hirp}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l159 lab=neg1b}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=M41 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l161 lab=hip2}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l162 lab=hirp}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l163 lab=pos2}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 500 0 0 {name=M42 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 470 0 1 {name=l165 lab=hip2}
C {devices/lab_pin.sym} 1780 530 0 1 {name=l166 lab=hirp}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l167 lab=pos2b}
C {devices/lab_pin.sym} 1780 500 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=M43 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l169 lab=hin2}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l170 lab=hirp}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l171 lab=neg2}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 500 0 0 {name=M44 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 470 0 1 {name=l173 lab=hin2}
C {devices/lab_pin.sym} 2180 530 0 1 {name=l174 lab=hirp}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l175 lab=neg2b}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 500 0 0 {name=M45 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l177 lab=hip3}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l178 lab=hirp}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l179 lab=pos3}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 500 0 0 {name=M46 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 470 0 1 {name=l181 lab=hip3}
C {devices/lab_pin.sym} 2580 530 0 1 {name=l182 lab=hirp}
C {devices/lab_pin.sym} 2540 500 0 0 {name=l183 lab=pos3b}
C {devices/lab_pin.sym} 2580 500 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 500 0 0 {name=M47 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l185 lab=hin3}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l186 lab=hirp}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l187 lab=neg3}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 500 0 0 {name=M48 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 470 0 1 {name=l189 lab=hin3}
C {devices/lab_pin.sym} 2980 530 0 1 {name=l190 lab=hirp}
C {devices/lab_pin.sym} 2940 500 0 0 {name=l191 lab=neg3b}
C {devices/lab_pin.sym} 2980 500 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M49 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l193 lab=hin0}
C {devices/lab_pin.sym} 20 780 0 1 {name=l194 lab=hirn}
C {devices/lab_pin.sym} -20 750 0 0 {name=l195 lab=pos0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 750 0 0 {name=M50 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 720 0 1 {name=l197 lab=hin0}
C {devices/lab_pin.sym} 180 780 0 1 {name=l198 lab=hirn}
C {devices/lab_pin.sym} 140 750 0 0 {name=l199 lab=pos0b}
C {devices/lab_pin.sym} 180 750 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 750 0 0 {name=M51 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 1 {name=l201 lab=hip0}
C {devices/lab_pin.sym} 420 780 0 1 {name=l202 lab=hirn}
C {devices/lab_pin.sym} 380 750 0 0 {name=l203 lab=neg0}
C {devices/lab_pin.sym} 420 750 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 750 0 0 {name=M52 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 720 0 1 {name=l205 lab=hip0}
C {devices/lab_pin.sym} 580 780 0 1 {name=l206 lab=hirn}
C {devices/lab_pin.sym} 540 750 0 0 {name=l207 lab=neg0b}
C {devices/lab_pin.sym} 580 750 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 750 0 0 {name=M53 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=l209 lab=hin1}
C {devices/lab_pin.sym} 820 780 0 1 {name=l210 lab=hirn}
C {devices/lab_pin.sym} 780 750 0 0 {name=l211 lab=pos1}
C {devices/lab_pin.sym} 820 750 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 750 0 0 {name=M54 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 720 0 1 {name=l213 lab=hin1}
C {devices/lab_pin.sym} 980 780 0 1 {name=l214 lab=hirn}
C {devices/lab_pin.sym} 940 750 0 0 {name=l215 lab=pos1b}
C {devices/lab_pin.sym} 980 750 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=M55 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l217 lab=hip1}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l218 lab=hirn}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l219 lab=neg1}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 750 0 0 {name=M56 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 720 0 1 {name=l221 lab=hip1}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l222 lab=hirn}
C {devices/lab_pin.sym} 1340 750 0 0 {name=l223 lab=neg1b}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 750 0 0 {name=M57 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l225 lab=hin2}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l226 lab=hirn}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l227 lab=pos2}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 750 0 0 {name=M58 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l229 lab=hin2}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l230 lab=hirn}
C {devices/lab_pin.sym} 1740 750 0 0 {name=l231 lab=pos2b}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 750 0 0 {name=M59 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l233 lab=hip2}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l234 lab=hirn}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l235 lab=neg2}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 750 0 0 {name=M60 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 720 0 1 {name=l237 lab=hip2}
C {devices/lab_pin.sym} 2180 780 0 1 {name=l238 lab=hirn}
C {devices/lab_pin.sym} 2140 750 0 0 {name=l239 lab=neg2b}
C {devices/lab_pin.sym} 2180 750 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 750 0 0 {name=M61 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l241 lab=hin3}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l242 lab=hirn}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l243 lab=pos3}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 750 0 0 {name=M62 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 720 0 1 {name=l245 lab=hin3}
C {devices/lab_pin.sym} 2580 780 0 1 {name=l246 lab=hirn}
C {devices/lab_pin.sym} 2540 750 0 0 {name=l247 lab=pos3b}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 750 0 0 {name=M63 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l249 lab=hip3}
C {devices/lab_pin.sym} 2820 780 0 1 {name=l250 lab=hirn}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l251 lab=neg3}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 750 0 0 {name=M64 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 720 0 1 {name=l253 lab=hip3}
C {devices/lab_pin.sym} 2980 780 0 1 {name=l254 lab=hirn}
C {devices/lab_pin.sym} 2940 750 0 0 {name=l255 lab=neg3b}
C {devices/lab_pin.sym} 2980 750 0 1 {name=l256 lab=vdd}
T {select complements, each drives four 16 um PMOS gates} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M65 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l258 lab=pos0b}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l259 lab=pos0}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M66 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l261 lab=pos0b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l263 lab=pos0}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=M67 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l266 lab=neg0b}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l267 lab=neg0}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M68 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l269 lab=neg0b}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l271 lab=neg0}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M69 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l274 lab=pos1b}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l275 lab=pos1}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M70 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l277 lab=pos1b}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l279 lab=pos1}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M71 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l282 lab=neg1b}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l283 lab=neg1}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M72 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l285 lab=neg1b}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l287 lab=neg1}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M73 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l290 lab=pos2b}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l291 lab=pos2}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M74 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l293 lab=pos2b}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l295 lab=pos2}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M75 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l298 lab=neg2b}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l299 lab=neg2}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M76 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l301 lab=neg2b}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l303 lab=neg2}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M77 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l306 lab=pos3b}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l307 lab=pos3}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M78 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l309 lab=pos3b}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l311 lab=pos3}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=M79 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l314 lab=neg3b}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l315 lab=neg3}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M80 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l317 lab=neg3b}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l318 lab=vss}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l319 lab=neg3}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l320 lab=vss}
T {estimated wire loads} 2600 1000 0 0 0.4 0.4 {}
C {devices/capa.sym} 2600 1150 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 2600 1120 0 1 {name=l321 lab=lorp}
C {devices/lab_pin.sym} 2600 1180 0 1 {name=l322 lab=vss}
C {devices/capa.sym} 2750 1150 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 2750 1120 0 1 {name=l323 lab=lorn}
C {devices/lab_pin.sym} 2750 1180 0 1 {name=l324 lab=vss}
C {devices/capa.sym} 2900 1150 0 0 {name=Cw3 value=5f}
C {devices/lab_pin.sym} 2900 1120 0 1 {name=l325 lab=hirp}
C {devices/lab_pin.sym} 2900 1180 0 1 {name=l326 lab=vss}
C {devices/capa.sym} 3050 1150 0 0 {name=Cw4 value=5f}
C {devices/lab_pin.sym} 3050 1120 0 1 {name=l327 lab=hirn}
C {devices/lab_pin.sym} 3050 1180 0 1 {name=l328 lab=vss}
