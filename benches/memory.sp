* memory: stage 5's decision at the 30/31 transition after a burst at mid-scale and after a burst at 15/16
* Each run converts a burst of six samples and then two samples at the test input. The hi comparator of stage 5
* decides the 30/31 transition; its differential input at the instant it is clocked shows what the residue lines
* still carry from the burst. A third run moves the test input by 1 mV to refer that difference to the input.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include spice/phebe_adc.sp

.param period = {1/fclk}
.param tfirst = 5n
.param burst = 6
.param tstop = {tfirst + (burst + 1.8)*period}
.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param xtest = {15/16*fs_vpp/2}
.param burst_high = 0
.param xburst = {burst_high*15/16*fs_vpp/2}
.param nudge = 0

vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10

vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* burst input until half a period before the first test sample, then the test input
vip ipsrc 0 pwl(0 {0.9 + xburst/2} {tfirst + (burst - 0.5)*period} {0.9 + xburst/2} {tfirst + (burst - 0.45)*period} {0.9 + (xtest + nudge)/2})
vin insrc 0 pwl(0 {0.9 - xburst/2} {tfirst + (burst - 0.5)*period} {0.9 - xburst/2} {tfirst + (burst - 0.45)*period} {0.9 - (xtest + nudge)/2})
rip ipsrc vip 50
rin insrc vin 50

vrng rng 0 {rngv}
vcal cal 0 0

xadc vdd 0 vref vip vin vcm clk rng cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_adc

* Time steps: at the default trtol the latches regenerate in two or three steps and the decision follows the
* truncation error, not the inputs; trtol=3 resolves them (trtol=1 and a 25 ps step give the same codes).
.option klu trtol=3
.save v(xadc.ck8) v(xadc.xstage5.xhi.cip) v(xadc.xstage5.xhi.cin) v(xadc.xstage5.xhi.crp) v(xadc.xstage5.xhi.crn)
.tran 0.1n {tstop}
.control
let seen = vector(3)
let case = 0
foreach burst_at 0 1 0
  if case eq 2
    alterparam nudge = 1e-3
  end
  alterparam burst_high = $burst_at
  reset
  run
* a failed meas keeps the old value, so each figure starts from a value no run can give
  let clocked = -1
  meas tran clocked when v(xadc.ck8)=0.9 rise=last
  if clocked < 0
    echo "memory: stage 5 hi never fired"
    quit 1
  end
  let diff = v(xadc.xstage5.xhi.cip) - v(xadc.xstage5.xhi.cin) - v(xadc.xstage5.xhi.crp) + v(xadc.xstage5.xhi.crn)
  let at_fire = 1e3
  meas tran at_fire find diff at=clocked
  if at_fire gt 10
    echo "memory: no comparator input at the firing instant"
    quit 1
  end
  let seen[case] = at_fire
  let case = case + 1
end
let gain = (seen[2] - seen[0]) / 1e-3
let trip_shift_mv = 1e3 * abs(seen[1] - seen[0]) / gain
print gain trip_shift_mv
.endc
.end
