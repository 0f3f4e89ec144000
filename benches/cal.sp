* cal: trip points of stage 3's comparators by bisection, trim steps, and the fold held crossed under cal
* Each slice's residue line pair is the swept input, through a phebe_residue cell with the fold crossed as for
* B1 = 0, so the trip lies where the residue equals threshold plus offset. The untrimmed trip is found twice, at the
* stage-3 threshold and with the threshold pair at zero, and the two offsets must agree.
* Until phebe_sequencer is wired in, standard cells stand in for its fold and tracking gates, with the fold input
* held crossed; in calibration mode they must force the fold straight, which trim 15 of each sign then shows.
.include spice/phebe_slice.sp
.include spice/phebe_stage.sp

.param rngv = {fs_vpp > 1.2 ? vdd : 0}
.param calv = 0 residue_on = 1

vvdd vdd 0 {vdd}
vh half 0 {vdd/2}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}

xladder vdd 0 vref rng vcm ladder_vtl ladder_vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8
+ s4p12 s4n12 s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* trim rails
.subckt line out level=0.9
vline src 0 {level}
xrline src out 0 sky130_fd_pr__res_high_po w=5.73 l=1
xcline out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends
xvtl vtl line level=0.1
xvth vth line level=0.15

* threshold line pair built like the ladder's threshold copies, at the stage-3 threshold or at zero
.csparam threshold_nominal = {fs_vpp/8}
vtp tpsrc 0 {0.9 + fs_vpp/16}
vtn tnsrc 0 {0.9 - fs_vpp/16}
xrtp tpsrc tp 0 sky130_fd_pr__res_high_po w=5.73 l=1 mult=4
xrtn tnsrc tn 0 sky130_fd_pr__res_high_po w=5.73 l=1 mult=4
xctpair tp tn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2

* residue line pairs built like the ladder's stage copies, 32 ohm a side and one MIM across the pair
vlop lopsrc 0 0.9
vlon lonsrc 0 0.9
vhip hipsrc 0 0.9
vhin hinsrc 0 0.9
xrlop lopsrc lop 0 sky130_fd_pr__res_high_po w=5.73 l=1 mult=4
xrlon lonsrc lon 0 sky130_fd_pr__res_high_po w=5.73 l=1 mult=4
xrhip hipsrc hip 0 sky130_fd_pr__res_high_po w=5.73 l=1 mult=4
xrhin hinsrc hin 0 sky130_fd_pr__res_high_po w=5.73 l=1 mult=4
xclo lop lon sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi hip hin sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input at the common mode
vip ipsrc 0 0.9
vin insrc 0 0.9
rip ipsrc vip 50
rin insrc vin 50

* phases: sampling edge at 2 ns, residue at 3.6 ns, both comparators clocked at 6.1 ns
* The clock waits 2.5 ns for the residue, since at ss_cold the residue switch still leaves the bottom plates about
* 3 mV short of a 200 mV step 1.5 ns after it is told to close, which would read as offset.
vtop topsrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvcmon vcmsrc 0 pwl(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n {vdd*(1 - residue_on)})
vres ressrc 0 pwl(0 0 3.6n 0 3.7n {vdd*residue_on})
vck cksrc 0 pwl(0 0 6.1n 0 6.2n {vdd})
vcal cal 0 {calv}
vb1 b1 0 0
xbtop topsrc 0 0 vdd vdd top sky130_fd_sc_hd__buf_4
* tracking ends from the top net itself, as in phebe_sequencer
* At ss_cold top falls slowly under its switches, and a tracking edge of its own opened the threshold pair first.
xtopb top 0 0 vdd vdd topb sky130_fd_sc_hd__inv_2
xbtrk topb 0 0 vdd vdd trk sky130_fd_sc_hd__inv_4
xbvcm hold vcmsrc 0 0 vdd vdd vcm_on sky130_fd_sc_hd__and2_2
xbres ressrc 0 0 vdd vdd pos sky130_fd_sc_hd__buf_2
xires ressrc 0 0 vdd vdd posb sky130_fd_sc_hd__inv_2
* clock drivers of the sequencer's strength
* A buf_2 took 0.8 ns to lift the comparator clock at ss_cold, and a comparator 0.3 mV from its trip was still
* undecided at the end of the run, which the search took for the trip itself.
xbck1 cksrc 0 0 vdd vdd cklo sky130_fd_sc_hd__buf_4
xbck2 cksrc 0 0 vdd vdd ckhi sky130_fd_sc_hd__buf_4

* stand-in for the sequencer's gating: tracking by cal, and the fold forced straight by cal, each net buffered
xgsig cal trk 0 0 vdd vdd sig_gate sky130_fd_sc_hd__and2b_1
xgsigb cal trk 0 0 vdd vdd sigb_gate sky130_fd_sc_hd__nand2b_1
xgcal cal trk 0 0 vdd vdd cal_gate sky130_fd_sc_hd__and2_1
xgcalb cal trk 0 0 vdd vdd calb_gate sky130_fd_sc_hd__nand2_1
xgstraight b1 cal hold 0 0 vdd vdd straight_gate sky130_fd_sc_hd__o21a_1
xgcrossed b1 cal hold 0 0 vdd vdd crossed_gate sky130_fd_sc_hd__nor3b_1
xdsig sig_gate 0 0 vdd vdd sig_trk sky130_fd_sc_hd__buf_4
xdsigb sigb_gate 0 0 vdd vdd sig_trkb sky130_fd_sc_hd__buf_4
xdcal cal_gate 0 0 vdd vdd cal_trk sky130_fd_sc_hd__buf_2
xdcalb calb_gate 0 0 vdd vdd cal_trkb sky130_fd_sc_hd__buf_2
xdstraight straight_gate 0 0 vdd vdd straight sky130_fd_sc_hd__buf_4
xdcrossed crossed_gate 0 0 vdd vdd crossed sky130_fd_sc_hd__buf_4
xgthr trk 0 0 vdd vdd thr_trk sky130_fd_sc_hd__buf_2
xgthrb trk 0 0 vdd vdd thr_trkb sky130_fd_sc_hd__inv_2
xgfold hold 0 0 vdd vdd thr_fold sky130_fd_sc_hd__buf_4

* hold once the P gates of the tracking switches are high, as in phebe_sequencer
xholdb thr_trkb sig_trkb cal_trkb 0 0 vdd vdd holdb sky130_fd_sc_hd__nand3_1
xbhold holdb 0 0 vdd vdd hold sky130_fd_sc_hd__inv_4

* trim pins, static
vlots lots 0 0
vlom3 lom3 0 0
vlom2 lom2 0 0
vlom1 lom1 0 0
vlom0 lom0 0 0
vhits hits 0 0
vhim3 him3 0 0
vhim2 him2 0 0
vhim1 him1 0 0
vhim0 him0 0 0

xstage vdd 0 vcm vip vin tp tn lobp lobn hibp hibn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm_on vcm_on straight crossed thr_fold cklo ckhi lop_out lon_out hip_out hin_out vtl vth
+ lots lom3 lom2 lom1 lom0 hits him3 him2 him1 him0 phebe_stage
xreslo vdd 0 lop lon pos posb 0 vdd lobp lobn phebe_residue
xreshi vdd 0 hip hin pos posb 0 vdd hibp hibn phebe_residue

* next-stage load on the outputs
xlo lop_out lon_out 0 0 vdd vdd lodone sky130_fd_sc_hd__or2_1
xhi hip_out hin_out 0 0 vdd vdd hidone sky130_fd_sc_hd__or2_1

.option klu
.save v(half) v(lop_out) v(lon_out) v(hip_out) v(hin_out) v(top)
.save v(tp) v(tn)
.tran 0.05n 9n
.control
* passes: untrimmed, trim 1, trim 15, all at the stage's threshold, then untrimmed at zero threshold
let trip_lo = 0*vector(4)
let trip_hi = 0*vector(4)
let trip_level = 0*vector(4)
let magnitudes = 0*vector(4)
let magnitudes[2] = 15
let magnitudes[1] = 1
let threshold_lo = 0
let threshold_hi = 0
let clipped = 0
let undecided = 0
let widest = 0
let pass = 0
while pass < 4
  let m = magnitudes[pass]
  if pass = 3
    let level = 0.9
    alter vtp dc = $&level
    alter vtn dc = $&level
  end
  if m = 0
    alter vlots dc = 0
    alter vhits dc = 0
  else
    alter vlots dc = 1.8
    alter vhits dc = 1.8
  end
  let b3 = floor(m/8)
  let b2 = floor((m - 8*b3)/4)
  let b1 = floor((m - 8*b3 - 4*b2)/2)
  let b0 = m - 8*b3 - 4*b2 - 2*b1
  let v3 = 1.8*b3
  let v2 = 1.8*b2
  let v1 = 1.8*b1
  let v0 = 1.8*b0
  alter vlom3 dc = $&v3
  alter vlom2 dc = $&v2
  alter vlom1 dc = $&v1
  alter vlom0 dc = $&v0
  alter vhim3 dc = $&v3
  alter vhim2 dc = $&v2
  alter vhim1 dc = $&v1
  alter vhim0 dc = $&v0
* The untrimmed search spans 50 mV of offset either side of the nominal threshold in 12 rounds; the trimmed
* ones sit just above it, 7 rounds for trim 1 and 8 for trim 15, each ending on a bracket of 25 to 50 uV.
  if m = 0
    let centre = pass eq 3 ? 0 : threshold_nominal
    let lo_low = centre - 0.05
    let lo_high = centre + 0.05
    let hi_low = lo_low
    let hi_high = lo_high
    let rounds = 12
  else
    let lo_low = trip_lo[0] + threshold_lo + (m - 1)*1.5e-3
    let lo_high = trip_lo[0] + threshold_lo + m*2.2e-3 + 1e-3
    let hi_low = trip_hi[0] + threshold_hi + (m - 1)*1.5e-3
    let hi_high = trip_hi[0] + threshold_hi + m*2.2e-3 + 1e-3
    let rounds = m eq 1 ? 7 : 8
  end
  let lo_start = lo_low
  let lo_end = lo_high
  let hi_start = hi_low
  let hi_end = hi_high
  let lo_open = 1
  let hi_open = 1
  let round = 0
  while round < rounds
    let lo_mid = (lo_low + lo_high)/2
    let hi_mid = (hi_low + hi_high)/2
    let a = 0.9 + lo_mid/2
    let b = 0.9 - lo_mid/2
    let c = 0.9 + hi_mid/2
    let d = 0.9 - hi_mid/2
    alter vlop dc = $&a
    alter vlon dc = $&b
    alter vhip dc = $&c
    alter vhin dc = $&d
    tran 0.05n 9n
    let n = length(v(lop_out))
    let lo_above = v(lop_out)[n-1] gt v(half)[0]
    let lo_below = v(lon_out)[n-1] gt v(half)[0]
    let hi_above = v(hip_out)[n-1] gt v(half)[0]
    let hi_below = v(hin_out)[n-1] gt v(half)[0]
* A comparator close to its trip point can take longer than the run, so an undecided point is run again for
* 12 ns after the clock.
    let lo_waiting = lo_open*(lo_above eq lo_below)
    let hi_waiting = hi_open*(hi_above eq hi_below)
    if lo_waiting or hi_waiting
      tran 0.05n 18.1n
      let n = length(v(lop_out))
      let lo_above = v(lop_out)[n-1] gt v(half)[0]
      let lo_below = v(lon_out)[n-1] gt v(half)[0]
      let hi_above = v(hip_out)[n-1] gt v(half)[0]
      let hi_below = v(hin_out)[n-1] gt v(half)[0]
    end
* A point still undecided then, both outputs low or both high, is no side of the trip. It ends that comparator's
* search, and the trip is known only to the bracket that the decided points left, which search_bracket_mv shows.
* crossed fold: outp means the residue exceeds threshold and offset, so the trip lies lower
    if lo_open
      if lo_above eq lo_below
        let lo_open = 0
        let undecided = undecided + 1
      else
        if lo_above
          let lo_high = lo_mid
        else
          let lo_low = lo_mid
        end
      end
    end
    if hi_open
      if hi_above eq hi_below
        let hi_open = 0
        let undecided = undecided + 1
      else
        if hi_above
          let hi_high = hi_mid
        else
          let hi_low = hi_mid
        end
      end
    end
* threshold as the line pair gives it when top starts to fall
* The bottom plates are no measure: at ss_cold they swing by 20 mV while top falls, and where a read lands on that
* edge depends on the time step. What they carry into the sample counts as offset here.
    if m = 0
      let sampled = vecmin(time + 1e-6*(v(top) gt 1.6*v(half)[0]))
      let index = 0
      while time[index] lt sampled
        let index = index + 1
      end
      let threshold_lo = v(tp)[index] - v(tn)[index]
      let threshold_hi = threshold_lo
    end
    let round = round + 1
  end
* a trip at either end of its window lies outside it
  let resolution = (lo_end - lo_start)/2^(rounds - 1)
  if (lo_low - lo_start) lt resolution or (lo_end - lo_high) lt resolution
    let clipped = clipped + 1
  end
  if (hi_low - hi_start) lt resolution or (hi_end - hi_high) lt resolution
    let clipped = clipped + 1
  end
  let lo_width = lo_high - lo_low
  let hi_width = hi_high - hi_low
  let bracket = lo_width gt hi_width ? lo_width : hi_width
  let widest = bracket gt widest ? bracket : widest
  let trip_lo[pass] = (lo_low + lo_high)/2 - threshold_lo
  let trip_hi[pass] = (hi_low + hi_high)/2 - threshold_hi
  let trip_level[pass] = (lo_low + lo_high)/2
  let pass = pass + 1
end

* calibration mode with the fold input still crossed: trim 15 of each sign must win over the offset
alterparam calv = 1.8
alterparam residue_on = 0
reset
alter vlom3 dc = 1.8
alter vlom2 dc = 1.8
alter vlom1 dc = 1.8
alter vlom0 dc = 1.8
alter vhim3 dc = 1.8
alter vhim2 dc = 1.8
alter vhim1 dc = 1.8
alter vhim0 dc = 1.8
setplot const
let fold_errors = 0
foreach sign 0 1.8
  alter vlots dc = $sign
  alter vhits dc = $sign
  tran 0.05n 9n
  let n = length(v(lop_out))
  let expected = $sign lt 0.9
  let lo_above = v(lop_out)[n-1] gt v(half)[0]
  let hi_above = v(hip_out)[n-1] gt v(half)[0]
  if lo_above ne expected
    let fold_errors = fold_errors + 1
  end
  if hi_above ne expected
    let fold_errors = fold_errors + 1
  end
end
let cal_fold_errors = fold_errors
let offset_lo = 1e3*trip_lo[0]
let offset_hi = 1e3*trip_hi[0]
let offset_before_mv = abs(offset_lo) gt abs(offset_hi) ? abs(offset_lo) : abs(offset_hi)
let offset_zero_lo = 1e3*trip_lo[3]
let offset_zero_hi = 1e3*trip_hi[3]
let offset_zero_threshold_mv = abs(offset_zero_lo) gt abs(offset_zero_hi) ? abs(offset_zero_lo) : abs(offset_zero_hi)
let apart_lo = abs(offset_lo - offset_zero_lo)
let apart_hi = abs(offset_hi - offset_zero_hi)
let threshold_agreement_mv = apart_lo gt apart_hi ? apart_lo : apart_hi
let trim_step_lo_mv = 1e3*(trip_lo[1] - trip_lo[0])
let trim_step_hi_mv = 1e3*(trip_hi[1] - trip_hi[0])
let range_lo = 1e3*(trip_lo[2] - trip_lo[0])
let range_hi = 1e3*(trip_hi[2] - trip_hi[0])
let trim_average_lo_mv = range_lo/15
let trim_average_hi_mv = range_hi/15
let first_step = trim_step_lo_mv gt trim_step_hi_mv ? trim_step_lo_mv : trim_step_hi_mv
let average_step = trim_average_lo_mv gt trim_average_hi_mv ? trim_average_lo_mv : trim_average_hi_mv
let trim_step_mv = first_step gt average_step ? first_step : average_step
let trim_range_mv = range_lo lt range_hi ? range_lo : range_hi
let search_clipped = clipped
let search_undecided = undecided
let search_bracket_mv = 1e3*widest
let threshold_mv = 1e3*(trip_level[0] - trip_lo[0])
print offset_before_mv offset_zero_threshold_mv threshold_agreement_mv trim_step_mv trim_range_mv cal_fold_errors
print search_clipped search_undecided search_bracket_mv offset_lo offset_hi offset_zero_lo offset_zero_hi
print trim_step_lo_mv trim_step_hi_mv trim_average_lo_mv trim_average_hi_mv threshold_mv

* trim range of each comparator left over its larger untrimmed offset, of the two thresholds
* The range is measured with the sign bit set only, and taken to hold for the other sign as well. A search that
* ran into its window leaves an offset or a range unknown, so no margin is printed then.
let need_lo = abs(offset_lo) gt abs(offset_zero_lo) ? abs(offset_lo) : abs(offset_zero_lo)
let need_hi = abs(offset_hi) gt abs(offset_zero_hi) ? abs(offset_hi) : abs(offset_zero_hi)
let margin_lo = range_lo - need_lo
let margin_hi = range_hi - need_hi
let trim_margin_mv = margin_lo lt margin_hi ? margin_lo : margin_hi
if clipped eq 0
  print trim_margin_mv
else
  echo "cal: a search ran into its window, so no trim margin"
end
.endc
.end
