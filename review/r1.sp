* r1: the converter at ss_cold with inputs placed by bisection on one threshold of each stage
* Conversion 0 starts from unknown latches and is not judged. Conversions 1 to 5 each hold the input of one stage's
* bisection: stage 1 at x = 0, stage 2 (lo) at -1/2, stage 3 (hi, crossed fold) at -3/4, stage 4 (lo, residue 1/2) at
* 5/8 and stage 5 (hi, crossed fold, residue 3/8) at -7/16. Every code seen must be one of the two beside the
* threshold, and every conversion must end before the next sampling edge.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include spice/phebe_adc.sp

.param period = 20n
.param tfirst = 5n
.param rngv = {fs_vpp > 1.2 ? vdd : 0}

vvdd vdd 0 {vdd}
vh half 0 {vdd/2}
vfs fullscale 0 {fs_vpp}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}
vcal cal 0 0
vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* inputs rewritten by the control loop before every run
vip ipsrc 0 pwl(0 0.9 1 0.9)
vin insrc 0 pwl(0 0.9 1 0.9)
rip ipsrc vip 50
rin insrc vin 50

xadc vdd 0 vref vip vin vcm clk rng cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_adc

* Time steps: at the default trtol the latches regenerate in two or three steps and the decision follows the
* truncation error, not the inputs; trtol=3 resolves them (trtol=1 and a 25 ps step give the same codes).
* bypass=1 skips devices whose terminals did not move: the tt ramp took a third less CPU with the same 128 codes.
.option klu trtol=3 bypass=1
.save v(half) v(fullscale) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(done) v(dec_valid)
.tran 0.5n 145n
.control
let threshold = vector(5)
* negative values in parentheses, or compose reads "0 -0.5" as one difference
compose threshold values 0 (-0.5) (-0.75) 0.625 (-0.4375)
compose below values 15 7 3 25 8
* one LSB (1/16) either side, so that every input tried lies within an LSB of the threshold
let low = threshold - 0.0625
let high = threshold + 0.0625
let off_threshold = 0
let lost_conversions = 0
let timeouts = 0
let runs = 0
op
setplot const
let h = op1.v(half)
let scale = op1.v(fullscale)/4
while runs lt 13
  let mid = (low + high)/2
  let p0 = 0.9 + mid[0]*scale
  let p1 = 0.9 + mid[1]*scale
  let p2 = 0.9 + mid[2]*scale
  let p3 = 0.9 + mid[3]*scale
  let p4 = 0.9 + mid[4]*scale
  let n0 = 1.8 - p0
  let n1 = 1.8 - p1
  let n2 = 1.8 - p2
  let n3 = 1.8 - p3
  let n4 = 1.8 - p4
  alter @vip[pwl] = [ 0 $&p0 6e-9 $&p0 7e-9 $&p0 26e-9 $&p0 27e-9 $&p1 46e-9 $&p1 47e-9 $&p2 66e-9 $&p2 67e-9 $&p3 86e-9 $&p3 87e-9 $&p4 200e-9 $&p4 ]
  alter @vin[pwl] = [ 0 $&n0 6e-9 $&n0 7e-9 $&n0 26e-9 $&n0 27e-9 $&n1 46e-9 $&n1 47e-9 $&n2 66e-9 $&n2 67e-9 $&n3 86e-9 $&n3 87e-9 $&n4 200e-9 $&n4 ]
  tran 0.5n 145n
  let slot = 0
  while slot lt 5
* code of conversion slot+1 is registered on the next edge; done and dec_valid are read just before it
    let edge = 5e-9 + (slot + 2)*20e-9
    let read = edge + 10e-9
    let before = edge - 0.5e-9
    meas tran b4 find v(dout4) at=$&read
    meas tran b3 find v(dout3) at=$&read
    meas tran b2 find v(dout2) at=$&read
    meas tran b1 find v(dout1) at=$&read
    meas tran b0 find v(dout0) at=$&read
    meas tran finished find v(done) at=$&before
    meas tran valid find v(dec_valid) at=$&before
    let code = 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
    if code gt below[slot]
      let high[slot] = mid[slot]
    else
      let low[slot] = mid[slot]
    end
    if (code lt below[slot]) or (code gt below[slot] + 1)
      let off_threshold = off_threshold + 1
      echo "r1: run $&runs stage $&slot code $&code"
    end
    if finished lt h
      let lost_conversions = lost_conversions + 1
    end
    if valid lt h
      let timeouts = timeouts + 1
    end
    let slot = slot + 1
  end
  let runs = runs + 1
end
let trip = (low + high)/2 - threshold
echo "r1: trip points minus ideal thresholds, FS/2 units: $&trip"
print off_threshold lost_conversions timeouts
.endc
.end
