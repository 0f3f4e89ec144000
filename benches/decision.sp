* decision: phebe_stage 5 mV from its trip point, outputs loaded by the sequencer
* Stage 4's lo slice fires from the sequencer's stage-1 clock. The trip point, threshold plus offset, is found first by
* bisection on the input; then one run sits 5 mV above it and one 5 mV below. Each run has one sampling edge, at 30 ns,
* so that a conversion started by the power-up state of the busy flop has timed out before it.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_stage.sp

.param period = 20n
.param tfirst = 30n
.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param threshold = {fs_vpp/16}

vvdd vdd 0 {vdd}
vh half 0 {vdd/2}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}
vcal cal 0 0

vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* input rewritten by the control block
vip ipsrc 0 0.9
vin insrc 0 0.9
vthreshold threshold 0 {threshold}
rip ipsrc vip 50
rin insrc vin 50

xladder vdd 0 vref rng vcm vtl vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8 s4p12 s4n12
+ s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* stage 4 with no residue and a straight fold; its lo slice fires on ck0
xstage vdd 0 vcm vip vin s4tp s4tn vcm vcm vcm vcm trk top hold 0 fs12 0 cal
+ ck0 0 c5p c5n c6p c6n vtl vth 0 0 0 0 0 0 0 0 0 0 phebe_stage

xsequencer vdd 0 clk cal 0 0 0 0 0 0 0 0 0 0 c5p c5n c6p c6n 0 0 0 0
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ top trk hold fs12 fs345 fx345 res3 res4 res5
+ pos30 neg30 pos40 neg40 pos41 neg41 pos50 neg50 pos51 neg51 pos52 neg52 pos53 neg53
+ dout4 dout3 dout2 dout1 dout0 done
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_sequencer

.option klu
.save v(half) v(threshold) v(ck0) v(c5p) v(c5n)
.tran 0.1n 45n
.control
op
setplot const
let h = op1.v(half)
let low = op1.v(threshold) - 0.03
let high = op1.v(threshold) + 0.03
repeat 9
  let mid = (low + high)/2
  let p = 0.9 + mid/2
  let n = 0.9 - mid/2
  alter vip dc = $&p
  alter vin dc = $&n
  tran 0.1n 45n
  meas tran won max v(c5p) from=31e-9 to=45e-9
  if won gt h
    let high = mid
  else
    let low = mid
  end
end
setplot const
let trip = (low + high)/2
let delay = vector(2)
let side = 0
foreach overdrive 5e-3 -5e-3
  let p = 0.9 + (trip + $overdrive)/2
  let n = 0.9 - (trip + $overdrive)/2
  alter vip dc = $&p
  alter vin dc = $&n
  tran 0.1n 45n
  meas tran clocked when v(ck0)=$&h rise=last
  if side eq 0
    meas tran decided when v(c5p)=$&h rise=last
  else
    meas tran decided when v(c5n)=$&h rise=last
  end
  let delay[side] = decided - clocked
  let side = side + 1
end
setplot const
let t_decide_ns = 1e9 * (delay[0] + delay[1] + abs(delay[0] - delay[1])) / 2
let trip_offset_mv = 1e3 * (trip - op1.v(threshold))
print t_decide_ns trip_offset_mv
.endc
.end
