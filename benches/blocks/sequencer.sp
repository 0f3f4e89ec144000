phebe_sequencer with comparator stand-ins: phase orders, search time, time-out and power
* Conversion 0 is dropped, since it starts from unknown latches. Conversions 1 to 8 cover every residue select,
* 9 times out at stage 3, 10 is a calibration conversion and 11 follows it.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/phebe_sequencer.sp

.param period = {1/fclk}
.param tfirst = 5n
.param tstop = {tfirst + 12*period + 5n}
* decision time of a comparator 1 LSB from its threshold, chosen by the corner's supply
.param decision = {vdd < 1.75 ? 0.85n : (vdd > 1.85 ? 0.5n : 0.6n)}
* stand-in delay resistor, set for the decision time above at each corner
.param rdelay = {vdd < 1.75 ? 12.5k : (vdd > 1.85 ? 13.8k : 15.3k)}

* supplies: sequencer, time-out copy, bench cells
vsequencer vdd 0 {vdd}
vtimeout vdd_timeout 0 {vdd}
vbench vdd_bench 0 {vdd}
vperiod period_ns 0 {period*1e9}
vfirst first_ns 0 {tfirst*1e9}
vdecision decision_ns 0 {decision*1e9}

* clock, 100 ps edges through a buffer
vclk clk_source 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
xclk clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* mode and decisions, changed 3 ns ahead of each sampling edge
* Stage s of the stand-ins decides yes_s or no_s; with both low it never decides.
vcal cal_source 0 pwl(0 0 {tfirst+10*period-3n} 0 {tfirst+10*period-2.9n} {vdd} {tfirst+11*period-3n} {vdd} {tfirst+11*period-2.9n} 0)
xcal cal_source 0 0 vdd_bench vdd_bench cal sky130_fd_sc_hd__buf_1
vyes1 yes1_source 0 pwl(0 0 {tfirst+1*period-3n} 0 {tfirst+1*period-2.9n} {vdd} {tfirst+5*period-3n} {vdd} {tfirst+5*period-2.9n} 0 {tfirst+9*period-3n} 0 {tfirst+9*period-2.9n} {vdd} {tfirst+11*period-3n} {vdd} {tfirst+11*period-2.9n} 0)
vno1 no1_source 0 pwl(0 {vdd} {tfirst+1*period-3n} {vdd} {tfirst+1*period-2.9n} 0 {tfirst+5*period-3n} 0 {tfirst+5*period-2.9n} {vdd} {tfirst+9*period-3n} {vdd} {tfirst+9*period-2.9n} 0 {tfirst+11*period-3n} 0 {tfirst+11*period-2.9n} {vdd})
vyes2 yes2_source 0 pwl(0 0 {tfirst+3*period-3n} 0 {tfirst+3*period-2.9n} {vdd} {tfirst+7*period-3n} {vdd} {tfirst+7*period-2.9n} 0 {tfirst+11*period-3n} 0 {tfirst+11*period-2.9n} {vdd})
vno2 no2_source 0 pwl(0 {vdd} {tfirst+3*period-3n} {vdd} {tfirst+3*period-2.9n} 0 {tfirst+7*period-3n} 0 {tfirst+7*period-2.9n} {vdd} {tfirst+11*period-3n} {vdd} {tfirst+11*period-2.9n} 0)
vyes3 yes3_source 0 pwl(0 {vdd} {tfirst+1*period-3n} {vdd} {tfirst+1*period-2.9n} 0 {tfirst+2*period-3n} 0 {tfirst+2*period-2.9n} {vdd} {tfirst+3*period-3n} {vdd} {tfirst+3*period-2.9n} 0 {tfirst+4*period-3n} 0 {tfirst+4*period-2.9n} {vdd} {tfirst+5*period-3n} {vdd} {tfirst+5*period-2.9n} 0 {tfirst+6*period-3n} 0 {tfirst+6*period-2.9n} {vdd} {tfirst+7*period-3n} {vdd} {tfirst+7*period-2.9n} 0 {tfirst+8*period-3n} 0 {tfirst+8*period-2.9n} {vdd} {tfirst+9*period-3n} {vdd} {tfirst+9*period-2.9n} 0 {tfirst+10*period-3n} 0 {tfirst+10*period-2.9n} {vdd} {tfirst+11*period-3n} {vdd} {tfirst+11*period-2.9n} 0)
vno3 no3_source 0 pwl(0 0 {tfirst+1*period-3n} 0 {tfirst+1*period-2.9n} {vdd} {tfirst+2*period-3n} {vdd} {tfirst+2*period-2.9n} 0 {tfirst+3*period-3n} 0 {tfirst+3*period-2.9n} {vdd} {tfirst+4*period-3n} {vdd} {tfirst+4*period-2.9n} 0 {tfirst+5*period-3n} 0 {tfirst+5*period-2.9n} {vdd} {tfirst+6*period-3n} {vdd} {tfirst+6*period-2.9n} 0 {tfirst+7*period-3n} 0 {tfirst+7*period-2.9n} {vdd} {tfirst+8*period-3n} {vdd} {tfirst+8*period-2.9n} 0 {tfirst+11*period-3n} 0 {tfirst+11*period-2.9n} {vdd})
vyes4 yes4_source 0 pwl(0 {vdd} {tfirst+1*period-3n} {vdd} {tfirst+1*period-2.9n} 0 {tfirst+2*period-3n} 0 {tfirst+2*period-2.9n} {vdd} {tfirst+4*period-3n} {vdd} {tfirst+4*period-2.9n} 0 {tfirst+5*period-3n} 0 {tfirst+5*period-2.9n} {vdd} {tfirst+6*period-3n} {vdd} {tfirst+6*period-2.9n} 0 {tfirst+8*period-3n} 0 {tfirst+8*period-2.9n} {vdd} {tfirst+9*period-3n} {vdd} {tfirst+9*period-2.9n} 0)
vno4 no4_source 0 pwl(0 0 {tfirst+1*period-3n} 0 {tfirst+1*period-2.9n} {vdd} {tfirst+2*period-3n} {vdd} {tfirst+2*period-2.9n} 0 {tfirst+4*period-3n} 0 {tfirst+4*period-2.9n} {vdd} {tfirst+5*period-3n} {vdd} {tfirst+5*period-2.9n} 0 {tfirst+6*period-3n} 0 {tfirst+6*period-2.9n} {vdd} {tfirst+8*period-3n} {vdd} {tfirst+8*period-2.9n} 0 {tfirst+9*period-3n} 0 {tfirst+9*period-2.9n} {vdd})
vyes5 yes5_source 0 pwl(0 {vdd} {tfirst+2*period-3n} {vdd} {tfirst+2*period-2.9n} 0 {tfirst+3*period-3n} 0 {tfirst+3*period-2.9n} {vdd} {tfirst+4*period-3n} {vdd} {tfirst+4*period-2.9n} 0 {tfirst+6*period-3n} 0 {tfirst+6*period-2.9n} {vdd} {tfirst+7*period-3n} {vdd} {tfirst+7*period-2.9n} 0 {tfirst+8*period-3n} 0 {tfirst+8*period-2.9n} {vdd} {tfirst+9*period-3n} {vdd} {tfirst+9*period-2.9n} 0 {tfirst+10*period-3n} 0 {tfirst+10*period-2.9n} {vdd} {tfirst+11*period-3n} {vdd} {tfirst+11*period-2.9n} 0)
vno5 no5_source 0 pwl(0 0 {tfirst+2*period-3n} 0 {tfirst+2*period-2.9n} {vdd} {tfirst+3*period-3n} {vdd} {tfirst+3*period-2.9n} 0 {tfirst+4*period-3n} 0 {tfirst+4*period-2.9n} {vdd} {tfirst+6*period-3n} {vdd} {tfirst+6*period-2.9n} 0 {tfirst+7*period-3n} 0 {tfirst+7*period-2.9n} {vdd} {tfirst+8*period-3n} {vdd} {tfirst+8*period-2.9n} 0 {tfirst+9*period-3n} 0 {tfirst+9*period-2.9n} {vdd} {tfirst+10*period-3n} {vdd} {tfirst+10*period-2.9n} 0 {tfirst+11*period-3n} 0 {tfirst+11*period-2.9n} {vdd})
xyes1 yes1_source 0 0 vdd_bench vdd_bench yes1 sky130_fd_sc_hd__buf_1
xno1 no1_source 0 0 vdd_bench vdd_bench no1 sky130_fd_sc_hd__buf_1
xyes2 yes2_source 0 0 vdd_bench vdd_bench yes2 sky130_fd_sc_hd__buf_1
xno2 no2_source 0 0 vdd_bench vdd_bench no2 sky130_fd_sc_hd__buf_1
xyes3 yes3_source 0 0 vdd_bench vdd_bench yes3 sky130_fd_sc_hd__buf_1
xno3 no3_source 0 0 vdd_bench vdd_bench no3 sky130_fd_sc_hd__buf_1
xyes4 yes4_source 0 0 vdd_bench vdd_bench yes4 sky130_fd_sc_hd__buf_1
xno4 no4_source 0 0 vdd_bench vdd_bench no4 sky130_fd_sc_hd__buf_1
xyes5 yes5_source 0 0 vdd_bench vdd_bench yes5 sky130_fd_sc_hd__buf_1
xno5 no5_source 0 0 vdd_bench vdd_bench no5 sky130_fd_sc_hd__buf_1

* comparator stand-in: outputs rise one decision time after ck and fall with it
.subckt standin ck outp outn yes no vdd
xbuffer ck 0 0 vdd vdd ck_buffered sky130_fd_sc_hd__buf_1
rdelay ck_buffered ck_delayed {rdelay}
cdelay ck_delayed 0 15f
xoutp ck ck_delayed yes 0 0 vdd vdd outp sky130_fd_sc_hd__and3_1
xoutn ck ck_delayed no 0 0 vdd vdd outn sky130_fd_sc_hd__and3_1
* clock input of the comparator and 10 fF of wire, less the cell inputs above
cck ck 0 20f
.ends
xcomparator0 ck0 c0p c0n yes1 no1 vdd_bench standin
xcomparator1 ck1 c1p c1n yes2 no2 vdd_bench standin
xcomparator2 ck2 c2p c2n yes2 no2 vdd_bench standin
xcomparator3 ck3 c3p c3n yes3 no3 vdd_bench standin
xcomparator4 ck4 c4p c4n yes3 no3 vdd_bench standin
xcomparator5 ck5 c5p c5n yes4 no4 vdd_bench standin
xcomparator6 ck6 c6p c6n yes4 no4 vdd_bench standin
xcomparator7 ck7 c7p c7n yes5 no5 vdd_bench standin
xcomparator8 ck8 c8p c8n yes5 no5 vdd_bench standin

xdut vdd 0 clk cal
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n c8p c8n
+ top sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb hold vcm2 r2 r2b vcm3hi vcm4lo vcm4hi vcm5lo vcm5hi
+ fs12 fs345 fx345 tf345 p30 p30b n30 n30b p40 p40b n40 n40b p41 p41b n41 n41b p50 p50b p51 p51b p52 p52b p53
+ p53b n50 n50b n51 n51b n52 n52b n53 n53b
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8
+ dout4 dout3 dout2 dout1 dout0 done
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 dec_valid phebe_sequencer

* estimated gate and wire loads of the phase nets
ctop top 0 400f
csig_trk sig_trk 0 180f
csig_trkb sig_trkb 0 360f
ccal_trk cal_trk 0 180f
ccal_trkb cal_trkb 0 360f
cthr_trk thr_trk 0 180f
cthr_trkb thr_trkb 0 360f
chold hold 0 160f
cvcm2 vcm2 0 30f
cr2 r2 0 30f
cr2b r2b 0 30f
cvcm3hi vcm3hi 0 20f
cvcm4lo vcm4lo 0 20f
cvcm4hi vcm4hi 0 20f
cvcm5lo vcm5lo 0 20f
cvcm5hi vcm5hi 0 20f
cfs12 fs12 0 30f
cfs345 fs345 0 40f
cfx345 fx345 0 40f
ctf345 tf345 0 40f
cp30 p30 0 25f
cp30b p30b 0 25f
cn30 n30 0 25f
cn30b n30b 0 25f
cp40 p40 0 25f
cp40b p40b 0 25f
cn40 n40 0 25f
cn40b n40b 0 25f
cp41 p41 0 25f
cp41b p41b 0 25f
cn41 n41 0 25f
cn41b n41b 0 25f
cp50 p50 0 25f
cp50b p50b 0 25f
cp51 p51 0 25f
cp51b p51b 0 25f
cp52 p52 0 25f
cp52b p52b 0 25f
cp53 p53 0 25f
cp53b p53b 0 25f
cn50 n50 0 25f
cn50b n50b 0 25f
cn51 n51 0 25f
cn51b n51b 0 25f
cn52 n52 0 25f
cn52b n52b 0 25f
cn53 n53 0 25f
cn53b n53b 0 25f

* output pins
cdout4 dout4 0 10f
cdout3 dout3 0 10f
cdout2 dout2 0 10f
cdout1 dout1 0 10f
cdout0 dout0 0 10f
cdec8 dec8 0 10f
cdec7 dec7 0 10f
cdec6 dec6 0 10f
cdec5 dec5 0 10f
cdec4 dec4 0 10f
cdec3 dec3 0 10f
cdec2 dec2 0 10f
cdec1 dec1 0 10f
cdec0 dec0 0 10f
cdec_valid dec_valid 0 10f

cdone done 0 10f

* copy of the time-out on its own supply, started and cleared by ck0 as the one inside
xtimeout_copy vdd_timeout 0 ck0 timeout_copy phebe_timeout

* saved nets
.save clk done c0p vdd period_ns first_ns decision_ns xdut.timeout top sig_trk sig_trkb cal_trk cal_trkb
+ thr_trk thr_trkb hold vcm2 r2 r2b vcm3hi vcm4lo vcm4hi vcm5lo vcm5hi fs12 fs345 fx345 tf345 p30 p30b n30
+ n30b p40 p40b n40 n40b p41 p41b n41 n41b p50 p50b p51 p51b p52 p52b p53 p53b n50 n50b n51 n51b n52 n52b n53
+ n53b ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec_valid dout0 dout1
+ dout2 dout3 dout4 i(vsequencer) i(vtimeout)
* Delay cells need a tighter tolerance than the default, or their falling delays read up to 20 % long at a 100 ps step.
.option reltol=1e-4
.tran 100p {tstop}

.control
run
let half = v(vdd)[0]/2
let period = v(period_ns)[0]*1e-9
let tfirst = v(first_ns)[0]*1e-9
compose b1_of values 0 1 1 1 1 0 0 0 0 1 1 0
compose f2_of values 1 0 0 1 1 0 0 1 1 0 0 0
compose f3_of values 1 0 1 0 1 0 1 0 1 0 1 0
compose f4_of values 1 0 1 1 0 1 0 0 1 0 0 0
compose code_of values 0 17 22 27 28 13 10 7 0 20 21 15
compose dec0_of values 0 1 1 1 1 0 0 0 0 1 1 0
compose dec1_of values 0 0 0 0 0 1 1 0 0 0 0 1
compose dec2_of values 0 0 0 1 1 0 0 0 0 0 0 0
compose dec3_of values 0 0 1 0 0 0 1 0 0 0 1 0
compose dec4_of values 1 0 0 0 1 0 0 0 1 0 1 0
compose dec5_of values 0 0 0 1 0 1 0 0 0 0 0 0
compose dec6_of values 1 0 1 0 0 0 0 0 1 0 0 0
compose dec7_of values 0 1 0 0 0 0 1 0 0 0 1 0
compose dec8_of values 1 0 0 1 0 0 0 0 1 0 1 0

* worst margins over all conversions, in seconds
let top_to_trk = 1
let trk_to_hold = 1
let hold_to_fire = 1
let vcm_to_select = 1
let select_to_fire = 1
let open_to_close = 1
let search_longest = 0
let search_shortest = 1
let fire_latest = 0
let missing_edges = 0
let lost_edges = 0
let code_errors = 0
let dec_errors = 0
let valid_errors = 0

let k = 1
while k le 11
  let tedge = tfirst + k*period - 1n
  let tclk = 1
  meas tran tclk when v(clk)=$&half rise=1 td=$&tedge
  let tnext = tclk + period

* sampling edge
  let ttop = 1
  meas tran ttop when v(top)=$&half fall=1 td=$&tclk
  if ttop gt tclk + 1n
    let lost_edges = lost_edges + 1
  end
  if k eq 10
    set gate = cal_trk
    set stage2 = vcm2
  else
    set gate = sig_trk
    set stage2 = r2
  end
  let first_off = 1
  let last_off = 0
  foreach net $gate thr_trk
    let tn = 1
    let tp = 1
    meas tran tn when v($net)=$&half fall=1 td=$&tclk
    meas tran tp when v({$net}b)=$&half rise=1 td=$&tclk
    let first_off = (first_off + tn - abs(first_off - tn))/2
    let first_off = (first_off + tp - abs(first_off - tp))/2
    let last_off = (last_off + tn + abs(last_off - tn))/2
    let last_off = (last_off + tp + abs(last_off - tp))/2
  end
  if last_off gt tnext
    let missing_edges = missing_edges + 1
  end
  let margin = first_off - ttop
  if margin lt top_to_trk
    let top_to_trk = margin
  end
  let thold = 1
  foreach net hold vcm3hi vcm4lo vcm4hi vcm5lo vcm5hi $stage2
    let ton = 1
    meas tran ton when v($net)=$&half rise=1 td=$&tclk
    if $net eq hold
      let thold = ton
    end
    let margin = ton - last_off
    if margin lt trk_to_hold
      let trk_to_hold = margin
    end
  end
  if k ne 10
    let ton = 1
    meas tran ton when v(r2b)=$&half fall=1 td=$&tclk
    let margin = ton - last_off
    if margin lt trk_to_hold
      let trk_to_hold = margin
    end
  end
  let tfire = 1
  meas tran tfire when v(ck0)=$&half rise=1 td=$&tclk
  let margin = tfire - thold
  if margin lt hold_to_fire
    let hold_to_fire = margin
  end
  let margin = tfire - tclk
  if margin gt fire_latest
    let fire_latest = margin
  end
  if k eq 1
    let tdecide = 1
    meas tran tdecide when v(c0p)=$&half rise=1 td=$&tfire
    let standin = tdecide - tfire
  end

* search time
  let tdone = 1
  meas tran tdone when v(done)=$&half rise=1 td=$&tclk
  if tdone gt tnext
    let missing_edges = missing_edges + 1
  end
  if k ne 9
    if k ne 10
      let search = tdone - tclk
      if search gt search_longest
        let search_longest = search
      end
      if search lt search_shortest
        let search_shortest = search
      end
    end
  else
    let tout = 1
    meas tran tout when v(xdut.timeout)=$&half rise=1 td=$&tclk
    let timeout = tout - tclk
    let timeout_end = tdone - tclk
  end

* residue selects: vcm_on falls first, then the select connects, then the slice fires
  let b1 = b1_of[k]
  let f2 = f2_of[k]
  let f3 = f3_of[k]
  let f4 = f4_of[k]
  if b1 eq 1
    set sign = p
  else
    set sign = n
  end
  let last_stage = 5
  if k eq 9
    let last_stage = 4
  end
  let uses = 0
  if k eq 10
    let last_stage = 2
  end
  let stage = 3
  set active = ( )
  while stage le last_stage
    let uses = 1
    if stage eq 3
      set select = {$sign}30
      set vcm_nets = vcm3hi
      if f2 eq 0
        set clock = ck3
        let uses = 0
      else
        set clock = ck4
      end
    end
    if stage eq 4
      if f2 eq 0
        set select = {$sign}40
        set vcm_nets = vcm4hi
      else
        set select = {$sign}41
        set vcm_nets = ( vcm4hi vcm4lo )
      end
      if f3 eq 0
        set clock = ck5
        let uses = f2
      else
        set clock = ck6
      end
    end
    if stage eq 5
      let j = 2*f2 + f3
      set select = {$sign}5$&j
      if j eq 0
        set vcm_nets = vcm5hi
      else
        set vcm_nets = ( vcm5hi vcm5lo )
      end
      if f4 eq 0
        set clock = ck7
        let uses = j ne 0
      else
        set clock = ck8
      end
    end
    set active = ( $active $select )
    let toff = 0
    foreach net $vcm_nets
      let t = 1
      meas tran t when v($net)=$&half fall=1 td=$&tclk
      let toff = (toff + t + abs(toff - t))/2
    end
    let tn = 1
    let tp = 1
    meas tran tn when v($select)=$&half rise=1 td=$&tclk
    meas tran tp when v({$select}b)=$&half fall=1 td=$&tclk
    let first_on = (tn + tp - abs(tn - tp))/2
    let last_on = (tn + tp + abs(tn - tp))/2
    if last_on gt tdone
      let missing_edges = missing_edges + 1
    end
    let margin = first_on - toff
    if margin lt vcm_to_select
      let vcm_to_select = margin
    end
    if uses eq 1
      let tck = 1
      meas tran tck when v($clock)=$&half rise=1 td=$&tclk
      let margin = tck - last_on
      if margin lt select_to_fire
        let select_to_fire = margin
      end
      if margin lt 0.3n
        echo short settle: conversion $&k stage $&stage select $select clock $clock margin $&margin
      end
    end
    let stage = stage + 1
  end

* end of conversion: selects and vcm switches open before an input switch closes
  let last_open = 0
  foreach net hold $stage2 vcm3hi vcm4lo vcm4hi vcm5lo vcm5hi $active
    let level = 0
    meas tran level find v($net) at=$&tdone
    if level gt half
      let t = 1
      meas tran t when v($net)=$&half fall=1 td=$&tdone
      let last_open = (last_open + t + abs(last_open - t))/2
    end
  end
  foreach net $active
    let t = 1
    meas tran t when v({$net}b)=$&half rise=1 td=$&tdone
    let last_open = (last_open + t + abs(last_open - t))/2
  end
  let first_close = 1
  foreach net $gate thr_trk
    let tn = 1
    let tp = 1
    meas tran tn when v($net)=$&half rise=1 td=$&tdone
    meas tran tp when v({$net}b)=$&half fall=1 td=$&tdone
    let first_close = (first_close + tn - abs(first_close - tn))/2
    let first_close = (first_close + tp - abs(first_close - tp))/2
  end
  if first_close gt tnext
    let missing_edges = missing_edges + 1
  end
  let margin = first_close - last_open
  if margin lt open_to_close
    let open_to_close = margin
  end

* latched decisions before the next edge, and the code one edge later
  let tread = tnext - 1n
  foreach i 0 1 2 3 4 5 6 7 8
    let level = 0
    meas tran level find v(dec$i) at=$&tread
    let seen = level gt half
    let wanted = dec{$i}_of[k]
    if seen ne wanted
      let dec_errors = dec_errors + 1
    end
  end
  let level = 0
  meas tran level find v(dec_valid) at=$&tread
  let seen = level gt half
  let wanted = k ne 9
  if seen ne wanted
    let valid_errors = valid_errors + 1
  end
  if k ne 10
    let tread = tnext + 3n
    let value = 0
    let weight = 16
    foreach i 4 3 2 1 0
      let level = 0
      meas tran level find v(dout$i) at=$&tread
      let value = value + weight*(level gt half)
      let weight = weight/2
    end
    let wanted = code_of[k]
    if value ne wanted
      let code_errors = code_errors + 1
      echo conversion $&k gave code $&value instead of $&wanted
    end
  end
  let k = k + 1
end

* power over conversions 1 to 8, with the loads' own CV^2 taken out
let from = tfirst + period - 1n
let to = tfirst + 9*period - 1n
let span = to - from
meas tran charge integ i(vsequencer) from=$&from to=$&to
meas tran charge_timeout integ i(vtimeout) from=$&from to=$&to
let supply = v(vdd)[0]
let sequencer_uw = -charge*supply/span*1e6
let timeout_uw = -charge_timeout*supply/span*1e6
let load_energy = 0
let rate = deriv(v(top))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 400e-15*swing*supply
let rate = deriv(v(sig_trk))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 180e-15*swing*supply
let rate = deriv(v(sig_trkb))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 360e-15*swing*supply
let rate = deriv(v(cal_trk))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 180e-15*swing*supply
let rate = deriv(v(cal_trkb))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 360e-15*swing*supply
let rate = deriv(v(thr_trk))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 180e-15*swing*supply
let rate = deriv(v(thr_trkb))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 360e-15*swing*supply
let rate = deriv(v(hold))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 160e-15*swing*supply
let rate = deriv(v(vcm2))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 30e-15*swing*supply
let rate = deriv(v(r2))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 30e-15*swing*supply
let rate = deriv(v(r2b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 30e-15*swing*supply
let rate = deriv(v(vcm3hi))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 20e-15*swing*supply
let rate = deriv(v(vcm4lo))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 20e-15*swing*supply
let rate = deriv(v(vcm4hi))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 20e-15*swing*supply
let rate = deriv(v(vcm5lo))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 20e-15*swing*supply
let rate = deriv(v(vcm5hi))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 20e-15*swing*supply
let rate = deriv(v(fs12))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 30e-15*swing*supply
let rate = deriv(v(fs345))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 40e-15*swing*supply
let rate = deriv(v(fx345))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 40e-15*swing*supply
let rate = deriv(v(tf345))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 40e-15*swing*supply
let rate = deriv(v(p30))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p30b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n30))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n30b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p40))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p40b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n40))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n40b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p41))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p41b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n41))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n41b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p50))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p50b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p51))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p51b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p52))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p52b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p53))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(p53b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n50))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n50b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n51))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n51b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n52))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n52b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n53))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(n53b))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck0))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck1))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck2))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck3))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck4))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck5))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck6))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck7))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let rate = deriv(v(ck8))
let rising = rate*(rate gt 0)*(time ge from)*(time le to)
meas tran swing integ rising from=$&from to=$&to
let load_energy = load_energy + 25e-15*swing*supply
let load_uw = load_energy/span*1e6
let logic_uw = sequencer_uw - timeout_uw - load_uw

let decision_ns = v(decision_ns)[0]
let standin_ns = standin*1e9
let search_longest_ns = search_longest*1e9
let search_shortest_ns = search_shortest*1e9
let fire_latest_ns = fire_latest*1e9
let timeout_ns = timeout*1e9
let timeout_ratio = timeout/search_longest
let timeout_end_ns = timeout_end*1e9
let top_to_trk_ns = top_to_trk*1e9
let trk_to_hold_ns = trk_to_hold*1e9
let hold_to_fire_ns = hold_to_fire*1e9
let vcm_to_select_ns = vcm_to_select*1e9
let select_to_fire_ns = select_to_fire*1e9
let open_to_close_ns = open_to_close*1e9
print decision_ns standin_ns search_longest_ns search_shortest_ns fire_latest_ns timeout_ns timeout_ratio timeout_end_ns
print top_to_trk_ns trk_to_hold_ns hold_to_fire_ns vcm_to_select_ns select_to_fire_ns open_to_close_ns
print missing_edges lost_edges code_errors dec_errors valid_errors
print sequencer_uw load_uw logic_uw timeout_uw
.endc
.end
