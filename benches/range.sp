* range: phebe_adc at 0.9 of full scale below and above mid-scale, in the range that fs_vpp selects
* A converter whose ladder ignores rng reads 0 and 31 in the 1.6 Vpp range, or 8 and 23 in the 0.8 Vpp range, where it
* must read 1 and 30. Conversion 0 starts from unknown latches and is not judged.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include spice/phebe_adc.sp

.param period = 20n
.param tfirst = 5n
.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param swing = {0.9*fs_vpp/4}

vvdd vdd 0 {vdd}
vh half 0 {vdd/2}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}
vcal cal 0 0
vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* -0.9 for conversions 0 and 1, +0.9 for conversion 2, changed just after the sampling edges
vip ipsrc 0 pwl(0 {0.9 - swing} {tfirst + period + 1n} {0.9 - swing} {tfirst + period + 2n} {0.9 + swing})
vin insrc 0 pwl(0 {0.9 + swing} {tfirst + period + 1n} {0.9 + swing} {tfirst + period + 2n} {0.9 - swing})
rip ipsrc vip 50
rin insrc vin 50

xadc vdd 0 vref vip vin vcm clk rng cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_adc

* Time steps: at the default trtol the latches regenerate in two or three steps and the decision follows the
* truncation error, not the inputs; trtol=3 resolves them (trtol=1 and a 25 ps step give the same codes).
* bypass=1 skips devices whose terminals did not move: the tt ramp took a third less CPU with the same 128 codes.
.option klu trtol=3 bypass=1
.save v(half) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 0.5n {tfirst + 3*period + 12n}
.control
run
let h = v(half)[0]
let errors = 0
compose expected values 1 30
let n = 1
while n le 2
* conversion n is registered on edge n+1
  let at = 5e-9 + (n + 1)*20e-9 + 10e-9
  meas tran b4 find v(dout4) at=$&at
  meas tran b3 find v(dout3) at=$&at
  meas tran b2 find v(dout2) at=$&at
  meas tran b1 find v(dout1) at=$&at
  meas tran b0 find v(dout0) at=$&at
  let code = 16*(b4 gt h) + 8*(b3 gt h) + 4*(b2 gt h) + 2*(b1 gt h) + (b0 gt h)
  echo "range: conversion $&n code $&code"
  if code ne expected[n - 1]
    let errors = errors + 1
  end
  let n = n + 1
end
let code_errors = errors
print code_errors
.endc
.end
