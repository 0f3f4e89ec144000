* residue_wait: bottom plates of stages 3 to 5 against their residue lines at each comparator clock
* Conversions 0 and 1 start from unknown latches and are not judged. Conversions 2 to 5 hold x = 0.97, -0.97, 1.2
* and -1.2: stages 3 to 5 fire their hi slices on the largest residue of each stage (lines 8, 12 and 14), and
* stages 2 to 4 decide far from their thresholds, so each wait is as short as the sequencer makes it.
.include spice/phebe_sequencer.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include spice/phebe_adc.sp

.param period = {1/fclk}
.param tfirst = 5n
.param tstop = {tfirst + 6*period + 1n}
.param half_scale = {fs_vpp/4}
.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param x0 = 0.97
.param x1 = -0.97
.param x2 = 1.2
.param x3 = -1.2

* supplies and reference
vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10

* clock, 50 ohm source, 100 ps edges, first rising edge at tfirst
vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* inputs, 50 ohm each side
* Each input moves 13 ns after the sampling edge before its conversion, once the slowest search has ended, so that
* no step couples through the open input switches while residues settle.
.param t2 = {tfirst + 2*period + 13n}
.param t3 = {tfirst + 3*period + 13n}
.param t4 = {tfirst + 4*period + 13n}
vip ipsrc 0 pwl(0 {0.9 + x0*half_scale} {t2} {0.9 + x0*half_scale}
+ {t2 + 1n} {0.9 + x1*half_scale} {t3} {0.9 + x1*half_scale} {t3 + 1n} {0.9 + x2*half_scale}
+ {t4} {0.9 + x2*half_scale} {t4 + 1n} {0.9 + x3*half_scale} {tstop} {0.9 + x3*half_scale})
vin insrc 0 pwl(0 {0.9 - x0*half_scale} {t2} {0.9 - x0*half_scale}
+ {t2 + 1n} {0.9 - x1*half_scale} {t3} {0.9 - x1*half_scale} {t3 + 1n} {0.9 - x2*half_scale}
+ {t4} {0.9 - x2*half_scale} {t4 + 1n} {0.9 - x3*half_scale} {tstop} {0.9 - x3*half_scale})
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

* The plates are read to a tenth of a mV, so this deck runs without device bypass, at reltol=1e-4 and with
* steps of at most 20 ps; trtol=3 resolves the latches as in the ramp.
.option klu trtol=3 reltol=1e-4
.save v(clk) v(xadc.ck3) v(xadc.ck4) v(xadc.ck5) v(xadc.ck6) v(xadc.ck7) v(xadc.ck8)
.save v(xadc.b3lop) v(xadc.b3lon) v(xadc.b3hip) v(xadc.b3hin) v(xadc.b4lop) v(xadc.b4lon) v(xadc.b4hip) v(xadc.b4hin)
+ v(xadc.b5lop) v(xadc.b5lon) v(xadc.b5hip) v(xadc.b5hin)
.save v(xadc.s3p8) v(xadc.s3n8) v(xadc.s4p4) v(xadc.s4n4) v(xadc.s4p8) v(xadc.s4n8) v(xadc.s4p12) v(xadc.s4n12)
+ v(xadc.s5p2) v(xadc.s5n2) v(xadc.s5p4) v(xadc.s5n4) v(xadc.s5p6) v(xadc.s5n6) v(xadc.s5p8) v(xadc.s5n8)
+ v(xadc.s5p10) v(xadc.s5n10) v(xadc.s5p12) v(xadc.s5n12) v(xadc.s5p14) v(xadc.s5n14)
.save v(xadc.p30) v(xadc.p30b) v(xadc.n30) v(xadc.n30b) v(xadc.p40) v(xadc.p40b) v(xadc.n40) v(xadc.n40b)
+ v(xadc.p41) v(xadc.p41b) v(xadc.n41) v(xadc.n41b) v(xadc.p50) v(xadc.p50b) v(xadc.n50) v(xadc.n50b)
+ v(xadc.p51) v(xadc.p51b) v(xadc.n51) v(xadc.n51b) v(xadc.p52) v(xadc.p52b) v(xadc.n52) v(xadc.n52b)
+ v(xadc.p53) v(xadc.p53b) v(xadc.n53) v(xadc.n53b)
.tran 20p {tstop} 0 20p
.control
run
wrdata residue_wait.txt v(clk) v(xadc.ck3) v(xadc.ck4) v(xadc.ck5) v(xadc.ck6) v(xadc.ck7) v(xadc.ck8)
+ v(xadc.b3lop) v(xadc.b3lon) v(xadc.b3hip) v(xadc.b3hin) v(xadc.b4lop) v(xadc.b4lon) v(xadc.b4hip) v(xadc.b4hin)
+ v(xadc.b5lop) v(xadc.b5lon) v(xadc.b5hip) v(xadc.b5hin)
+ v(xadc.s3p8) v(xadc.s3n8) v(xadc.s4p4) v(xadc.s4n4) v(xadc.s4p8) v(xadc.s4n8) v(xadc.s4p12) v(xadc.s4n12)
+ v(xadc.s5p2) v(xadc.s5n2) v(xadc.s5p4) v(xadc.s5n4) v(xadc.s5p6) v(xadc.s5n6) v(xadc.s5p8) v(xadc.s5n8)
+ v(xadc.s5p10) v(xadc.s5n10) v(xadc.s5p12) v(xadc.s5n12) v(xadc.s5p14) v(xadc.s5n14)
+ v(xadc.p30) v(xadc.p30b) v(xadc.n30) v(xadc.n30b) v(xadc.p40) v(xadc.p40b) v(xadc.n40) v(xadc.n40b)
+ v(xadc.p41) v(xadc.p41b) v(xadc.n41) v(xadc.n41b) v(xadc.p50) v(xadc.p50b) v(xadc.n50) v(xadc.n50b)
+ v(xadc.p51) v(xadc.p51b) v(xadc.n51) v(xadc.n51b) v(xadc.p52) v(xadc.p52b) v(xadc.n52) v(xadc.n52b)
+ v(xadc.p53) v(xadc.p53b) v(xadc.n53) v(xadc.n53b)
.endc
.end
