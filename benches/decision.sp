* decision: phebe_stage 5 mV from its bisected trip point, outputs loaded as the sequencer loads them
* Stage 4 samples the input with a straight fold and no residue, and its lo slice is clocked 1.3 ns after the
* sampling edge. The trip point, threshold plus offset, is found first by bisection on the input; then one run sits
* 5 mV above it and one 5 mV below. Until phebe_sequencer is wired in, the phases come from standard-cell buffers.
.include spice/phebe_slice.sp
.include spice/phebe_stage.sp

.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param x_diff = 0.1

vvdd vdd 0 {vdd}
vh half 0 {vdd/2}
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

* input through 50 ohm, rewritten by the search
vip ipsrc 0 {0.9 + x_diff/2}
vin insrc 0 {0.9 - x_diff/2}
rip ipsrc vip 50
rin insrc vin 50

* phases: sampling edge at 2 ns, lo comparator clocked at 3.3 ns
vtop topsrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vtrk trksrc 0 pwl(0 {vdd} 2.15n {vdd} 2.25n 0)
vtrkb trkbsrc 0 pwl(0 0 2.15n 0 2.25n {vdd})
vhold holdsrc 0 pwl(0 0 2.3n 0 2.4n {vdd})
vck cksrc 0 pwl(0 0 3.3n 0 3.4n {vdd})
xbtop topsrc 0 0 vdd vdd top sky130_fd_sc_hd__buf_4
xbsig trksrc 0 0 vdd vdd sig_trk sky130_fd_sc_hd__buf_4
xbsigb trkbsrc 0 0 vdd vdd sig_trkb sky130_fd_sc_hd__buf_4
xbthr trksrc 0 0 vdd vdd thr_trk sky130_fd_sc_hd__buf_2
xbthrb trkbsrc 0 0 vdd vdd thr_trkb sky130_fd_sc_hd__buf_2
xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbvcm holdsrc 0 0 vdd vdd vcm_on sky130_fd_sc_hd__buf_4
xbfold holdsrc 0 0 vdd vdd straight sky130_fd_sc_hd__buf_4
xbtf holdsrc 0 0 vdd vdd thr_fold sky130_fd_sc_hd__buf_4
xbck cksrc 0 0 vdd vdd cklo sky130_fd_sc_hd__buf_4

xstage vdd 0 vcm vip vin s4tp s4tn lobp lobn hibp hibn sig_trk sig_trkb 0 vdd thr_trk thr_trkb
+ top hold vcm_on vcm_on straight 0 thr_fold cklo 0 lop lon hip hin vtl vth
+ 0 0 0 0 0 0 0 0 0 0 phebe_stage

* each output drives two OR2 inputs and a latch D input, as in the sequencer
xorp1 lop 0 0 0 vdd vdd orp1 sky130_fd_sc_hd__or2_1
xorp2 lop 0 0 0 vdd vdd orp2 sky130_fd_sc_hd__or2_1
xlatp lop 0 0 0 vdd vdd latp sky130_fd_sc_hd__dlxtp_1
xorn1 lon 0 0 0 vdd vdd orn1 sky130_fd_sc_hd__or2_1
xorn2 lon 0 0 0 vdd vdd orn2 sky130_fd_sc_hd__or2_1
xlatn lon 0 0 0 vdd vdd latn sky130_fd_sc_hd__dlxtp_1

.option klu
.save v(half) v(cklo) v(lop) v(lon) v(s4tp) v(s4tn) v(top)
.tran 0.02n 5.5n
.control
* trip point by bisection around the ladder's threshold
op
setplot const
let threshold = op1.v(s4tp) - op1.v(s4tn)
let window_low = threshold - 0.03
let window_high = threshold + 0.03
let low = window_low
let high = window_high
let undecided = 0
let round = 0
while round < 10
  let mid = (low + high)/2
  alterparam x_diff = $&mid
  reset
  tran 0.02n 5.5n
  let n = length(v(lop))
  let above = v(lop)[n-1] gt v(half)[0]
  let below = v(lon)[n-1] gt v(half)[0]
* A comparator close to its trip point can take longer than the run, so an undecided point is run again for
* 12 ns after the clock before it counts as undecided.
  if above eq below
    tran 0.02n 15.5n
    let n = length(v(lop))
    let above = v(lop)[n-1] gt v(half)[0]
    let below = v(lon)[n-1] gt v(half)[0]
  end
* a point with no side ends the search
  if above eq below
    let undecided = undecided + 1
    let round = 10
  else
    if above
      let high = mid
    else
      let low = mid
    end
  end
  let round = round + 1
  setplot const
end

* an undecided point, or a bracket still at an end of the window, leaves the trip point unknown
let found = undecided eq 0
if low eq window_low
  let found = 0
end
if high eq window_high
  let found = 0
end
let undecided_points = undecided
print undecided_points
if found eq 0
  echo "decision: trip point not found, so no decision time or trip offset"
else
  let trip = (low + high)/2

* 5 mV either side, clock to output at half supply
  let delays = vector(2)
  let side = 0
  foreach overdrive 5e-3 -5e-3
    let x = trip + $overdrive
    alterparam x_diff = $&x
    reset
    tran 0.005n 5.5n
    let h = v(half)[0]
    let t_clock = vecmin(time + 1*(v(cklo) lt h))
    if side eq 0
      let t_out = vecmin(time + 1*(v(lop) lt h))
    else
      let t_out = vecmin(time + 1*(v(lon) lt h))
    end
* An output still low at the end of the run took longer than the run allows, so the rest of the run stands
* in as a lower bound on its decision time.
    if t_out gt 1e-6
      echo "decision: no decision 5 mV from the trip point before the run ends"
      let t_out = time[length(time) - 1]
    end
    let delays[side] = t_out - t_clock
    let side = side + 1
    setplot const
  end
  let t_decide_ns = 1e9*(delays[0] gt delays[1] ? delays[0] : delays[1])
  let trip_offset_mv = 1e3*(trip - threshold)
  print t_decide_ns trip_offset_mv
end
.endc
.end
