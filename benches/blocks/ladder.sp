* phebe_ladder: tap accuracy, line kick, range change and line resistance

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rrefsrc vrefsrc vref 10

xdut vdd 0 vref rng vcm vtl vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4
+ s4p8 s4n8 s4p12 s4n12 s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8
+ s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* rng starts in the 1.6 Vpp range and falls at 50 ns
vrngin rngin 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xrngbuf rngin 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2

* threshold pairs of two slices on each threshold line
.subckt tload line
xc1 line 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
xc2 line 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
.ends
xt3p s3tp tload
xt3n s3tn tload
xt4p s4tp tload
xt4n s4tn tload
xt5p s5tp tload
xt5n s5tn tload

* residue kick, a 53 fF plate precharged to vcm and then switched onto a line
.subckt kick line vcm vdd pre pre_n hit hit_n
xcs plate 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
xpn vcm pre plate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp vcm pre_n plate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A small low-Vt switch settles near 1 V at ss_cold too, and its channel charge stays a
* fraction of the plate's.
xhn line hit plate 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp line hit_n plate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt drive in out vdd
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends

* s5p14 at 10 ns, s5p8 at 30 ns
vpre1 pre1in 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vpren1 pren1in 0 pwl(0 0 8n 0 8.1n {vdd})
vhit1 hit1in 0 pwl(0 0 10n 0 10.1n {vdd})
vhitn1 hitn1in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xd1 pre1in pre1 vdd drive
xd2 pren1in pren1 vdd drive
xd3 hit1in hit1 vdd drive
xd4 hitn1in hitn1 vdd drive
xk1 s5p14 vcm vdd pre1 pren1 hit1 hitn1 kick

vpre2 pre2in 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)
vpren2 pren2in 0 pwl(0 0 28n 0 28.1n {vdd})
vhit2 hit2in 0 pwl(0 0 30n 0 30.1n {vdd})
vhitn2 hitn2in 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
xd5 pre2in pre2 vdd drive
xd6 pren2in pren2 vdd drive
xd7 hit2in hit2 vdd drive
xd8 hitn2in hitn2 vdd drive
xk2 s5p8 vcm vdd pre2 pren2 hit2 hitn2 kick

* average residue load for the line resistance, used by the op runs only
iload1 s5p8 0 dc 0
iload2 0 s5n10 dc 0

.csparam vref_v={vref}
.csparam fclk_hz={fclk}

.control
set num_threads=1
save v(vref) v(vcm) v(vtl) v(vth) v(s2p8) v(s2n8) v(s3tp) v(s3tn) v(s4p8) v(s4p12) v(s4n12)
+ v(s5tp) v(s5tn) v(s5p2) v(s5n2) v(s5p4) v(s5n4) v(s5p6) v(s5n6) v(s5p8) v(s5n8)
+ v(s5p10) v(s5n10) v(s5p12) v(s5n12) v(s5p14) v(s5n14) i(vrefsrc)
tran 20p 1500n 0 0.2n

* Resample on the 20 ps step so that a time is an index. meas is avoided
* because it prints each result, and every printed value counts as a figure.
linearize
define at(vec, tv) vec[tv / 20p]

* supply
let current_ua = -at(i(vrefsrc), 5n) * 1e6
let power_uw = current_ua * vref_v
print current_ua power_uw

* tap errors against vref times the tap ratio, taps counted from vss
compose taps1 values 72 72 75 100 44 96 80 74
compose taps0 values 72 72 75 86 58 84 76 73
let ref1 = at(v(vref), 5n)
let ref0 = at(v(vref), 1490n)
let index = 0
foreach node vcm vtl vth s5p14 s5n14 s4p12 s3tp s5tp
  let err_{$node}_r1_mv = abs(at(v($node), 5n) - ref1 * taps1[index] / 104) * 1e3
  let err_{$node}_r0_mv = abs(at(v($node), 1490n) - ref0 * taps0[index] / 104) * 1e3
  print err_{$node}_r1_mv err_{$node}_r0_mv
  let index = index + 1
end

* kick on s5p14 at 10 ns and what s4p12 sees meanwhile
let base = at(v(s5p14), 9.9n)
let kick_s5p14_1ns_mv = abs(at(v(s5p14), 11n) - base) * 1e3
let kick_s5p14_2ns_mv = abs(at(v(s5p14), 12n) - base) * 1e3
let window = v(s4p12)[10n / 20p, 12n / 20p] - at(v(s4p12), 9.9n)
let kick_s4p12_mv = max(vecmax(window), -vecmin(window)) * 1e3
print kick_s5p14_1ns_mv kick_s5p14_2ns_mv kick_s4p12_mv

* kick on s5p8 at 30 ns and what s4p8 sees through the shared master line
let base = at(v(s5p8), 29.9n)
let kick_s5p8_1ns_mv = abs(at(v(s5p8), 31n) - base) * 1e3
let kick_s5p8_2ns_mv = abs(at(v(s5p8), 32n) - base) * 1e3
let window = v(s4p8)[30n / 20p, 32n / 20p] - at(v(s4p8), 29.9n)
let kick_s4p8_mv = max(vecmax(window), -vecmin(window)) * 1e3
print kick_s5p8_1ns_mv kick_s5p8_2ns_mv kick_s4p8_mv

* settling after rng falls, the last time any line is 0.5 mV off its final value
let settle = 0
foreach node s2p8 s2n8 s3tp s3tn s4p12 s4n12 s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14
  let off = abs(v($node) - at(v($node), 1500n)) gt 0.5e-3
  let settle = max(settle, vecmax(off * time) - 50n)
end
let settle_ns = settle * 1e9
let invalid_conversions = ceil(settle * fclk_hz)
print settle_ns invalid_conversions

* line resistance at rng = 1 from three operating points
op
set unloaded = $curplot
alter iload1 dc = 0.37e-6
op
set loaded_p = $curplot
alter iload1 dc = 0
alter iload2 dc = 0.37e-6
op
set loaded_n = $curplot
let shift_s5p8 = abs({$unloaded}.s5p8 - {$loaded_p}.s5p8)
let shift_s5n10 = abs({$unloaded}.s5n10 - {$loaded_n}.s5n10)
let rth_s5p8_ohm = shift_s5p8 / 0.37e-6
let rth_s5n10_ohm = shift_s5n10 / 0.37e-6
let shift_s5p8_mv = shift_s5p8 * 1e3
let shift_s5n10_mv = shift_s5n10 * 1e3
print rth_s5p8_ohm shift_s5p8_mv rth_s5n10_ohm shift_s5n10_mv
.endc

.end
