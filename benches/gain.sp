* gain: charge-sharing gain of the signal and threshold paths of both slices of phebe_stage
.include spice/phebe_slice.sp
.include spice/phebe_stage.sp

.param x_diff = 0.2

vvdd vdd 0 {vdd}

* lines like the ladder's stage copies: 130 ohm of res_high_po and 0.5 pF
.subckt line out level=0.9
vline src 0 {level}
xrline src out 0 sky130_fd_pr__res_high_po w=5.73 l=1
xcline out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends
xvcm vcm line level=0.9
xvtl vtl line level=0.1
xvth vth line level=0.15
xtp tp line level={0.9 + x_diff/2}
xtn tn line level={0.9 - x_diff/2}

* input through 50 ohm, the same step as the threshold pair
vip ipsrc 0 {0.9 + x_diff/2}
vin insrc 0 {0.9 - x_diff/2}
rip ipsrc vip 50
rin insrc vin 50

* phases of the decision bench: sampling edge at 2 ns, plates to vcm from 2.3 ns, comparators held in reset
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

xstage vdd 0 vcm vip vin tp tn lobp lobn hibp hibn sig_trk sig_trkb 0 vdd thr_trk thr_trkb
+ top hold vcm_on vcm_on straight 0 thr_fold cklo ckhi lop lon hip hin vtl vth
+ 0 0 0 0 0 0 0 0 0 0 phebe_stage

xlo lop lon 0 0 vdd vdd lodone sky130_fd_sc_hd__or2_1
xhi hip hin 0 0 vdd vdd hidone sky130_fd_sc_hd__or2_1

.option klu reltol=1e-4
.save v(lobp) v(lobn) v(hibp) v(hibn)
.save v(xstage.xlo.cip) v(xstage.xlo.cin) v(xstage.xlo.crp) v(xstage.xlo.crn)
.save v(xstage.xhi.cip) v(xstage.xhi.cin) v(xstage.xhi.crp) v(xstage.xhi.crn)
.save v(xstage.xlo.xsampler.thr_bottom_p) v(xstage.xlo.xsampler.thr_bottom_n)
.save v(xstage.xhi.xsampler.thr_bottom_p) v(xstage.xhi.xsampler.thr_bottom_n)
.tran 0.02n 7n
.control
* Each path's gain is the step at its comparator inputs over the step of its bottom plates, from the tracked
* input (1.9 ns, before top falls) to vcm (6.9 ns). A run at each sign of the step cancels what the switches
* inject into the top plates.
let top_a = vector(4)
let bottom_a = vector(4)
let top_b = vector(4)
let bottom_b = vector(4)
let side = 0
foreach step 0.2 -0.2
  alterparam x_diff = $step
  reset
  tran 0.02n 7n
  let top_lo_signal = v(xstage.xlo.cip) - v(xstage.xlo.cin)
  let top_lo_threshold = v(xstage.xlo.crp) - v(xstage.xlo.crn)
  let top_hi_signal = v(xstage.xhi.cip) - v(xstage.xhi.cin)
  let top_hi_threshold = v(xstage.xhi.crp) - v(xstage.xhi.crn)
  let bottom_lo_signal = v(lobp) - v(lobn)
  let bottom_lo_threshold = v(xstage.xlo.xsampler.thr_bottom_p) - v(xstage.xlo.xsampler.thr_bottom_n)
  let bottom_hi_signal = v(hibp) - v(hibn)
  let bottom_hi_threshold = v(xstage.xhi.xsampler.thr_bottom_p) - v(xstage.xhi.xsampler.thr_bottom_n)
  let path = 0
  foreach name lo_signal lo_threshold hi_signal hi_threshold
    meas tran top_end find top_{$name} at=6.9n > /dev/null
    meas tran bottom_start find bottom_{$name} at=1.9n > /dev/null
    meas tran bottom_end find bottom_{$name} at=6.9n > /dev/null
    if side eq 0
      let top_a[path] = top_end
      let bottom_a[path] = bottom_end - bottom_start
    else
      let top_b[path] = top_end
      let bottom_b[path] = bottom_end - bottom_start
    end
    let path = path + 1
  end
  setplot const
  let side = side + 1
end

* the straight fold turns the top step over, so the gain is -top/bottom
let gains = -(top_a - top_b)/(bottom_a - bottom_b)
let gain_lo_signal = gains[0]
let gain_lo_threshold = gains[1]
let gain_hi_signal = gains[2]
let gain_hi_threshold = gains[3]
let gain_smallest = vecmin(gains)
let apart_lo = abs(100*(gain_lo_threshold/gain_lo_signal - 1))
let apart_hi = abs(100*(gain_hi_threshold/gain_hi_signal - 1))
let path_difference_pct = apart_lo gt apart_hi ? apart_lo : apart_hi
print gain_lo_signal gain_lo_threshold gain_hi_signal gain_hi_threshold
print gain_smallest path_difference_pct
.endc
.end
