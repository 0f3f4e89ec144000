* power: phebe_adc with one supply for each block, eight conversions across the 1.6 Vpp range at tt
* review/split_supplies.py writes the split copies of phebe_adc and phebe_sequencer into build/power first.
.include build/power/phebe_sequencer_split.sp
.include spice/phebe_slice.sp
.include spice/phebe_msb.sp
.include spice/phebe_stage.sp
.include build/power/phebe_adc_split.sp
.global vdd_ladder vdd_slices vdd_residue vdd_sampling vdd_selects vdd_firing vdd_logic vdd_timeout

.param period = {1/fclk}
.param tfirst = 5n
.param tstop = {tfirst + 10*period}
.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param span = {0.9*fs_vpp}

vvdd vdd 0 {vdd}
vladder vdd vdd_ladder 0
vslices vdd vdd_slices 0
vresidue vdd vdd_residue 0
vsampling vdd vdd_sampling 0
vselects vdd vdd_selects 0
vfiring vdd vdd_firing 0
vlogic vdd vdd_logic 0
vtimeout vdd vdd_timeout 0
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10

vclk clksrc 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clksrc clk 50

* slow ramp from -0.45 to +0.45 of the range over the run, 50 ohm each side
vip ipsrc 0 pwl(0 {0.9 - span/4} {tstop} {0.9 + span/4})
vin insrc 0 pwl(0 {0.9 + span/4} {tstop} {0.9 - span/4})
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

* Time steps: at the default trtol the latches regenerate in two or three steps and the decision follows the
* truncation error, not the inputs; trtol=3 resolves them (trtol=1 and a 25 ps step give the same codes).
* bypass=1 skips devices whose terminals did not move: the tt ramp took a third less CPU with the same 128 codes.
.option klu trtol=3 bypass=1
.save i(vvdd) i(vvref) i(vladder) i(vslices) i(vresidue) i(vsampling) i(vselects) i(vfiring) i(vlogic) i(vtimeout)
.tran 0.1n {tstop}

* the first two conversions start from unknown latches, so the average runs over conversions 2 to 9
.param t0 = {tfirst + 2*period - 1n}
.param t1 = {tfirst + 10*period - 1n}
.param to_uw = {1e6*vdd/(8*period)}
.meas tran q_total integ i(vvdd) from={t0} to={t1}
.meas tran q_ref integ i(vvref) from={t0} to={t1}
.meas tran q_ladder integ i(vladder) from={t0} to={t1}
.meas tran q_slices integ i(vslices) from={t0} to={t1}
.meas tran q_residue integ i(vresidue) from={t0} to={t1}
.meas tran q_sampling integ i(vsampling) from={t0} to={t1}
.meas tran q_selects integ i(vselects) from={t0} to={t1}
.meas tran q_firing integ i(vfiring) from={t0} to={t1}
.meas tran q_logic integ i(vlogic) from={t0} to={t1}
.meas tran q_timeout integ i(vtimeout) from={t0} to={t1}
.meas tran vref_uw param='-1e6*vref*q_ref/(8*period)'
.meas tran ladder_vdd_uw param='to_uw*q_ladder'
.meas tran comparators_uw param='to_uw*q_slices'
.meas tran residue_cells_uw param='to_uw*q_residue'
.meas tran sampling_drive_uw param='to_uw*q_sampling'
.meas tran select_drive_uw param='to_uw*q_selects'
.meas tran firing_uw param='to_uw*q_firing'
.meas tran logic_uw param='to_uw*q_logic'
.meas tran timeout_uw param='to_uw*q_timeout'
.meas tran total_uw param='-to_uw*q_total + vref_uw'
.end
