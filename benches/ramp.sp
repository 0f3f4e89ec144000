* ramp: phebe_adc on a 128-sample differential ramp, trim at zero
* Two conversions run ahead of the ramp and are dropped, because the first conversions after power-up start from unknown latches.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include spice/phebe_adc.sp

.param period = {1/fclk}
.param lsb = {fs_vpp/32}
.param vstart = {-fs_vpp/2 - lsb/2}
.param vstep = {(fs_vpp + lsb)/127}
.param tfirst = 5n
.param tstop = {tfirst + 131*period + 1n}
.param rngv = {fs_vpp > 1.2 ? vdd : 0}

* supplies and reference
vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10

* clock, 50 ohm source, 100 ps edges, first rising edge at tfirst
vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* differential ramp around 0.9 V, 50 ohm each side, sample n at tfirst + n*period
vip ipsrc 0 pwl(0 {0.9 + (vstart - 2*vstep)/2} {tfirst} {0.9 + (vstart - 2*vstep)/2} {tfirst + 129*period} {0.9 + (vstart + 127*vstep)/2} {tstop} {0.9 + (vstart + 127*vstep)/2})
vin insrc 0 pwl(0 {0.9 - (vstart - 2*vstep)/2} {tfirst} {0.9 - (vstart - 2*vstep)/2} {tfirst + 129*period} {0.9 - (vstart + 127*vstep)/2} {tstop} {0.9 - (vstart + 127*vstep)/2})
rip ipsrc vip 50
rin insrc vin 50

* range and mode pins from logic levels
vrng rng 0 {rngv}
vcal cal 0 0

xadc vdd 0 vref vip vin vcm clk rng cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout4 dout3 dout2 dout1 dout0 done dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_adc

* output register load
cd4 dout4 0 10f
cd3 dout3 0 10f
cd2 dout2 0 10f
cd1 dout1 0 10f
cd0 dout0 0 10f

* Time steps: at the default trtol the latches regenerate in two or three steps and the decision follows the
* truncation error, not the inputs; trtol=3 resolves them (trtol=1 and a 25 ps step give the same codes).
* bypass=1 skips devices whose terminals did not move: the tt ramp took a third less CPU with the same 128 codes.
.option klu trtol=3 bypass=1
.save v(clk) v(done) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i(vvdd) i(vvref)
.save v(dec_valid) v(xadc.xsequencer.timeout) v(xadc.xsequencer.xtimeout.halfway) v(xadc.xsequencer.xtimeout.far)
.tran 0.5n {tstop}
.control
run
let ivdd = -i(vvdd)
let ivref = -i(vvref)
wrdata ramp.txt v(clk) v(done) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) ivdd ivref
wrdata timeout.txt v(dec_valid) v(xadc.xsequencer.timeout) v(xadc.xsequencer.xtimeout.halfway) v(xadc.xsequencer.xtimeout.far)
.endc
.end
