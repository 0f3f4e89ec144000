* calmode: the converter in calibration mode, trims at full magnitude
* Conversion n (1 to 8) sets comparator k's trim sign to bit floor((n-1)/2) of k, inverted on even n, so any two
* comparators differ in some conversion and a swapped trim bus or dec wire shows. Conversion 0 starts from unknown
* latches and is not judged. With cal = 1 each comparator sees only its offset, so dec[k] must be the inverse of its
* trim sign, and every conversion must end without a time-out.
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
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}
vcal cal 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50
vip ipsrc 0 0.9
vin insrc 0 0.9
rip ipsrc vip 50
rin insrc vin 50

* trim signs, changed during tracking 15 ns after each sampling edge
vts0 ts0 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {0*vdd} {tfirst + 1*period + 15n} {0*vdd} {tfirst + 1*period + 15.1n} {1*vdd} {tfirst + 2*period + 15n} {1*vdd} {tfirst + 2*period + 15.1n} {0*vdd} {tfirst + 3*period + 15n} {0*vdd} {tfirst + 3*period + 15.1n} {1*vdd} {tfirst + 4*period + 15n} {1*vdd} {tfirst + 4*period + 15.1n} {0*vdd} {tfirst + 5*period + 15n} {0*vdd} {tfirst + 5*period + 15.1n} {1*vdd} {tfirst + 6*period + 15n} {1*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts1 ts1 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {1*vdd} {tfirst + 1*period + 15n} {1*vdd} {tfirst + 1*period + 15.1n} {0*vdd} {tfirst + 2*period + 15n} {0*vdd} {tfirst + 2*period + 15.1n} {0*vdd} {tfirst + 3*period + 15n} {0*vdd} {tfirst + 3*period + 15.1n} {1*vdd} {tfirst + 4*period + 15n} {1*vdd} {tfirst + 4*period + 15.1n} {0*vdd} {tfirst + 5*period + 15n} {0*vdd} {tfirst + 5*period + 15.1n} {1*vdd} {tfirst + 6*period + 15n} {1*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts2 ts2 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {0*vdd} {tfirst + 1*period + 15n} {0*vdd} {tfirst + 1*period + 15.1n} {1*vdd} {tfirst + 2*period + 15n} {1*vdd} {tfirst + 2*period + 15.1n} {1*vdd} {tfirst + 3*period + 15n} {1*vdd} {tfirst + 3*period + 15.1n} {0*vdd} {tfirst + 4*period + 15n} {0*vdd} {tfirst + 4*period + 15.1n} {0*vdd} {tfirst + 5*period + 15n} {0*vdd} {tfirst + 5*period + 15.1n} {1*vdd} {tfirst + 6*period + 15n} {1*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts3 ts3 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {1*vdd} {tfirst + 1*period + 15n} {1*vdd} {tfirst + 1*period + 15.1n} {0*vdd} {tfirst + 2*period + 15n} {0*vdd} {tfirst + 2*period + 15.1n} {1*vdd} {tfirst + 3*period + 15n} {1*vdd} {tfirst + 3*period + 15.1n} {0*vdd} {tfirst + 4*period + 15n} {0*vdd} {tfirst + 4*period + 15.1n} {0*vdd} {tfirst + 5*period + 15n} {0*vdd} {tfirst + 5*period + 15.1n} {1*vdd} {tfirst + 6*period + 15n} {1*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts4 ts4 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {0*vdd} {tfirst + 1*period + 15n} {0*vdd} {tfirst + 1*period + 15.1n} {1*vdd} {tfirst + 2*period + 15n} {1*vdd} {tfirst + 2*period + 15.1n} {0*vdd} {tfirst + 3*period + 15n} {0*vdd} {tfirst + 3*period + 15.1n} {1*vdd} {tfirst + 4*period + 15n} {1*vdd} {tfirst + 4*period + 15.1n} {1*vdd} {tfirst + 5*period + 15n} {1*vdd} {tfirst + 5*period + 15.1n} {0*vdd} {tfirst + 6*period + 15n} {0*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts5 ts5 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {1*vdd} {tfirst + 1*period + 15n} {1*vdd} {tfirst + 1*period + 15.1n} {0*vdd} {tfirst + 2*period + 15n} {0*vdd} {tfirst + 2*period + 15.1n} {0*vdd} {tfirst + 3*period + 15n} {0*vdd} {tfirst + 3*period + 15.1n} {1*vdd} {tfirst + 4*period + 15n} {1*vdd} {tfirst + 4*period + 15.1n} {1*vdd} {tfirst + 5*period + 15n} {1*vdd} {tfirst + 5*period + 15.1n} {0*vdd} {tfirst + 6*period + 15n} {0*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts6 ts6 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {0*vdd} {tfirst + 1*period + 15n} {0*vdd} {tfirst + 1*period + 15.1n} {1*vdd} {tfirst + 2*period + 15n} {1*vdd} {tfirst + 2*period + 15.1n} {1*vdd} {tfirst + 3*period + 15n} {1*vdd} {tfirst + 3*period + 15.1n} {0*vdd} {tfirst + 4*period + 15n} {0*vdd} {tfirst + 4*period + 15.1n} {1*vdd} {tfirst + 5*period + 15n} {1*vdd} {tfirst + 5*period + 15.1n} {0*vdd} {tfirst + 6*period + 15n} {0*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts7 ts7 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {1*vdd} {tfirst + 1*period + 15n} {1*vdd} {tfirst + 1*period + 15.1n} {0*vdd} {tfirst + 2*period + 15n} {0*vdd} {tfirst + 2*period + 15.1n} {1*vdd} {tfirst + 3*period + 15n} {1*vdd} {tfirst + 3*period + 15.1n} {0*vdd} {tfirst + 4*period + 15n} {0*vdd} {tfirst + 4*period + 15.1n} {1*vdd} {tfirst + 5*period + 15n} {1*vdd} {tfirst + 5*period + 15.1n} {0*vdd} {tfirst + 6*period + 15n} {0*vdd} {tfirst + 6*period + 15.1n} {0*vdd} {tfirst + 7*period + 15n} {0*vdd} {tfirst + 7*period + 15.1n} {1*vdd})
vts8 ts8 0 pwl(0 0 {tfirst + 0*period + 15n} {0*vdd} {tfirst + 0*period + 15.1n} {0*vdd} {tfirst + 1*period + 15n} {0*vdd} {tfirst + 1*period + 15.1n} {1*vdd} {tfirst + 2*period + 15n} {1*vdd} {tfirst + 2*period + 15.1n} {0*vdd} {tfirst + 3*period + 15n} {0*vdd} {tfirst + 3*period + 15.1n} {1*vdd} {tfirst + 4*period + 15n} {1*vdd} {tfirst + 4*period + 15.1n} {0*vdd} {tfirst + 5*period + 15n} {0*vdd} {tfirst + 5*period + 15.1n} {1*vdd} {tfirst + 6*period + 15n} {1*vdd} {tfirst + 6*period + 15.1n} {1*vdd} {tfirst + 7*period + 15n} {1*vdd} {tfirst + 7*period + 15.1n} {0*vdd})

xadc vdd 0 vref vip vin vcm clk rng cal
+ ts8 vdd vdd vdd vdd ts7 vdd vdd vdd vdd ts6 vdd vdd vdd vdd ts5 vdd vdd vdd vdd ts4 vdd vdd vdd vdd ts3 vdd vdd vdd vdd ts2 vdd vdd vdd vdd ts1 vdd vdd vdd vdd ts0 vdd vdd vdd vdd
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_adc

* Time steps: at the default trtol the latches regenerate in two or three steps and the decision follows the
* truncation error, not the inputs; trtol=3 resolves them (trtol=1 and a 25 ps step give the same codes).
* bypass=1 skips devices whose terminals did not move: the tt ramp took a third less CPU with the same 128 codes.
.option klu trtol=3 bypass=1
.save v(half) v(clk) v(done) v(dec_valid) v(dec0) v(ts0) v(dec1) v(ts1) v(dec2) v(ts2) v(dec3) v(ts3) v(dec4) v(ts4) v(dec5) v(ts5) v(dec6) v(ts6) v(dec7) v(ts7) v(dec8) v(ts8)
.tran 0.5n {tfirst + 9*period}
.control
run
let h = v(half)[0]
let wrong = 0
let invalid = 0
let lost = 0
let n = 1
while n le 8
* dec and dec_valid hold conversion n until the next sampling edge
  let at = 5e-9 + (n + 1)*20e-9 - 1e-9
* the trim signs change 15 ns after the sampling edge, so read the one this conversion used before that
  let setting = 5e-9 + n*20e-9 + 5e-9
  meas tran valid find v(dec_valid) at=$&at
  meas tran finished find v(done) at=$&at
  if valid lt h
    let invalid = invalid + 1
  end
  if finished lt h
    let lost = lost + 1
  end
  foreach k 0 1 2 3 4 5 6 7 8
    meas tran decision find v(dec$k) at=$&at
    meas tran sign find v(ts$k) at=$&setting
    let expected = sign lt h
    let seen = decision gt h
    if expected ne seen
      let wrong = wrong + 1
    end
  end
  let n = n + 1
end
let dec_errors = wrong
let invalid_conversions = invalid
let lost_conversions = lost
print dec_errors invalid_conversions lost_conversions
.endc
.end
