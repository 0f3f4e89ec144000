* transfer_gain: ladder lines, residues and thresholds of the first converter while it converts
* Two conversions at mid-scale run first and are dropped, because the latches start unknown.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include spice/phebe_adc.sp

.param period = {1/fclk}
.param half = {fs_vpp/4}
.param tfirst = 5n
.param rngv = {fs_vpp > 1.2 ? vdd : 0}

* input x of each sample, held from 3 ns after the previous sampling edge
.param x2=0.27 x3=0.52 x4=0.77 x5=-0.27 x6=-0.52 x7=-0.77 x8=0.27 x9=0.52 x10=0.77
.param tchange = {tfirst + 3n}

vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10

vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

vip ipsrc 0 pwl(0 0.9 {tchange + period} 0.9 {tchange + period + 0.1n} {0.9 + x2*half}
+ {tchange + 2*period} {0.9 + x2*half} {tchange + 2*period + 0.1n} {0.9 + x3*half}
+ {tchange + 3*period} {0.9 + x3*half} {tchange + 3*period + 0.1n} {0.9 + x4*half}
+ {tchange + 4*period} {0.9 + x4*half} {tchange + 4*period + 0.1n} {0.9 + x5*half}
+ {tchange + 5*period} {0.9 + x5*half} {tchange + 5*period + 0.1n} {0.9 + x6*half}
+ {tchange + 6*period} {0.9 + x6*half} {tchange + 6*period + 0.1n} {0.9 + x7*half}
+ {tchange + 7*period} {0.9 + x7*half} {tchange + 7*period + 0.1n} {0.9 + x8*half}
+ {tchange + 8*period} {0.9 + x8*half} {tchange + 8*period + 0.1n} {0.9 + x9*half}
+ {tchange + 9*period} {0.9 + x9*half} {tchange + 9*period + 0.1n} {0.9 + x10*half})
vin insrc 0 pwl(0 0.9 {tchange + period} 0.9 {tchange + period + 0.1n} {0.9 - x2*half}
+ {tchange + 2*period} {0.9 - x2*half} {tchange + 2*period + 0.1n} {0.9 - x3*half}
+ {tchange + 3*period} {0.9 - x3*half} {tchange + 3*period + 0.1n} {0.9 - x4*half}
+ {tchange + 4*period} {0.9 - x4*half} {tchange + 4*period + 0.1n} {0.9 - x5*half}
+ {tchange + 5*period} {0.9 - x5*half} {tchange + 5*period + 0.1n} {0.9 - x6*half}
+ {tchange + 6*period} {0.9 - x6*half} {tchange + 6*period + 0.1n} {0.9 - x7*half}
+ {tchange + 7*period} {0.9 - x7*half} {tchange + 7*period + 0.1n} {0.9 - x8*half}
+ {tchange + 8*period} {0.9 - x8*half} {tchange + 8*period + 0.1n} {0.9 - x9*half}
+ {tchange + 9*period} {0.9 - x9*half} {tchange + 9*period + 0.1n} {0.9 - x10*half})
rip ipsrc vip 50
rin insrc vin 50

vrng rng 0 {rngv}
vcal cal 0 0

xadc vdd 0 vref vip vin vcm clk rng cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_adc

cd4 dout4 0 10f
cd3 dout3 0 10f
cd2 dout2 0 10f
cd1 dout1 0 10f
cd0 dout0 0 10f

* a second ladder alone, for its pair resistance under a loop current from p to n
vref2 vref2 0 {vref}
xref vdd 0 vref2 rng vcm2 vtl2 vth2 r2p8 r2n8 r3tp r3tn r3p8 r3n8 r4tp r4tn r4p4 r4n4 r4p8 r4n8 r4p12 r4n12
+ r5tp r5tn r5p2 r5n2 r5p4 r5n4 r5p6 r5n6 r5p8 r5n8 r5p10 r5n10 r5p12 r5n12 r5p14 r5n14 phebe_ladder
itest8p r2p8 0 dc 0
itest8n 0 r2n8 dc 0
itest4p r3tp 0 dc 0
itest4n 0 r3tn dc 0

.option klu
.csparam fs_v={fs_vpp}
.csparam vref_v={vref}
.csparam tfirst_s={tfirst}
.csparam period_s={period}
.save v(clk) v(vip) v(vin) v(vcm) v(xadc.trk)
+ v(xadc.ck2) v(xadc.ck4)
+ v(xadc.s2p8) v(xadc.s2n8) v(xadc.s3tp) v(xadc.s3tn) v(xadc.s3p8) v(xadc.s3n8) v(xadc.s4tp) v(xadc.s4tn)
+ v(xadc.s4p8) v(xadc.s4n8) v(xadc.s4p12) v(xadc.s4n12) v(xadc.s5tp) v(xadc.s5tn) v(xadc.s5p8) v(xadc.s5n8) v(xadc.s5p14) v(xadc.s5n14)
+ v(xadc.xladder.linep8) v(xadc.xladder.linen8) v(xadc.xladder.linep4) v(xadc.xladder.linen4)
+ v(xadc.xstage2.xhi.xsampler.sp_b) v(xadc.xstage2.xhi.xsampler.sn_b)
+ v(xadc.xstage3.xhi.xsampler.sp_b) v(xadc.xstage3.xhi.xsampler.sn_b)
+ v(xadc.xstage3.xhi.xsampler.tp_b) v(xadc.xstage3.xhi.xsampler.tn_b)
+ v(xadc.xstage1.xslice.xsampler.sp_b) v(xadc.xstage1.xslice.xsampler.sn_b)
+ v(r2p8) v(r2n8) v(r3tp) v(r3tn)
.control
set num_threads=1
tran 20p 225n 0 100p
linearize
define at(vec, tv) vec[tv / 20p]
let segment = 12.5e-3 * fs_v / 0.8 * vref_v / 1.3

* pair levels against their ideal tap difference, before the first conversion and after ten
let start_s2p8_pct = 100 * (at(v(xadc.s2p8) - v(xadc.s2n8), 2n) / (16 * segment) - 1)
let end_s2p8_pct = 100 * (at(v(xadc.s2p8) - v(xadc.s2n8), 224n) / (16 * segment) - 1)
print start_s2p8_pct end_s2p8_pct
let start_s3p8_pct = 100 * (at(v(xadc.s3p8) - v(xadc.s3n8), 2n) / (16 * segment) - 1)
let end_s3p8_pct = 100 * (at(v(xadc.s3p8) - v(xadc.s3n8), 224n) / (16 * segment) - 1)
print start_s3p8_pct end_s3p8_pct
let start_s4p12_pct = 100 * (at(v(xadc.s4p12) - v(xadc.s4n12), 2n) / (24 * segment) - 1)
let end_s4p12_pct = 100 * (at(v(xadc.s4p12) - v(xadc.s4n12), 224n) / (24 * segment) - 1)
print start_s4p12_pct end_s4p12_pct
let start_s5p14_pct = 100 * (at(v(xadc.s5p14) - v(xadc.s5n14), 2n) / (28 * segment) - 1)
let end_s5p14_pct = 100 * (at(v(xadc.s5p14) - v(xadc.s5n14), 224n) / (28 * segment) - 1)
print start_s5p14_pct end_s5p14_pct
let start_s3tp_pct = 100 * (at(v(xadc.s3tp) - v(xadc.s3tn), 2n) / (8 * segment) - 1)
let end_s3tp_pct = 100 * (at(v(xadc.s3tp) - v(xadc.s3tn), 224n) / (8 * segment) - 1)
print start_s3tp_pct end_s3tp_pct
let start_s4tp_pct = 100 * (at(v(xadc.s4tp) - v(xadc.s4tn), 2n) / (4 * segment) - 1)
let end_s4tp_pct = 100 * (at(v(xadc.s4tp) - v(xadc.s4tn), 224n) / (4 * segment) - 1)
print start_s4tp_pct end_s4tp_pct
let start_s5tp_pct = 100 * (at(v(xadc.s5tp) - v(xadc.s5tn), 2n) / (2 * segment) - 1)
let end_s5tp_pct = 100 * (at(v(xadc.s5tp) - v(xadc.s5tn), 224n) / (2 * segment) - 1)
print start_s5tp_pct end_s5tp_pct
let vcm_rise_mv = (at(v(vcm), 224n) - at(v(vcm), 2n)) * 1e3
print vcm_rise_mv

* conversion 9 (x = 0.52): stage 2 hi and stage 3 hi residues on their plates when each comparator fires
let t9 = tfirst_s + 9 * period_s
meas tran fire2 when v(xadc.ck2)=0.9 rise=1 from=$&t9
meas tran fire4 when v(xadc.ck4)=0.9 rise=1 from=$&t9
meas tran open9 when v(xadc.trk)=0.9 fall=1 from=$&t9
let plate2 = at(v(xadc.xstage2.xhi.xsampler.sp_b) - v(xadc.xstage2.xhi.xsampler.sn_b), fire2 - 40p)
let plate4 = at(v(xadc.xstage3.xhi.xsampler.sp_b) - v(xadc.xstage3.xhi.xsampler.sn_b), fire4 - 40p)
let residue_stage2_pct = 100 * (plate2 / (16 * segment) - 1)
let residue_stage3_pct = 100 * (plate4 / (16 * segment) - 1)
let line_stage2_pct = 100 * (at(v(xadc.s2p8) - v(xadc.s2n8), fire2 - 40p) / (16 * segment) - 1)
let threshold_stage3_pct = 100 * (at(v(xadc.xstage3.xhi.xsampler.tp_b) - v(xadc.xstage3.xhi.xsampler.tn_b), open9 - 10p) / (8 * segment) - 1)
let input_stage1_pct = 100 * (at(v(xadc.xstage1.xslice.xsampler.sp_b) - v(xadc.xstage1.xslice.xsampler.sn_b), open9 - 10p) / at(v(vip) - v(vin), open9) - 1)
print residue_stage2_pct line_stage2_pct residue_stage3_pct threshold_stage3_pct input_stage1_pct

* charge that conversion 9 draws from each master through its copies (129.5 ohm at tt)
let first = (t9 - 0.2n) / 20p
let last = (t9 + period_s - 0.2n) / 20p
foreach c s2 s3 s4 s5
  let q_{$c}p8_fc = mean(v(xadc.xladder.linep8)[first, last] - v(xadc.{$c}p8)[first, last]) * period_s / 129.5 * 1e15
  let q_{$c}n8_fc = mean(v(xadc.xladder.linen8)[first, last] - v(xadc.{$c}n8)[first, last]) * period_s / 129.5 * 1e15
  print q_{$c}p8_fc q_{$c}n8_fc
end
let q_s3tp_fc = mean(v(xadc.xladder.linep4)[first, last] - v(xadc.s3tp)[first, last]) * period_s / 129.5 * 1e15
let q_s3tn_fc = mean(v(xadc.xladder.linen4)[first, last] - v(xadc.s3tn)[first, last]) * period_s / 129.5 * 1e15
print q_s3tp_fc q_s3tn_fc

* pair resistance of the ladder alone, loop current of 1 uA from p to n
op
set base = $curplot
alter itest8p dc = 1e-6
alter itest8n dc = 1e-6
op
let rpair8_ohm = ({$base}.r2p8 - {$base}.r2n8 - v(r2p8) + v(r2n8)) / 1e-6
print rpair8_ohm
alter itest8p dc = 0
alter itest8n dc = 0
alter itest4p dc = 1e-6
alter itest4n dc = 1e-6
op
let rpair4_ohm = ({$base}.r3tp - {$base}.r3tn - v(r3tp) + v(r3tn)) / 1e-6
print rpair4_ohm
.endc
.end
