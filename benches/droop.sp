* droop: drift of a held full-scale sample at the comparator inputs of phebe_stage over 15 ns
* Both slices hold the sample with a straight fold and their bottom plates at vcm, as after a residue of zero. The
* drift from 4 ns to 19 ns is referred to the input by the path gain of the same runs. Until phebe_sequencer is
* wired in, the phases come from standard-cell buffers.
.include spice/phebe_slice.sp
.include spice/phebe_stage.sp

.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param x_scale = 1
.param x_diff = {x_scale*fs_vpp/2}

vvdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}

xladder vdd 0 vref rng vcm ladder_vtl ladder_vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8
+ s4p12 s4n12 s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* trim taps near vss, built like the ladder's stage copies: 130 ohm of res_high_po and 0.5 pF
vtlsrc tlsrc 0 0.1
vthsrc thsrc 0 0.15
xrtl tlsrc vtl 0 sky130_fd_pr__res_high_po w=5.73 l=1
xrth thsrc vth 0 sky130_fd_pr__res_high_po w=5.73 l=1
xctl vtl 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcth vth 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* input through 50 ohm
vip ipsrc 0 {0.9 + x_diff/2}
vin insrc 0 {0.9 - x_diff/2}
rip ipsrc vip 50
rin insrc vin 50

* phases: sampling edge at 2 ns, plates to vcm and fold straight from 2.3 ns
* Both comparator clocks stay low for the whole run, so the latches sit in reset and never kick their inputs. The
* comparator inputs are then read as plain nodes, loaded by the input pairs' gates as in conversion.
vtop topsrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vtrk trksrc 0 pwl(0 {vdd} 2.15n {vdd} 2.25n 0)
vtrkb trkbsrc 0 pwl(0 0 2.15n 0 2.25n {vdd})
vhold holdsrc 0 pwl(0 0 2.3n 0 2.4n {vdd})
vck cksrc 0 0
xbtop topsrc 0 0 vdd vdd top sky130_fd_sc_hd__buf_4
xbsig trksrc 0 0 vdd vdd sig_trk sky130_fd_sc_hd__buf_4
xbsigb trkbsrc 0 0 vdd vdd sig_trkb sky130_fd_sc_hd__buf_4
xbthr trksrc 0 0 vdd vdd thr_trk sky130_fd_sc_hd__buf_2
xbthrb trkbsrc 0 0 vdd vdd thr_trkb sky130_fd_sc_hd__buf_2
xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbvcm holdsrc 0 0 vdd vdd vcm_on sky130_fd_sc_hd__buf_4
xbfold holdsrc 0 0 vdd vdd straight sky130_fd_sc_hd__buf_4
xbtf holdsrc 0 0 vdd vdd thr_fold sky130_fd_sc_hd__buf_4
xbcklo cksrc 0 0 vdd vdd cklo sky130_fd_sc_hd__buf_4
xbckhi cksrc 0 0 vdd vdd ckhi sky130_fd_sc_hd__buf_4

xstage vdd 0 vcm vip vin s4tp s4tn lobp lobn hibp hibn sig_trk sig_trkb 0 vdd thr_trk thr_trkb
+ top hold vcm_on vcm_on straight 0 thr_fold cklo ckhi lop lon hip hin vtl vth
+ 0 0 0 0 0 0 0 0 0 0 phebe_stage

xlo lop lon 0 0 vdd vdd lodone sky130_fd_sc_hd__or2_1
xhi hip hin 0 0 vdd vdd hidone sky130_fd_sc_hd__or2_1

.option klu reltol=1e-4
.save v(vcm) v(lobp) v(lobn) v(hibp) v(hibn)
.save v(xstage.xlo.cip) v(xstage.xlo.cin) v(xstage.xhi.cip) v(xstage.xhi.cin)
.save v(xstage.xlo.xsampler.sig_top_p) v(xstage.xlo.xsampler.sig_top_n)
.save v(xstage.xhi.xsampler.sig_top_p) v(xstage.xhi.xsampler.sig_top_n)
.tran 0.02n 19.2n
.control
* full scale of each sign, then 1.25 times full scale, stored at 2*case + slice with the lo slice first
let signal_start = vector(8)
let signal_end = vector(8)
let bottom_step = vector(8)
let plate_p = vector(8)
let plate_n = vector(8)
let drift_p = vector(8)
let drift_n = vector(8)
let case = 0
foreach scale 1 -1 1.25 -1.25
  alterparam x_scale = $scale
  reset
  tran 0.02n 19.2n
  let signal_lo = v(xstage.xlo.cip) - v(xstage.xlo.cin)
  let signal_hi = v(xstage.xhi.cip) - v(xstage.xhi.cin)
  let bottom_lo = v(lobp) - v(lobn)
  let bottom_hi = v(hibp) - v(hibn)
  let top_p_lo = v(xstage.xlo.xsampler.sig_top_p) - v(vcm)
  let top_n_lo = v(xstage.xlo.xsampler.sig_top_n) - v(vcm)
  let top_p_hi = v(xstage.xhi.xsampler.sig_top_p) - v(vcm)
  let top_n_hi = v(xstage.xhi.xsampler.sig_top_n) - v(vcm)
  let slice = 0
  foreach side lo hi
    meas tran bottom_track find bottom_{$side} at=1.9n > /dev/null
    meas tran bottom_hold find bottom_{$side} at=4n > /dev/null
    meas tran signal_a find signal_{$side} at=4n > /dev/null
    meas tran signal_b find signal_{$side} at=19n > /dev/null
    meas tran top_p_a find top_p_{$side} at=4n > /dev/null
    meas tran top_p_b find top_p_{$side} at=19n > /dev/null
    meas tran top_n_a find top_n_{$side} at=4n > /dev/null
    meas tran top_n_b find top_n_{$side} at=19n > /dev/null
    let index = 2*case + slice
    let signal_start[index] = signal_a
    let signal_end[index] = signal_b
    let bottom_step[index] = bottom_hold - bottom_track
    let plate_p[index] = top_p_a
    let plate_n[index] = top_n_a
    let drift_p[index] = top_p_b - top_p_a
    let drift_n[index] = top_n_b - top_n_a
    let slice = slice + 1
  end
  setplot const
  let case = case + 1
end

* Each slice's gain comes from the two signs at one amplitude, which cancels what the switches inject. The
* straight fold turns the top step over, so the gain is -top/bottom.
let gain = vector(8)
foreach pair 0 4
  foreach slice 0 1
    let a = $pair + $slice
    let b = a + 2
    let gain[a] = -(signal_start[a] - signal_start[b])/(bottom_step[a] - bottom_step[b])
    let gain[b] = gain[a]
  end
end
let droop = 1e3*(signal_end - signal_start)/gain

let droop_plus_lo_mv = droop[0]
let droop_plus_hi_mv = droop[1]
let droop_minus_lo_mv = droop[2]
let droop_minus_hi_mv = droop[3]
let droop_over_plus_lo_mv = droop[4]
let droop_over_plus_hi_mv = droop[5]
let droop_over_minus_lo_mv = droop[6]
let droop_over_minus_hi_mv = droop[7]
let gain_lo = gain[0]
let gain_hi = gain[1]
let full_scale_v = -bottom_step[0]
print gain_lo gain_hi full_scale_v
print droop_plus_lo_mv droop_plus_hi_mv droop_minus_lo_mv droop_minus_hi_mv
print droop_over_plus_lo_mv droop_over_plus_hi_mv droop_over_minus_lo_mv droop_over_minus_hi_mv

* top plates against vcm when the reading starts, and their own drift over the 15 ns, at the node
let plate_p_lo_plus_mv = 1e3*plate_p[0]
let plate_n_lo_plus_mv = 1e3*plate_n[0]
let plate_p_drift_lo_plus_mv = 1e3*drift_p[0]
let plate_n_drift_lo_plus_mv = 1e3*drift_n[0]
let plate_p_lo_over_mv = 1e3*plate_p[4]
let plate_n_lo_over_mv = 1e3*plate_n[4]
let plate_p_drift_lo_over_mv = 1e3*drift_p[4]
let plate_n_drift_lo_over_mv = 1e3*drift_n[4]
print plate_p_lo_plus_mv plate_n_lo_plus_mv plate_p_drift_lo_plus_mv plate_n_drift_lo_plus_mv
print plate_p_lo_over_mv plate_n_lo_over_mv plate_p_drift_lo_over_mv plate_n_drift_lo_over_mv

let droop_mv = vecmax(abs(droop[0,3]))
let droop_overrange_mv = vecmax(abs(droop[4,7]))
print droop_mv droop_overrange_mv
.endc
.end
