* phebe_ladder: pair resistance, residue settling and kick, DC shift under converting patterns, vref current, range change

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = {1/fclk}
.param rngv = {fs_vpp > 1.2 ? vdd : 0}

vvdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rrefsrc vrefsrc vref 10
vrngin rngin 0 {rngv}
xrngbuf rngin 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2

xdut vdd 0 vref rng vcm vtl vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8 s4p12 s4n12 s5tp s5tn
+ s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* One side of a signal pair: Cs of 35 cells of 1.2 um and a top node for g = 35 / (35 + 26) = 0.57. The plate
* tracks src or sits at vcm, then steps onto its line, so it draws Cs(1 - g) and its junctions times the step.
* The input gates have about equal N and P gate area, so their channel charge does not pump vcm.
* vm carries the charge that the line gives.
.subckt plate line vcm src vdd trk trkb top vcmon sel selb
vm line entry 0
xcs b t sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=35 m=35
xct t 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=26 m=26
xtop vcm top t 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn src trk b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp src trkb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm vcm vcmon b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselp entry selb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xseln entry sel b 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw b 0 3f
.ends

* one side of a threshold pair: tracks its line with the top plate at vcm, goes to vcm at hold
.subckt thrplate line vcm vdd trk trkb top hold
vm line entry 0
xcs b t sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=35 m=35
xct t 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=26 m=26
xtop vcm top t 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn entry trk b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp entry trkb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm vcm hold b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw b 0 3f
.ends

* trim far plates of nine comparators at eight cells each, stepping from vtl to vth at hold
vmth vth vthload 0
vmtl vtl vtlload 0
xtrimc far trimtop sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=72 m=72
xtrimt trimtop 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mf=144 m=144
xtrimr vcm top trimtop 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrimh vthload holdb far vthload sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtriml vtlload hold far vthload sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input of the stage 2 plates, x = 0.3 of the 0.8 Vpp range, through 50 ohm
vsrcp srcpsrc 0 1.02
rsrcp srcpsrc srcp 50
vsrcn srcnsrc 0 0.78
rsrcn srcnsrc srcn 50

* phases through standard-cell buffers from 100 ps source edges; en gates the residue selects
ven en 0 {vdd}
vtop topsrc 0 pulse({vdd} 0 4.95n 100p 100p 10.10n {period})
vtrk trksrc 0 pulse({vdd} 0 5.15n 100p 100p 9.70n {period})
vhold holdsrc 0 pulse(0 {vdd} 5.35n 100p 100p 9.30n {period})
vvcm34 vcm34src 0 pulse(0 {vdd} 8.25n 100p 100p 6.40n {period})
vres34 res34src 0 pulse(0 {vdd} 8.45n 100p 100p 6.00n {period})
vvcm5 vcm5src 0 pulse(0 {vdd} 10.25n 100p 100p 4.40n {period})
vres5 res5src 0 pulse(0 {vdd} 10.45n 100p 100p 4.00n {period})
xbtop topsrc 0 0 vdd vdd top sky130_fd_sc_hd__buf_4
xbtrk trksrc 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4
xbtrkb trk 0 0 vdd vdd trkb sky130_fd_sc_hd__inv_4
xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbholdb hold 0 0 vdd vdd holdb sky130_fd_sc_hd__inv_2
xbvcm34 vcm34src 0 0 vdd vdd vcm34raw sky130_fd_sc_hd__buf_2
xbvcm5 vcm5src 0 0 vdd vdd vcm5raw sky130_fd_sc_hd__buf_2
xbres34 res34src 0 0 vdd vdd res34raw sky130_fd_sc_hd__buf_2
xbres5 res5src 0 0 vdd vdd res5raw sky130_fd_sc_hd__buf_2

* patterns of 4 conversions: I only thresholds, stage 2 and trim rails; A to D add the residues of
* (f2, f3) = (0, 0), (1, 0), (1, 1) and (0, 1)
vpatA patA 0 pwl(0 0 83.0n 0 83.1n {vdd} 163.0n {vdd} 163.1n 0)
vpatB patB 0 pwl(0 0 163.0n 0 163.1n {vdd} 243.0n {vdd} 243.1n 0)
vpatC patC 0 pwl(0 0 243.0n 0 243.1n {vdd} 323.0n {vdd} 323.1n 0)
vpatD patD 0 pwl(0 0 323.0n 0 323.1n {vdd} 414.5n {vdd} 414.6n 0)

xor_s3p8 patB patC 0 0 vdd vdd use_s3p8 sky130_fd_sc_hd__or2_1
xsel_s3p8 res34raw use_s3p8 en 0 0 vdd vdd sel_s3p8 sky130_fd_sc_hd__and3_2
xselb_s3p8 sel_s3p8 0 0 vdd vdd selb_s3p8 sky130_fd_sc_hd__inv_2
xvcmon_s3p8 vcm34raw use_s3p8 en 0 0 vdd vdd vcmon_s3p8 sky130_fd_sc_hd__nand3_1
xlp_s3p8 s3p8 vcm vcm vdd 0 vdd top vcmon_s3p8 0 selb_s3p8 plate
xln_s3p8 s3n8 vcm vcm vdd 0 vdd top vcmon_s3p8 sel_s3p8 vdd plate

xor_s4p4 patA patD 0 0 vdd vdd use_s4p4 sky130_fd_sc_hd__or2_1
xsel_s4p4 res34raw use_s4p4 en 0 0 vdd vdd sel_s4p4 sky130_fd_sc_hd__and3_2
xselb_s4p4 sel_s4p4 0 0 vdd vdd selb_s4p4 sky130_fd_sc_hd__inv_2
xvcmon_s4p4 vcm34raw use_s4p4 en 0 0 vdd vdd vcmon_s4p4 sky130_fd_sc_hd__nand3_1
xlp_s4p4 s4p4 vcm vcm vdd 0 vdd top vcmon_s4p4 0 selb_s4p4 plate
xln_s4p4 s4n4 vcm vcm vdd 0 vdd top vcmon_s4p4 sel_s4p4 vdd plate

xor_s4p8 patB patC 0 0 vdd vdd use_s4p8 sky130_fd_sc_hd__or2_1
xsel_s4p8 res34raw use_s4p8 en 0 0 vdd vdd sel_s4p8 sky130_fd_sc_hd__and3_2
xselb_s4p8 sel_s4p8 0 0 vdd vdd selb_s4p8 sky130_fd_sc_hd__inv_2
xvcmon_s4p8 vcm34raw use_s4p8 en 0 0 vdd vdd vcmon_s4p8 sky130_fd_sc_hd__nand3_1
xlp_s4p8 s4p8 vcm vcm vdd 0 vdd top vcmon_s4p8 0 selb_s4p8 plate
xln_s4p8 s4n8 vcm vcm vdd 0 vdd top vcmon_s4p8 sel_s4p8 vdd plate

xor_s4p12 patB patC 0 0 vdd vdd use_s4p12 sky130_fd_sc_hd__or2_1
xsel_s4p12 res34raw use_s4p12 en 0 0 vdd vdd sel_s4p12 sky130_fd_sc_hd__and3_2
xselb_s4p12 sel_s4p12 0 0 vdd vdd selb_s4p12 sky130_fd_sc_hd__inv_2
xvcmon_s4p12 vcm34raw use_s4p12 en 0 0 vdd vdd vcmon_s4p12 sky130_fd_sc_hd__nand3_1
xlp_s4p12 s4p12 vcm vcm vdd 0 vdd top vcmon_s4p12 0 selb_s4p12 plate
xln_s4p12 s4n12 vcm vcm vdd 0 vdd top vcmon_s4p12 sel_s4p12 vdd plate

xsel_s5p2 res5raw patA en 0 0 vdd vdd sel_s5p2 sky130_fd_sc_hd__and3_2
xselb_s5p2 sel_s5p2 0 0 vdd vdd selb_s5p2 sky130_fd_sc_hd__inv_2
xvcmon_s5p2 vcm5raw patA en 0 0 vdd vdd vcmon_s5p2 sky130_fd_sc_hd__nand3_1
xlp_s5p2 s5p2 vcm vcm vdd 0 vdd top vcmon_s5p2 0 selb_s5p2 plate
xln_s5p2 s5n2 vcm vcm vdd 0 vdd top vcmon_s5p2 sel_s5p2 vdd plate

xsel_s5p4 res5raw patD en 0 0 vdd vdd sel_s5p4 sky130_fd_sc_hd__and3_2
xselb_s5p4 sel_s5p4 0 0 vdd vdd selb_s5p4 sky130_fd_sc_hd__inv_2
xvcmon_s5p4 vcm5raw patD en 0 0 vdd vdd vcmon_s5p4 sky130_fd_sc_hd__nand3_1
xlp_s5p4 s5p4 vcm vcm vdd 0 vdd top vcmon_s5p4 0 selb_s5p4 plate
xln_s5p4 s5n4 vcm vcm vdd 0 vdd top vcmon_s5p4 sel_s5p4 vdd plate

xsel_s5p6 res5raw patD en 0 0 vdd vdd sel_s5p6 sky130_fd_sc_hd__and3_2
xselb_s5p6 sel_s5p6 0 0 vdd vdd selb_s5p6 sky130_fd_sc_hd__inv_2
xvcmon_s5p6 vcm5raw patD en 0 0 vdd vdd vcmon_s5p6 sky130_fd_sc_hd__nand3_1
xlp_s5p6 s5p6 vcm vcm vdd 0 vdd top vcmon_s5p6 0 selb_s5p6 plate
xln_s5p6 s5n6 vcm vcm vdd 0 vdd top vcmon_s5p6 sel_s5p6 vdd plate

xsel_s5p8 res5raw patB en 0 0 vdd vdd sel_s5p8 sky130_fd_sc_hd__and3_2
xselb_s5p8 sel_s5p8 0 0 vdd vdd selb_s5p8 sky130_fd_sc_hd__inv_2
xvcmon_s5p8 vcm5raw patB en 0 0 vdd vdd vcmon_s5p8 sky130_fd_sc_hd__nand3_1
xlp_s5p8 s5p8 vcm vcm vdd 0 vdd top vcmon_s5p8 0 selb_s5p8 plate
xln_s5p8 s5n8 vcm vcm vdd 0 vdd top vcmon_s5p8 sel_s5p8 vdd plate

xsel_s5p10 res5raw patC en 0 0 vdd vdd sel_s5p10 sky130_fd_sc_hd__and3_2
xselb_s5p10 sel_s5p10 0 0 vdd vdd selb_s5p10 sky130_fd_sc_hd__inv_2
xvcmon_s5p10 vcm5raw patC en 0 0 vdd vdd vcmon_s5p10 sky130_fd_sc_hd__nand3_1
xlp_s5p10 s5p10 vcm vcm vdd 0 vdd top vcmon_s5p10 0 selb_s5p10 plate
xln_s5p10 s5n10 vcm vcm vdd 0 vdd top vcmon_s5p10 sel_s5p10 vdd plate

xsel_s5p12 res5raw patC en 0 0 vdd vdd sel_s5p12 sky130_fd_sc_hd__and3_2
xselb_s5p12 sel_s5p12 0 0 vdd vdd selb_s5p12 sky130_fd_sc_hd__inv_2
xvcmon_s5p12 vcm5raw patC en 0 0 vdd vdd vcmon_s5p12 sky130_fd_sc_hd__nand3_1
xlp_s5p12 s5p12 vcm vcm vdd 0 vdd top vcmon_s5p12 0 selb_s5p12 plate
xln_s5p12 s5n12 vcm vcm vdd 0 vdd top vcmon_s5p12 sel_s5p12 vdd plate

xsel_s5p14 res5raw patC en 0 0 vdd vdd sel_s5p14 sky130_fd_sc_hd__and3_2
xselb_s5p14 sel_s5p14 0 0 vdd vdd selb_s5p14 sky130_fd_sc_hd__inv_2
xvcmon_s5p14 vcm5raw patC en 0 0 vdd vdd vcmon_s5p14 sky130_fd_sc_hd__nand3_1
xlp_s5p14 s5p14 vcm vcm vdd 0 vdd top vcmon_s5p14 0 selb_s5p14 plate
xln_s5p14 s5n14 vcm vcm vdd 0 vdd top vcmon_s5p14 sel_s5p14 vdd plate

* stage 2: both slices go from the tracked input to line 8 at hold, hi straight and lo crossed
xr2b hold 0 0 vdd vdd r2b sky130_fd_sc_hd__inv_2
xhi2p s2p8 vcm srcp vdd trk trkb top 0 0 r2b plate
xhi2n s2n8 vcm srcn vdd trk trkb top 0 hold vdd plate
xlo2p s2n8 vcm srcp vdd trk trkb top 0 hold vdd plate
xlo2n s2p8 vcm srcn vdd trk trkb top 0 0 r2b plate

* threshold pairs of both slices of each stage
xt3lop s3tp vcm vdd trk trkb top hold thrplate
xt3lon s3tn vcm vdd trk trkb top hold thrplate
xt3hip s3tp vcm vdd trk trkb top hold thrplate
xt3hin s3tn vcm vdd trk trkb top hold thrplate
xt4lop s4tp vcm vdd trk trkb top hold thrplate
xt4lon s4tn vcm vdd trk trkb top hold thrplate
xt4hip s4tp vcm vdd trk trkb top hold thrplate
xt4hin s4tn vcm vdd trk trkb top hold thrplate
xt5lop s5tp vcm vdd trk trkb top hold thrplate
xt5lon s5tn vcm vdd trk trkb top hold thrplate
xt5hip s5tp vcm vdd trk trkb top hold thrplate
xt5hin s5tn vcm vdd trk trkb top hold thrplate

* Average line currents for the operating points, zero in the transients. Each goes between its line and vcm,
* where the plates leave their charge.
iavg_s2p8 s2p8 vcm dc 0
iavg_s2n8 s2n8 vcm dc 0
iavg_s3tp s3tp vcm dc 0
iavg_s3tn s3tn vcm dc 0
iavg_s3p8 s3p8 vcm dc 0
iavg_s3n8 s3n8 vcm dc 0
iavg_s4tp s4tp vcm dc 0
iavg_s4tn s4tn vcm dc 0
iavg_s4p4 s4p4 vcm dc 0
iavg_s4n4 s4n4 vcm dc 0
iavg_s4p8 s4p8 vcm dc 0
iavg_s4n8 s4n8 vcm dc 0
iavg_s4p12 s4p12 vcm dc 0
iavg_s4n12 s4n12 vcm dc 0
iavg_s5tp s5tp vcm dc 0
iavg_s5tn s5tn vcm dc 0
iavg_s5p2 s5p2 vcm dc 0
iavg_s5n2 s5n2 vcm dc 0
iavg_s5p4 s5p4 vcm dc 0
iavg_s5n4 s5n4 vcm dc 0
iavg_s5p6 s5p6 vcm dc 0
iavg_s5n6 s5n6 vcm dc 0
iavg_s5p8 s5p8 vcm dc 0
iavg_s5n8 s5n8 vcm dc 0
iavg_s5p10 s5p10 vcm dc 0
iavg_s5n10 s5n10 vcm dc 0
iavg_s5p12 s5p12 vcm dc 0
iavg_s5n12 s5n12 vcm dc 0
iavg_s5p14 s5p14 vcm dc 0
iavg_s5n14 s5n14 vcm dc 0
iavg_vth vth vcm dc 0
iavg_vtl vtl vcm dc 0

.csparam vref_v={vref}
.csparam fclk_hz={fclk}
.csparam fs_v={fs_vpp}
.csparam vdd_v={vdd}

.control
set num_threads=1
save v(vref) v(vcm) v(vtl) v(vth) i(vrefsrc) v(xdut.linep8) v(xdut.linen8) v(xlp_s5p8.b)
+ v(xln_s5p8.b) i(vmth) i(vmtl) v(s2p8) v(s2n8) v(s3tp) v(s3tn) v(s3p8)
+ v(s3n8) v(s4tp) v(s4tn) v(s4p4) v(s4n4) v(s4p8) v(s4n8) v(s4p12)
+ v(s4n12) v(s5tp) v(s5tn) v(s5p2) v(s5n2) v(s5p4) v(s5n4) v(s5p6)
+ v(s5n6) v(s5p8) v(s5n8) v(s5p10) v(s5n10) v(s5p12) v(s5n12) v(s5p14)
+ v(s5n14) i(v.xlp_s3p8.vm) i(v.xln_s3p8.vm) i(v.xlp_s4p4.vm) i(v.xln_s4p4.vm) i(v.xlp_s4p8.vm) i(v.xln_s4p8.vm) i(v.xlp_s4p12.vm)
+ i(v.xln_s4p12.vm) i(v.xlp_s5p2.vm) i(v.xln_s5p2.vm) i(v.xlp_s5p4.vm) i(v.xln_s5p4.vm) i(v.xlp_s5p6.vm) i(v.xln_s5p6.vm) i(v.xlp_s5p8.vm)
+ i(v.xln_s5p8.vm) i(v.xlp_s5p10.vm) i(v.xln_s5p10.vm) i(v.xlp_s5p12.vm) i(v.xln_s5p12.vm) i(v.xlp_s5p14.vm) i(v.xln_s5p14.vm) i(v.xhi2p.vm)
+ i(v.xlo2n.vm) i(v.xhi2n.vm) i(v.xlo2p.vm) i(v.xt3lop.vm) i(v.xt3hip.vm) i(v.xt3lon.vm) i(v.xt3hin.vm) i(v.xt4lop.vm)
+ i(v.xt4hip.vm) i(v.xt4lon.vm) i(v.xt4hin.vm) i(v.xt5lop.vm) i(v.xt5hip.vm) i(v.xt5lon.vm) i(v.xt5hin.vm)
tran 20p 404.5n 0 50p
linearize
define at(vec, tv) vec[tv / 20p]

* supply, averaged over the last conversion of the idle and the busiest pattern
let vref_current_i_ua = -mean(i(vrefsrc)[65n / 20p, 84n / 20p]) * 1e6
let vref_current_c_ua = -mean(i(vrefsrc)[305n / 20p, 324n / 20p]) * 1e6
let vref_power_uw = vref_current_c_ua * vref_v
print vref_current_i_ua vref_current_c_ua vref_power_uw

* charge a conversion that each copy gives to its loads, in the last conversion of the pattern that uses it
let q_s3p8_fc = mean(i(v.xlp_s3p8.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s3n8_fc = mean(i(v.xln_s3p8.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s4p4_fc = mean(i(v.xlp_s4p4.vm)[145n / 20p, 164n / 20p]) * 20n * 1e15
let q_s4n4_fc = mean(i(v.xln_s4p4.vm)[145n / 20p, 164n / 20p]) * 20n * 1e15
let q_s4p8_fc = mean(i(v.xlp_s4p8.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s4n8_fc = mean(i(v.xln_s4p8.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s4p12_fc = mean(i(v.xlp_s4p12.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s4n12_fc = mean(i(v.xln_s4p12.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s5p2_fc = mean(i(v.xlp_s5p2.vm)[145n / 20p, 164n / 20p]) * 20n * 1e15
let q_s5n2_fc = mean(i(v.xln_s5p2.vm)[145n / 20p, 164n / 20p]) * 20n * 1e15
let q_s5p4_fc = mean(i(v.xlp_s5p4.vm)[385n / 20p, 404n / 20p]) * 20n * 1e15
let q_s5n4_fc = mean(i(v.xln_s5p4.vm)[385n / 20p, 404n / 20p]) * 20n * 1e15
let q_s5p6_fc = mean(i(v.xlp_s5p6.vm)[385n / 20p, 404n / 20p]) * 20n * 1e15
let q_s5n6_fc = mean(i(v.xln_s5p6.vm)[385n / 20p, 404n / 20p]) * 20n * 1e15
let q_s5p8_fc = mean(i(v.xlp_s5p8.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s5n8_fc = mean(i(v.xln_s5p8.vm)[225n / 20p, 244n / 20p]) * 20n * 1e15
let q_s5p10_fc = mean(i(v.xlp_s5p10.vm)[305n / 20p, 324n / 20p]) * 20n * 1e15
let q_s5n10_fc = mean(i(v.xln_s5p10.vm)[305n / 20p, 324n / 20p]) * 20n * 1e15
let q_s5p12_fc = mean(i(v.xlp_s5p12.vm)[305n / 20p, 324n / 20p]) * 20n * 1e15
let q_s5n12_fc = mean(i(v.xln_s5p12.vm)[305n / 20p, 324n / 20p]) * 20n * 1e15
let q_s5p14_fc = mean(i(v.xlp_s5p14.vm)[305n / 20p, 324n / 20p]) * 20n * 1e15
let q_s5n14_fc = mean(i(v.xln_s5p14.vm)[305n / 20p, 324n / 20p]) * 20n * 1e15
let q_s2p8_fc = mean(i(v.xhi2p.vm)[65n / 20p, 84n / 20p] + i(v.xlo2n.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s2n8_fc = mean(i(v.xhi2n.vm)[65n / 20p, 84n / 20p] + i(v.xlo2p.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s3tp_fc = mean(i(v.xt3lop.vm)[65n / 20p, 84n / 20p] + i(v.xt3hip.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s3tn_fc = mean(i(v.xt3lon.vm)[65n / 20p, 84n / 20p] + i(v.xt3hin.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s4tp_fc = mean(i(v.xt4lop.vm)[65n / 20p, 84n / 20p] + i(v.xt4hip.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s4tn_fc = mean(i(v.xt4lon.vm)[65n / 20p, 84n / 20p] + i(v.xt4hin.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s5tp_fc = mean(i(v.xt5lop.vm)[65n / 20p, 84n / 20p] + i(v.xt5hip.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_s5tn_fc = mean(i(v.xt5lon.vm)[65n / 20p, 84n / 20p] + i(v.xt5hin.vm)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_vth_fc = mean(i(vmth)[65n / 20p, 84n / 20p]) * 20n * 1e15
let q_vtl_fc = mean(i(vmtl)[65n / 20p, 84n / 20p]) * 20n * 1e15
print q_s2p8_fc q_s2n8_fc q_s3tp_fc q_s3tn_fc q_s3p8_fc q_s3n8_fc
print q_s4tp_fc q_s4tn_fc q_s4p4_fc q_s4n4_fc q_s4p8_fc q_s4n8_fc
print q_s4p12_fc q_s4n12_fc q_s5tp_fc q_s5tn_fc q_s5p2_fc q_s5n2_fc
print q_s5p4_fc q_s5n4_fc q_s5p6_fc q_s5n6_fc q_s5p8_fc q_s5n8_fc
print q_s5p10_fc q_s5n10_fc q_s5p12_fc q_s5n12_fc q_s5p14_fc q_s5n14_fc
print q_vth_fc q_vtl_fc
let current = q_s3p8_fc * 1e-15 * fclk_hz
set current_s3p8 = $&current
let current = q_s3n8_fc * 1e-15 * fclk_hz
set current_s3n8 = $&current
let current = q_s4p4_fc * 1e-15 * fclk_hz
set current_s4p4 = $&current
let current = q_s4n4_fc * 1e-15 * fclk_hz
set current_s4n4 = $&current
let current = q_s4p8_fc * 1e-15 * fclk_hz
set current_s4p8 = $&current
let current = q_s4n8_fc * 1e-15 * fclk_hz
set current_s4n8 = $&current
let current = q_s4p12_fc * 1e-15 * fclk_hz
set current_s4p12 = $&current
let current = q_s4n12_fc * 1e-15 * fclk_hz
set current_s4n12 = $&current
let current = q_s5p2_fc * 1e-15 * fclk_hz
set current_s5p2 = $&current
let current = q_s5n2_fc * 1e-15 * fclk_hz
set current_s5n2 = $&current
let current = q_s5p4_fc * 1e-15 * fclk_hz
set current_s5p4 = $&current
let current = q_s5n4_fc * 1e-15 * fclk_hz
set current_s5n4 = $&current
let current = q_s5p6_fc * 1e-15 * fclk_hz
set current_s5p6 = $&current
let current = q_s5n6_fc * 1e-15 * fclk_hz
set current_s5n6 = $&current
let current = q_s5p8_fc * 1e-15 * fclk_hz
set current_s5p8 = $&current
let current = q_s5n8_fc * 1e-15 * fclk_hz
set current_s5n8 = $&current
let current = q_s5p10_fc * 1e-15 * fclk_hz
set current_s5p10 = $&current
let current = q_s5n10_fc * 1e-15 * fclk_hz
set current_s5n10 = $&current
let current = q_s5p12_fc * 1e-15 * fclk_hz
set current_s5p12 = $&current
let current = q_s5n12_fc * 1e-15 * fclk_hz
set current_s5n12 = $&current
let current = q_s5p14_fc * 1e-15 * fclk_hz
set current_s5p14 = $&current
let current = q_s5n14_fc * 1e-15 * fclk_hz
set current_s5n14 = $&current
let current = q_s2p8_fc * 1e-15 * fclk_hz
set current_s2p8 = $&current
let current = q_s2n8_fc * 1e-15 * fclk_hz
set current_s2n8 = $&current
let current = q_s3tp_fc * 1e-15 * fclk_hz
set current_s3tp = $&current
let current = q_s3tn_fc * 1e-15 * fclk_hz
set current_s3tn = $&current
let current = q_s4tp_fc * 1e-15 * fclk_hz
set current_s4tp = $&current
let current = q_s4tn_fc * 1e-15 * fclk_hz
set current_s4tn = $&current
let current = q_s5tp_fc * 1e-15 * fclk_hz
set current_s5tp = $&current
let current = q_s5tn_fc * 1e-15 * fclk_hz
set current_s5tn = $&current
let current = q_vth_fc * 1e-15 * fclk_hz
set current_vth = $&current
let current = q_vtl_fc * 1e-15 * fclk_hz
set current_vtl = $&current

* kick on the stage 4 pair that decides while stage 5 steps onto the same master: line 8 in pattern B and
* line 12 in pattern C, largest deviation in the 1.5 ns after the stage 5 select
let base = at(v(s4p8) - v(s4n8), 230.30n)
let window = v(s4p8)[230.50n / 20p, 232.00n / 20p] - v(s4n8)[230.50n / 20p, 232.00n / 20p] - base
let kick_s4p8_mv = max(vecmax(window), -vecmin(window)) * 1e3
let base = at(v(s4p12) - v(s4n12), 310.30n)
let window = v(s4p12)[310.50n / 20p, 312.00n / 20p] - v(s4n12)[310.50n / 20p, 312.00n / 20p] - base
let kick_s4p12_mv = max(vecmax(window), -vecmin(window)) * 1e3
print kick_s4p8_mv kick_s4p12_mv

* stage 5 lo on line 8, pattern B, 1 ns after the select: copy against master, copy against its level before
* the select, and the plates against their level at the end of the conversion
let refill_s5p8_mv = abs(at(v(s5p8) - v(s5n8) - v(xdut.linep8) + v(xdut.linen8), 231.50n)) * 1e3
let final = at(v(xlp_s5p8.b) - v(xln_s5p8.b), 234.40n)
let settle_plate_s5p8_mv = abs(at(v(xlp_s5p8.b) - v(xln_s5p8.b), 231.50n) - final) * 1e3
let droop_s5p8_mv = (at(v(s5p8) - v(s5n8), 230.30n) - final) * 1e3
let copy_error_s5p8_mv = abs(at(v(s5p8) - v(s5n8), 231.50n) - at(v(s5p8) - v(s5n8), 230.30n)) * 1e3
print refill_s5p8_mv copy_error_s5p8_mv settle_plate_s5p8_mv droop_s5p8_mv

* threshold pairs at the end of tracking against their ideal tap difference, idle pattern
let threshold_s3_mv = (at(v(s3tp) - v(s3tn), 65.20n) - 8 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3) * 1e3
let threshold_s4_mv = (at(v(s4tp) - v(s4tn), 65.20n) - 4 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3) * 1e3
let threshold_s5_mv = (at(v(s5tp) - v(s5tn), 65.20n) - 2 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3) * 1e3
print threshold_s3_mv threshold_s4_mv threshold_s5_mv

* Operating points with the residue selects idle. First the resistance of each copy pair to a loop current of
* 1 uA from p to n, as a residue draws it.
alter ven dc = 0
op
set unloaded = $curplot
alter iavg_s2p8 dc = 1e-6
alter iavg_s2n8 dc = -1e-6
op
let rpair_s28_ohm = ({$unloaded}.s2p8 - {$unloaded}.s2n8 - v(s2p8) + v(s2n8)) / 1e-6
print rpair_s28_ohm
alter iavg_s2p8 dc = 0
alter iavg_s2n8 dc = 0
alter iavg_s3tp dc = 1e-6
alter iavg_s3tn dc = -1e-6
op
let rpair_s3t_ohm = ({$unloaded}.s3tp - {$unloaded}.s3tn - v(s3tp) + v(s3tn)) / 1e-6
print rpair_s3t_ohm
alter iavg_s3tp dc = 0
alter iavg_s3tn dc = 0
alter iavg_s3p8 dc = 1e-6
alter iavg_s3n8 dc = -1e-6
op
let rpair_s38_ohm = ({$unloaded}.s3p8 - {$unloaded}.s3n8 - v(s3p8) + v(s3n8)) / 1e-6
print rpair_s38_ohm
alter iavg_s3p8 dc = 0
alter iavg_s3n8 dc = 0
alter iavg_s4tp dc = 1e-6
alter iavg_s4tn dc = -1e-6
op
let rpair_s4t_ohm = ({$unloaded}.s4tp - {$unloaded}.s4tn - v(s4tp) + v(s4tn)) / 1e-6
print rpair_s4t_ohm
alter iavg_s4tp dc = 0
alter iavg_s4tn dc = 0
alter iavg_s4p4 dc = 1e-6
alter iavg_s4n4 dc = -1e-6
op
let rpair_s44_ohm = ({$unloaded}.s4p4 - {$unloaded}.s4n4 - v(s4p4) + v(s4n4)) / 1e-6
print rpair_s44_ohm
alter iavg_s4p4 dc = 0
alter iavg_s4n4 dc = 0
alter iavg_s4p8 dc = 1e-6
alter iavg_s4n8 dc = -1e-6
op
let rpair_s48_ohm = ({$unloaded}.s4p8 - {$unloaded}.s4n8 - v(s4p8) + v(s4n8)) / 1e-6
print rpair_s48_ohm
alter iavg_s4p8 dc = 0
alter iavg_s4n8 dc = 0
alter iavg_s4p12 dc = 1e-6
alter iavg_s4n12 dc = -1e-6
op
let rpair_s412_ohm = ({$unloaded}.s4p12 - {$unloaded}.s4n12 - v(s4p12) + v(s4n12)) / 1e-6
print rpair_s412_ohm
alter iavg_s4p12 dc = 0
alter iavg_s4n12 dc = 0
alter iavg_s5tp dc = 1e-6
alter iavg_s5tn dc = -1e-6
op
let rpair_s5t_ohm = ({$unloaded}.s5tp - {$unloaded}.s5tn - v(s5tp) + v(s5tn)) / 1e-6
print rpair_s5t_ohm
alter iavg_s5tp dc = 0
alter iavg_s5tn dc = 0
alter iavg_s5p2 dc = 1e-6
alter iavg_s5n2 dc = -1e-6
op
let rpair_s52_ohm = ({$unloaded}.s5p2 - {$unloaded}.s5n2 - v(s5p2) + v(s5n2)) / 1e-6
print rpair_s52_ohm
alter iavg_s5p2 dc = 0
alter iavg_s5n2 dc = 0
alter iavg_s5p4 dc = 1e-6
alter iavg_s5n4 dc = -1e-6
op
let rpair_s54_ohm = ({$unloaded}.s5p4 - {$unloaded}.s5n4 - v(s5p4) + v(s5n4)) / 1e-6
print rpair_s54_ohm
alter iavg_s5p4 dc = 0
alter iavg_s5n4 dc = 0
alter iavg_s5p6 dc = 1e-6
alter iavg_s5n6 dc = -1e-6
op
let rpair_s56_ohm = ({$unloaded}.s5p6 - {$unloaded}.s5n6 - v(s5p6) + v(s5n6)) / 1e-6
print rpair_s56_ohm
alter iavg_s5p6 dc = 0
alter iavg_s5n6 dc = 0
alter iavg_s5p8 dc = 1e-6
alter iavg_s5n8 dc = -1e-6
op
let rpair_s58_ohm = ({$unloaded}.s5p8 - {$unloaded}.s5n8 - v(s5p8) + v(s5n8)) / 1e-6
print rpair_s58_ohm
alter iavg_s5p8 dc = 0
alter iavg_s5n8 dc = 0
alter iavg_s5p10 dc = 1e-6
alter iavg_s5n10 dc = -1e-6
op
let rpair_s510_ohm = ({$unloaded}.s5p10 - {$unloaded}.s5n10 - v(s5p10) + v(s5n10)) / 1e-6
print rpair_s510_ohm
alter iavg_s5p10 dc = 0
alter iavg_s5n10 dc = 0
alter iavg_s5p12 dc = 1e-6
alter iavg_s5n12 dc = -1e-6
op
let rpair_s512_ohm = ({$unloaded}.s5p12 - {$unloaded}.s5n12 - v(s5p12) + v(s5n12)) / 1e-6
print rpair_s512_ohm
alter iavg_s5p12 dc = 0
alter iavg_s5n12 dc = 0
alter iavg_s5p14 dc = 1e-6
alter iavg_s5n14 dc = -1e-6
op
let rpair_s514_ohm = ({$unloaded}.s5p14 - {$unloaded}.s5n14 - v(s5p14) + v(s5n14)) / 1e-6
print rpair_s514_ohm
alter iavg_s5p14 dc = 0
alter iavg_s5n14 dc = 0

* DC shift of every pair under the average currents of each pattern, against the unloaded ladder, and its
* spread over the patterns (the code-dependent part)
alter iavg_s3p8 dc = 0
alter iavg_s3n8 dc = 0
alter iavg_s4p4 dc = 0
alter iavg_s4n4 dc = 0
alter iavg_s4p8 dc = 0
alter iavg_s4n8 dc = 0
alter iavg_s4p12 dc = 0
alter iavg_s4n12 dc = 0
alter iavg_s5p2 dc = 0
alter iavg_s5n2 dc = 0
alter iavg_s5p4 dc = 0
alter iavg_s5n4 dc = 0
alter iavg_s5p6 dc = 0
alter iavg_s5n6 dc = 0
alter iavg_s5p8 dc = 0
alter iavg_s5n8 dc = 0
alter iavg_s5p10 dc = 0
alter iavg_s5n10 dc = 0
alter iavg_s5p12 dc = 0
alter iavg_s5n12 dc = 0
alter iavg_s5p14 dc = 0
alter iavg_s5n14 dc = 0
alter iavg_s2p8 dc = $current_s2p8
alter iavg_s2n8 dc = $current_s2n8
alter iavg_s3tp dc = $current_s3tp
alter iavg_s3tn dc = $current_s3tn
alter iavg_s4tp dc = $current_s4tp
alter iavg_s4tn dc = $current_s4tn
alter iavg_s5tp dc = $current_s5tp
alter iavg_s5tn dc = $current_s5tn
alter iavg_vth dc = $current_vth
alter iavg_vtl dc = $current_vtl
op
set patternI = $curplot
alter iavg_s3p8 dc = 0
alter iavg_s3n8 dc = 0
alter iavg_s4p4 dc = $current_s4p4
alter iavg_s4n4 dc = $current_s4n4
alter iavg_s4p8 dc = 0
alter iavg_s4n8 dc = 0
alter iavg_s4p12 dc = 0
alter iavg_s4n12 dc = 0
alter iavg_s5p2 dc = $current_s5p2
alter iavg_s5n2 dc = $current_s5n2
alter iavg_s5p4 dc = 0
alter iavg_s5n4 dc = 0
alter iavg_s5p6 dc = 0
alter iavg_s5n6 dc = 0
alter iavg_s5p8 dc = 0
alter iavg_s5n8 dc = 0
alter iavg_s5p10 dc = 0
alter iavg_s5n10 dc = 0
alter iavg_s5p12 dc = 0
alter iavg_s5n12 dc = 0
alter iavg_s5p14 dc = 0
alter iavg_s5n14 dc = 0
alter iavg_s2p8 dc = $current_s2p8
alter iavg_s2n8 dc = $current_s2n8
alter iavg_s3tp dc = $current_s3tp
alter iavg_s3tn dc = $current_s3tn
alter iavg_s4tp dc = $current_s4tp
alter iavg_s4tn dc = $current_s4tn
alter iavg_s5tp dc = $current_s5tp
alter iavg_s5tn dc = $current_s5tn
alter iavg_vth dc = $current_vth
alter iavg_vtl dc = $current_vtl
op
set patternA = $curplot
alter iavg_s3p8 dc = $current_s3p8
alter iavg_s3n8 dc = $current_s3n8
alter iavg_s4p4 dc = 0
alter iavg_s4n4 dc = 0
alter iavg_s4p8 dc = $current_s4p8
alter iavg_s4n8 dc = $current_s4n8
alter iavg_s4p12 dc = $current_s4p12
alter iavg_s4n12 dc = $current_s4n12
alter iavg_s5p2 dc = 0
alter iavg_s5n2 dc = 0
alter iavg_s5p4 dc = 0
alter iavg_s5n4 dc = 0
alter iavg_s5p6 dc = 0
alter iavg_s5n6 dc = 0
alter iavg_s5p8 dc = $current_s5p8
alter iavg_s5n8 dc = $current_s5n8
alter iavg_s5p10 dc = 0
alter iavg_s5n10 dc = 0
alter iavg_s5p12 dc = 0
alter iavg_s5n12 dc = 0
alter iavg_s5p14 dc = 0
alter iavg_s5n14 dc = 0
alter iavg_s2p8 dc = $current_s2p8
alter iavg_s2n8 dc = $current_s2n8
alter iavg_s3tp dc = $current_s3tp
alter iavg_s3tn dc = $current_s3tn
alter iavg_s4tp dc = $current_s4tp
alter iavg_s4tn dc = $current_s4tn
alter iavg_s5tp dc = $current_s5tp
alter iavg_s5tn dc = $current_s5tn
alter iavg_vth dc = $current_vth
alter iavg_vtl dc = $current_vtl
op
set patternB = $curplot
alter iavg_s3p8 dc = $current_s3p8
alter iavg_s3n8 dc = $current_s3n8
alter iavg_s4p4 dc = 0
alter iavg_s4n4 dc = 0
alter iavg_s4p8 dc = $current_s4p8
alter iavg_s4n8 dc = $current_s4n8
alter iavg_s4p12 dc = $current_s4p12
alter iavg_s4n12 dc = $current_s4n12
alter iavg_s5p2 dc = 0
alter iavg_s5n2 dc = 0
alter iavg_s5p4 dc = 0
alter iavg_s5n4 dc = 0
alter iavg_s5p6 dc = 0
alter iavg_s5n6 dc = 0
alter iavg_s5p8 dc = 0
alter iavg_s5n8 dc = 0
alter iavg_s5p10 dc = $current_s5p10
alter iavg_s5n10 dc = $current_s5n10
alter iavg_s5p12 dc = $current_s5p12
alter iavg_s5n12 dc = $current_s5n12
alter iavg_s5p14 dc = $current_s5p14
alter iavg_s5n14 dc = $current_s5n14
alter iavg_s2p8 dc = $current_s2p8
alter iavg_s2n8 dc = $current_s2n8
alter iavg_s3tp dc = $current_s3tp
alter iavg_s3tn dc = $current_s3tn
alter iavg_s4tp dc = $current_s4tp
alter iavg_s4tn dc = $current_s4tn
alter iavg_s5tp dc = $current_s5tp
alter iavg_s5tn dc = $current_s5tn
alter iavg_vth dc = $current_vth
alter iavg_vtl dc = $current_vtl
op
set patternC = $curplot
alter iavg_s3p8 dc = 0
alter iavg_s3n8 dc = 0
alter iavg_s4p4 dc = $current_s4p4
alter iavg_s4n4 dc = $current_s4n4
alter iavg_s4p8 dc = 0
alter iavg_s4n8 dc = 0
alter iavg_s4p12 dc = 0
alter iavg_s4n12 dc = 0
alter iavg_s5p2 dc = 0
alter iavg_s5n2 dc = 0
alter iavg_s5p4 dc = $current_s5p4
alter iavg_s5n4 dc = $current_s5n4
alter iavg_s5p6 dc = $current_s5p6
alter iavg_s5n6 dc = $current_s5n6
alter iavg_s5p8 dc = 0
alter iavg_s5n8 dc = 0
alter iavg_s5p10 dc = 0
alter iavg_s5n10 dc = 0
alter iavg_s5p12 dc = 0
alter iavg_s5n12 dc = 0
alter iavg_s5p14 dc = 0
alter iavg_s5n14 dc = 0
alter iavg_s2p8 dc = $current_s2p8
alter iavg_s2n8 dc = $current_s2n8
alter iavg_s3tp dc = $current_s3tp
alter iavg_s3tn dc = $current_s3tn
alter iavg_s4tp dc = $current_s4tp
alter iavg_s4tn dc = $current_s4tn
alter iavg_s5tp dc = $current_s5tp
alter iavg_s5tn dc = $current_s5tn
alter iavg_vth dc = $current_vth
alter iavg_vtl dc = $current_vtl
op
set patternD = $curplot
setplot const
let dc_s28_i = {$patternI}.s2p8 - {$patternI}.s2n8 - {$unloaded}.s2p8 + {$unloaded}.s2n8
let dc_s28_a = {$patternA}.s2p8 - {$patternA}.s2n8 - {$unloaded}.s2p8 + {$unloaded}.s2n8
let dc_s28_b = {$patternB}.s2p8 - {$patternB}.s2n8 - {$unloaded}.s2p8 + {$unloaded}.s2n8
let dc_s28_c = {$patternC}.s2p8 - {$patternC}.s2n8 - {$unloaded}.s2p8 + {$unloaded}.s2n8
let dc_s28_d = {$patternD}.s2p8 - {$patternD}.s2n8 - {$unloaded}.s2p8 + {$unloaded}.s2n8
let hi = max(max(max(dc_s28_i, dc_s28_a), max(dc_s28_b, dc_s28_c)), dc_s28_d)
let lo = min(min(min(dc_s28_i, dc_s28_a), min(dc_s28_b, dc_s28_c)), dc_s28_d)
let idle_s28_pct = 100 * dc_s28_i / (16 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s28_mv = (hi - lo) * 1e3
print idle_s28_pct spread_s28_mv
let dc_s3t_i = {$patternI}.s3tp - {$patternI}.s3tn - {$unloaded}.s3tp + {$unloaded}.s3tn
let dc_s3t_a = {$patternA}.s3tp - {$patternA}.s3tn - {$unloaded}.s3tp + {$unloaded}.s3tn
let dc_s3t_b = {$patternB}.s3tp - {$patternB}.s3tn - {$unloaded}.s3tp + {$unloaded}.s3tn
let dc_s3t_c = {$patternC}.s3tp - {$patternC}.s3tn - {$unloaded}.s3tp + {$unloaded}.s3tn
let dc_s3t_d = {$patternD}.s3tp - {$patternD}.s3tn - {$unloaded}.s3tp + {$unloaded}.s3tn
let hi = max(max(max(dc_s3t_i, dc_s3t_a), max(dc_s3t_b, dc_s3t_c)), dc_s3t_d)
let lo = min(min(min(dc_s3t_i, dc_s3t_a), min(dc_s3t_b, dc_s3t_c)), dc_s3t_d)
let idle_s3t_pct = 100 * dc_s3t_i / (8 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s3t_mv = (hi - lo) * 1e3
print idle_s3t_pct spread_s3t_mv
let dc_s38_i = {$patternI}.s3p8 - {$patternI}.s3n8 - {$unloaded}.s3p8 + {$unloaded}.s3n8
let dc_s38_a = {$patternA}.s3p8 - {$patternA}.s3n8 - {$unloaded}.s3p8 + {$unloaded}.s3n8
let dc_s38_b = {$patternB}.s3p8 - {$patternB}.s3n8 - {$unloaded}.s3p8 + {$unloaded}.s3n8
let dc_s38_c = {$patternC}.s3p8 - {$patternC}.s3n8 - {$unloaded}.s3p8 + {$unloaded}.s3n8
let dc_s38_d = {$patternD}.s3p8 - {$patternD}.s3n8 - {$unloaded}.s3p8 + {$unloaded}.s3n8
let hi = max(max(max(dc_s38_i, dc_s38_a), max(dc_s38_b, dc_s38_c)), dc_s38_d)
let lo = min(min(min(dc_s38_i, dc_s38_a), min(dc_s38_b, dc_s38_c)), dc_s38_d)
let idle_s38_pct = 100 * dc_s38_i / (16 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s38_mv = (hi - lo) * 1e3
print idle_s38_pct spread_s38_mv
let dc_s4t_i = {$patternI}.s4tp - {$patternI}.s4tn - {$unloaded}.s4tp + {$unloaded}.s4tn
let dc_s4t_a = {$patternA}.s4tp - {$patternA}.s4tn - {$unloaded}.s4tp + {$unloaded}.s4tn
let dc_s4t_b = {$patternB}.s4tp - {$patternB}.s4tn - {$unloaded}.s4tp + {$unloaded}.s4tn
let dc_s4t_c = {$patternC}.s4tp - {$patternC}.s4tn - {$unloaded}.s4tp + {$unloaded}.s4tn
let dc_s4t_d = {$patternD}.s4tp - {$patternD}.s4tn - {$unloaded}.s4tp + {$unloaded}.s4tn
let hi = max(max(max(dc_s4t_i, dc_s4t_a), max(dc_s4t_b, dc_s4t_c)), dc_s4t_d)
let lo = min(min(min(dc_s4t_i, dc_s4t_a), min(dc_s4t_b, dc_s4t_c)), dc_s4t_d)
let idle_s4t_pct = 100 * dc_s4t_i / (4 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s4t_mv = (hi - lo) * 1e3
print idle_s4t_pct spread_s4t_mv
let dc_s44_i = {$patternI}.s4p4 - {$patternI}.s4n4 - {$unloaded}.s4p4 + {$unloaded}.s4n4
let dc_s44_a = {$patternA}.s4p4 - {$patternA}.s4n4 - {$unloaded}.s4p4 + {$unloaded}.s4n4
let dc_s44_b = {$patternB}.s4p4 - {$patternB}.s4n4 - {$unloaded}.s4p4 + {$unloaded}.s4n4
let dc_s44_c = {$patternC}.s4p4 - {$patternC}.s4n4 - {$unloaded}.s4p4 + {$unloaded}.s4n4
let dc_s44_d = {$patternD}.s4p4 - {$patternD}.s4n4 - {$unloaded}.s4p4 + {$unloaded}.s4n4
let hi = max(max(max(dc_s44_i, dc_s44_a), max(dc_s44_b, dc_s44_c)), dc_s44_d)
let lo = min(min(min(dc_s44_i, dc_s44_a), min(dc_s44_b, dc_s44_c)), dc_s44_d)
let idle_s44_pct = 100 * dc_s44_i / (8 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s44_mv = (hi - lo) * 1e3
print idle_s44_pct spread_s44_mv
let dc_s48_i = {$patternI}.s4p8 - {$patternI}.s4n8 - {$unloaded}.s4p8 + {$unloaded}.s4n8
let dc_s48_a = {$patternA}.s4p8 - {$patternA}.s4n8 - {$unloaded}.s4p8 + {$unloaded}.s4n8
let dc_s48_b = {$patternB}.s4p8 - {$patternB}.s4n8 - {$unloaded}.s4p8 + {$unloaded}.s4n8
let dc_s48_c = {$patternC}.s4p8 - {$patternC}.s4n8 - {$unloaded}.s4p8 + {$unloaded}.s4n8
let dc_s48_d = {$patternD}.s4p8 - {$patternD}.s4n8 - {$unloaded}.s4p8 + {$unloaded}.s4n8
let hi = max(max(max(dc_s48_i, dc_s48_a), max(dc_s48_b, dc_s48_c)), dc_s48_d)
let lo = min(min(min(dc_s48_i, dc_s48_a), min(dc_s48_b, dc_s48_c)), dc_s48_d)
let idle_s48_pct = 100 * dc_s48_i / (16 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s48_mv = (hi - lo) * 1e3
print idle_s48_pct spread_s48_mv
let dc_s412_i = {$patternI}.s4p12 - {$patternI}.s4n12 - {$unloaded}.s4p12 + {$unloaded}.s4n12
let dc_s412_a = {$patternA}.s4p12 - {$patternA}.s4n12 - {$unloaded}.s4p12 + {$unloaded}.s4n12
let dc_s412_b = {$patternB}.s4p12 - {$patternB}.s4n12 - {$unloaded}.s4p12 + {$unloaded}.s4n12
let dc_s412_c = {$patternC}.s4p12 - {$patternC}.s4n12 - {$unloaded}.s4p12 + {$unloaded}.s4n12
let dc_s412_d = {$patternD}.s4p12 - {$patternD}.s4n12 - {$unloaded}.s4p12 + {$unloaded}.s4n12
let hi = max(max(max(dc_s412_i, dc_s412_a), max(dc_s412_b, dc_s412_c)), dc_s412_d)
let lo = min(min(min(dc_s412_i, dc_s412_a), min(dc_s412_b, dc_s412_c)), dc_s412_d)
let idle_s412_pct = 100 * dc_s412_i / (24 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s412_mv = (hi - lo) * 1e3
print idle_s412_pct spread_s412_mv
let dc_s5t_i = {$patternI}.s5tp - {$patternI}.s5tn - {$unloaded}.s5tp + {$unloaded}.s5tn
let dc_s5t_a = {$patternA}.s5tp - {$patternA}.s5tn - {$unloaded}.s5tp + {$unloaded}.s5tn
let dc_s5t_b = {$patternB}.s5tp - {$patternB}.s5tn - {$unloaded}.s5tp + {$unloaded}.s5tn
let dc_s5t_c = {$patternC}.s5tp - {$patternC}.s5tn - {$unloaded}.s5tp + {$unloaded}.s5tn
let dc_s5t_d = {$patternD}.s5tp - {$patternD}.s5tn - {$unloaded}.s5tp + {$unloaded}.s5tn
let hi = max(max(max(dc_s5t_i, dc_s5t_a), max(dc_s5t_b, dc_s5t_c)), dc_s5t_d)
let lo = min(min(min(dc_s5t_i, dc_s5t_a), min(dc_s5t_b, dc_s5t_c)), dc_s5t_d)
let idle_s5t_pct = 100 * dc_s5t_i / (2 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s5t_mv = (hi - lo) * 1e3
print idle_s5t_pct spread_s5t_mv
let dc_s52_i = {$patternI}.s5p2 - {$patternI}.s5n2 - {$unloaded}.s5p2 + {$unloaded}.s5n2
let dc_s52_a = {$patternA}.s5p2 - {$patternA}.s5n2 - {$unloaded}.s5p2 + {$unloaded}.s5n2
let dc_s52_b = {$patternB}.s5p2 - {$patternB}.s5n2 - {$unloaded}.s5p2 + {$unloaded}.s5n2
let dc_s52_c = {$patternC}.s5p2 - {$patternC}.s5n2 - {$unloaded}.s5p2 + {$unloaded}.s5n2
let dc_s52_d = {$patternD}.s5p2 - {$patternD}.s5n2 - {$unloaded}.s5p2 + {$unloaded}.s5n2
let hi = max(max(max(dc_s52_i, dc_s52_a), max(dc_s52_b, dc_s52_c)), dc_s52_d)
let lo = min(min(min(dc_s52_i, dc_s52_a), min(dc_s52_b, dc_s52_c)), dc_s52_d)
let idle_s52_pct = 100 * dc_s52_i / (4 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s52_mv = (hi - lo) * 1e3
print idle_s52_pct spread_s52_mv
let dc_s54_i = {$patternI}.s5p4 - {$patternI}.s5n4 - {$unloaded}.s5p4 + {$unloaded}.s5n4
let dc_s54_a = {$patternA}.s5p4 - {$patternA}.s5n4 - {$unloaded}.s5p4 + {$unloaded}.s5n4
let dc_s54_b = {$patternB}.s5p4 - {$patternB}.s5n4 - {$unloaded}.s5p4 + {$unloaded}.s5n4
let dc_s54_c = {$patternC}.s5p4 - {$patternC}.s5n4 - {$unloaded}.s5p4 + {$unloaded}.s5n4
let dc_s54_d = {$patternD}.s5p4 - {$patternD}.s5n4 - {$unloaded}.s5p4 + {$unloaded}.s5n4
let hi = max(max(max(dc_s54_i, dc_s54_a), max(dc_s54_b, dc_s54_c)), dc_s54_d)
let lo = min(min(min(dc_s54_i, dc_s54_a), min(dc_s54_b, dc_s54_c)), dc_s54_d)
let idle_s54_pct = 100 * dc_s54_i / (8 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s54_mv = (hi - lo) * 1e3
print idle_s54_pct spread_s54_mv
let dc_s56_i = {$patternI}.s5p6 - {$patternI}.s5n6 - {$unloaded}.s5p6 + {$unloaded}.s5n6
let dc_s56_a = {$patternA}.s5p6 - {$patternA}.s5n6 - {$unloaded}.s5p6 + {$unloaded}.s5n6
let dc_s56_b = {$patternB}.s5p6 - {$patternB}.s5n6 - {$unloaded}.s5p6 + {$unloaded}.s5n6
let dc_s56_c = {$patternC}.s5p6 - {$patternC}.s5n6 - {$unloaded}.s5p6 + {$unloaded}.s5n6
let dc_s56_d = {$patternD}.s5p6 - {$patternD}.s5n6 - {$unloaded}.s5p6 + {$unloaded}.s5n6
let hi = max(max(max(dc_s56_i, dc_s56_a), max(dc_s56_b, dc_s56_c)), dc_s56_d)
let lo = min(min(min(dc_s56_i, dc_s56_a), min(dc_s56_b, dc_s56_c)), dc_s56_d)
let idle_s56_pct = 100 * dc_s56_i / (12 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s56_mv = (hi - lo) * 1e3
print idle_s56_pct spread_s56_mv
let dc_s58_i = {$patternI}.s5p8 - {$patternI}.s5n8 - {$unloaded}.s5p8 + {$unloaded}.s5n8
let dc_s58_a = {$patternA}.s5p8 - {$patternA}.s5n8 - {$unloaded}.s5p8 + {$unloaded}.s5n8
let dc_s58_b = {$patternB}.s5p8 - {$patternB}.s5n8 - {$unloaded}.s5p8 + {$unloaded}.s5n8
let dc_s58_c = {$patternC}.s5p8 - {$patternC}.s5n8 - {$unloaded}.s5p8 + {$unloaded}.s5n8
let dc_s58_d = {$patternD}.s5p8 - {$patternD}.s5n8 - {$unloaded}.s5p8 + {$unloaded}.s5n8
let hi = max(max(max(dc_s58_i, dc_s58_a), max(dc_s58_b, dc_s58_c)), dc_s58_d)
let lo = min(min(min(dc_s58_i, dc_s58_a), min(dc_s58_b, dc_s58_c)), dc_s58_d)
let idle_s58_pct = 100 * dc_s58_i / (16 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s58_mv = (hi - lo) * 1e3
print idle_s58_pct spread_s58_mv
let dc_s510_i = {$patternI}.s5p10 - {$patternI}.s5n10 - {$unloaded}.s5p10 + {$unloaded}.s5n10
let dc_s510_a = {$patternA}.s5p10 - {$patternA}.s5n10 - {$unloaded}.s5p10 + {$unloaded}.s5n10
let dc_s510_b = {$patternB}.s5p10 - {$patternB}.s5n10 - {$unloaded}.s5p10 + {$unloaded}.s5n10
let dc_s510_c = {$patternC}.s5p10 - {$patternC}.s5n10 - {$unloaded}.s5p10 + {$unloaded}.s5n10
let dc_s510_d = {$patternD}.s5p10 - {$patternD}.s5n10 - {$unloaded}.s5p10 + {$unloaded}.s5n10
let hi = max(max(max(dc_s510_i, dc_s510_a), max(dc_s510_b, dc_s510_c)), dc_s510_d)
let lo = min(min(min(dc_s510_i, dc_s510_a), min(dc_s510_b, dc_s510_c)), dc_s510_d)
let idle_s510_pct = 100 * dc_s510_i / (20 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s510_mv = (hi - lo) * 1e3
print idle_s510_pct spread_s510_mv
let dc_s512_i = {$patternI}.s5p12 - {$patternI}.s5n12 - {$unloaded}.s5p12 + {$unloaded}.s5n12
let dc_s512_a = {$patternA}.s5p12 - {$patternA}.s5n12 - {$unloaded}.s5p12 + {$unloaded}.s5n12
let dc_s512_b = {$patternB}.s5p12 - {$patternB}.s5n12 - {$unloaded}.s5p12 + {$unloaded}.s5n12
let dc_s512_c = {$patternC}.s5p12 - {$patternC}.s5n12 - {$unloaded}.s5p12 + {$unloaded}.s5n12
let dc_s512_d = {$patternD}.s5p12 - {$patternD}.s5n12 - {$unloaded}.s5p12 + {$unloaded}.s5n12
let hi = max(max(max(dc_s512_i, dc_s512_a), max(dc_s512_b, dc_s512_c)), dc_s512_d)
let lo = min(min(min(dc_s512_i, dc_s512_a), min(dc_s512_b, dc_s512_c)), dc_s512_d)
let idle_s512_pct = 100 * dc_s512_i / (24 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s512_mv = (hi - lo) * 1e3
print idle_s512_pct spread_s512_mv
let dc_s514_i = {$patternI}.s5p14 - {$patternI}.s5n14 - {$unloaded}.s5p14 + {$unloaded}.s5n14
let dc_s514_a = {$patternA}.s5p14 - {$patternA}.s5n14 - {$unloaded}.s5p14 + {$unloaded}.s5n14
let dc_s514_b = {$patternB}.s5p14 - {$patternB}.s5n14 - {$unloaded}.s5p14 + {$unloaded}.s5n14
let dc_s514_c = {$patternC}.s5p14 - {$patternC}.s5n14 - {$unloaded}.s5p14 + {$unloaded}.s5n14
let dc_s514_d = {$patternD}.s5p14 - {$patternD}.s5n14 - {$unloaded}.s5p14 + {$unloaded}.s5n14
let hi = max(max(max(dc_s514_i, dc_s514_a), max(dc_s514_b, dc_s514_c)), dc_s514_d)
let lo = min(min(min(dc_s514_i, dc_s514_a), min(dc_s514_b, dc_s514_c)), dc_s514_d)
let idle_s514_pct = 100 * dc_s514_i / (28 * 12.5e-3 * fs_v / 0.8 * vref_v / 1.3)
let spread_s514_mv = (hi - lo) * 1e3
print idle_s514_pct spread_s514_mv
let vcm_shift_mv = ({$patternC}.vcm - {$unloaded}.vcm) * 1e3
let trim_rail_shift_mv = ({$patternC}.vth - {$patternC}.vtl - {$unloaded}.vth + {$unloaded}.vtl) * 1e3
print vcm_shift_mv trim_rail_shift_mv

* range change with the residue selects idle: rng falls at 50 ns and rises at 1550 ns. The pairs are sampled
* 0.1 ns before each sampling edge, and a conversion is invalid until every pair is within 0.25 mV of its
* final difference.
alter @vrngin[pwl] = [ 0 $&vdd_v 50n $&vdd_v 50.1n 0 1550n 0 1550.1n $&vdd_v ]
save v(s2p8) v(s2n8) v(s3tp) v(s3tn) v(s3p8) v(s3n8) v(s4tp) v(s4tn) v(s4p4) v(s4n4) v(s4p8) v(s4n8) v(s4p12) v(s4n12) v(s5tp)
+ v(s5tn) v(s5p2) v(s5n2) v(s5p4) v(s5n4) v(s5p6) v(s5n6) v(s5p8) v(s5n8) v(s5p10) v(s5n10) v(s5p12) v(s5n12) v(s5p14) v(s5n14)
tran 20n 3064.9n 4.9n 0.5n
linearize
let invalid_fall = 0
let invalid_rise = 0
let last = length(time) - 1
let diff = v(s2p8) - v(s2n8)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s3tp) - v(s3tn)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s3p8) - v(s3n8)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s4tp) - v(s4tn)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s4p4) - v(s4n4)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s4p8) - v(s4n8)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s4p12) - v(s4n12)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5tp) - v(s5tn)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p2) - v(s5n2)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p4) - v(s5n4)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p6) - v(s5n6)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p8) - v(s5n8)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p10) - v(s5n10)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p12) - v(s5n12)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let diff = v(s5p14) - v(s5n14)
let off = abs(diff - diff[77]) gt 0.25e-3
let invalid_fall = max(invalid_fall, vecmax(off[3, 77] * (vector(75) + 1)))
let off = abs(diff - diff[last]) gt 0.25e-3
let invalid_rise = max(invalid_rise, vecmax(off[78, last] * (vector(last - 77) + 1)))
let invalid_conversions = max(invalid_fall, invalid_rise)
print invalid_fall invalid_rise invalid_conversions
.endc

.end
