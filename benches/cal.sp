* cal: trip points of stage 3's comparators by bisection, and the fold held crossed under cal
* The trip points are found with cal = 0, because calibration mode keeps the residue switches off and leaves nothing to
* sweep. Each slice's residue line pair is the swept input, and both slices are bisected in the same transients.
* Two last conversions with cal = 1, the fold input held crossed and trim 15 of each sign check that both comparators
* follow their trim, which a crossed fold would overrule with twice the threshold.
.include spice/phebe_slice.sp
.include spice/phebe_stage.sp

.param rngv = {fs_vpp > 1.2 ? vdd : 0}

vvdd vdd 0 {vdd}
vh half 0 {vdd/2}
vvref vrefsrc 0 {vref}
rref vrefsrc vref 10
vrng rng 0 {rngv}

xladder vdd 0 vref rng vcm vtl vth s2p8 s2n8 s3tp s3tn s3p8 s3n8 s4tp s4tn s4p4 s4n4 s4p8 s4n8 s4p12 s4n12
+ s5tp s5tn s5p2 s5n2 s5p4 s5n4 s5p6 s5n6 s5p8 s5n8 s5p10 s5n10 s5p12 s5n12 s5p14 s5n14 phebe_ladder

* input at the common mode, residues swept from bench sources through 1 kohm
vip ipsrc 0 0.9
vin insrc 0 0.9
rip ipsrc vip 50
rin insrc vin 50
vlop lopsrc 0 0.9
vlon lonsrc 0 0.9
vhip hipsrc 0 0.9
vhin hinsrc 0 0.9
rlop lopsrc lorp 1k
rlon lonsrc lorn 1k
rhip hipsrc hirp 1k
rhin hinsrc hirn 1k

* phases through standard-cell buffers, 100 ps edges at their inputs
vtop topsrc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vtrk trksrc 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0)
vhold holdsrc 0 pwl(0 0 2.6n 0 2.7n {vdd})
vres ressrc 0 pwl(0 0 2.9n 0 3.0n {vdd})
vck cksrc 0 pwl(0 0 4.4n 0 4.5n {vdd})
vfx fxsrc 0 pwl(0 0 2.9n 0 3.0n {vdd})
vcal calsrc 0 0
xbtop topsrc 0 0 vdd vdd top sky130_fd_sc_hd__buf_4
xbtrk trksrc 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4
xbhold holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
xbres ressrc 0 0 vdd vdd res sky130_fd_sc_hd__buf_2
xbck1 cksrc 0 0 vdd vdd cklo sky130_fd_sc_hd__buf_2
xbck2 cksrc 0 0 vdd vdd ckhi sky130_fd_sc_hd__buf_2
xbfx fxsrc 0 0 vdd vdd fx sky130_fd_sc_hd__buf_2
xbcal calsrc 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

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

xstage vdd 0 vcm vip vin s3tp s3tn lorp lorn hirp hirn trk top hold res 0 fx cal
+ cklo ckhi lop lon hip hin vtl vth lots lom3 lom2 lom1 lom0 hits him3 him2 him1 him0 phebe_stage

* next-stage load on the outputs
xlo lop lon 0 0 vdd vdd lodone sky130_fd_sc_hd__or2_1
xhi hip hin 0 0 vdd vdd hidone sky130_fd_sc_hd__or2_1

.option klu
.save v(half) v(lop) v(lon) v(hip) v(hin) v(s3tp) v(s3tn)
.tran 0.05n 9n
.control
let trip_lo = vector(3)
let trip_hi = vector(3)
let code = 0
* trim settings: none, +1, +15
foreach magnitude 0 1 15
  if $magnitude = 0
    alter vlots dc = 0
    alter vhits dc = 0
  else
    alter vlots dc = 1.8
    alter vhits dc = 1.8
  end
  let m = $magnitude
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
* residue R = rp - rn, swept from 0 to 300 mV; the crossed fold trips at R = threshold + offset
  let lo_low = 0
  let lo_high = 0.3
  let hi_low = 0
  let hi_high = 0.3
  repeat 11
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
    let n = length(v(lop))
    let lo_above = v(lop)[n-1] gt v(half)[0]
    let lo_below = v(lon)[n-1] gt v(half)[0]
    let hi_above = v(hip)[n-1] gt v(half)[0]
    let hi_below = v(hin)[n-1] gt v(half)[0]
    if lo_above eq lo_below
      echo "cal: lo comparator undecided"
      quit 1
    end
    if hi_above eq hi_below
      echo "cal: hi comparator undecided"
      quit 1
    end
* crossed fold: outp means R - threshold exceeds the offset, so the trip lies lower
    if lo_above
      let lo_high = lo_mid
    else
      let lo_low = lo_mid
    end
    if hi_above
      let hi_high = hi_mid
    else
      let hi_low = hi_mid
    end
    let threshold = v(s3tp)[n-1] - v(s3tn)[n-1]
  end
  let trip_lo[code] = (lo_low + lo_high)/2 - threshold
  let trip_hi[code] = (hi_low + hi_high)/2 - threshold
  let code = code + 1
end
* calibration mode with the fold input still crossed: trim 15 of each sign must win over the offset
alter vcal dc = 1.8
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
  let n = length(v(lop))
  let expected = $sign lt 0.9
  let lo_above = v(lop)[n-1] gt v(half)[0]
  let hi_above = v(hip)[n-1] gt v(half)[0]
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
let step_lo = 1e3*(trip_lo[1] - trip_lo[0])
let step_hi = 1e3*(trip_hi[1] - trip_hi[0])
let trim_step_mv = step_lo gt step_hi ? step_lo : step_hi
let range_lo = 1e3*(trip_lo[2] - trip_lo[0])
let range_hi = 1e3*(trip_hi[2] - trip_hi[0])
let trim_range_mv = range_lo lt range_hi ? range_lo : range_hi
print offset_before_mv trim_step_mv trim_range_mv cal_fold_errors
.endc
.end
