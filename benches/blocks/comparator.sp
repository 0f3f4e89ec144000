* phebe_comparator in its slice: offset, trim step and range, decision time and energy

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/phebe_slice.sp

* case settings, changed between runs; x_diff is the stage input
.param x_diff=0 t_diff=0 ts=0 tm=0 t_clock=6.6n

vdut vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* line sources like the ladder's stage copies: 130 ohm of res_high_po and 0.5 pF
.subckt line out level=0.9
vline src 0 {level}
xrline src out 0 sky130_fd_pr__res_high_po w=5.73 l=1
xcline out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends
xvcm vcm line level=0.9
xtp tp line level={0.9 + t_diff/2}
xtn tn line level={0.9 - t_diff/2}
xvtl vtl line level=0.1
xvth vth line level=0.15

vvip vip_src 0 {0.9 + x_diff/2}
vvin vin_src 0 {0.9 - x_diff/2}
rvip vip_src vip 50
rvin vin_src vin 50

* trim pins, static
vts ts 0 {vdd*ts}
vtm3 tm3 0 {vdd*floor(tm/8)}
vtm2 tm2 0 {vdd*(floor(tm/4) - 2*floor(tm/8))}
vtm1 tm1 0 {vdd*(floor(tm/2) - 2*floor(tm/4))}
vtm0 tm0 0 {vdd*(tm - 2*floor(tm/2))}

* phases of a stage-1 decision: sampling edge at 5 ns, clock 1.6 ns later
vtop top_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vsig sig_src 0 pwl(0 {vdd} 5.15n {vdd} 5.25n 0)
vsigb sigb_src 0 pwl(0 0 5.15n 0 5.25n {vdd})
vhold hold_src 0 pwl(0 0 5.3n 0 5.4n {vdd})
vclock clock_src 0 pwl(0 0 {t_clock} 0 {t_clock + 0.1n} {vdd} {t_clock + 4n} {vdd} {t_clock + 4.1n} 0)
xbtop top_src 0 0 vdrive vdrive top sky130_fd_sc_hd__buf_4
xbsig sig_src 0 0 vdrive vdrive sig_trk sky130_fd_sc_hd__buf_4
xbsigb sigb_src 0 0 vdrive vdrive sig_trkb sky130_fd_sc_hd__buf_4
xbthr sig_src 0 0 vdrive vdrive thr_trk sky130_fd_sc_hd__buf_2
xbthrb sigb_src 0 0 vdrive vdrive thr_trkb sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdrive vdrive hold sky130_fd_sc_hd__buf_4
xbfold hold_src 0 0 vdrive vdrive fold sky130_fd_sc_hd__buf_4
xbclock clock_src 0 0 vdrive vdrive clock_drive sky130_fd_sc_hd__buf_4
vpclock clock_drive clock 0

xdut vdd 0 vcm vip vin tp tn bp bn sig_trk sig_trkb 0 vdrive thr_trk thr_trkb top hold hold
+ fold 0 fold clock outp outn vtl vth ts tm3 tm2 tm1 tm0 phebe_slice

* the next stage's load on each output: two OR2 inputs, a latch D input and wire
xorp1 outp 0 0 0 vdrive vdrive orp1 sky130_fd_sc_hd__or2_1
xorp2 outp 0 0 0 vdrive vdrive orp2 sky130_fd_sc_hd__or2_1
xlatp outp 0 0 0 vdrive vdrive latp sky130_fd_sc_hd__dlxtp_1
xorn1 outn 0 0 0 vdrive vdrive orn1 sky130_fd_sc_hd__or2_1
xorn2 outn 0 0 0 vdrive vdrive orn2 sky130_fd_sc_hd__or2_1
xlatn outn 0 0 0 vdrive vdrive latn sky130_fd_sc_hd__dlxtp_1
cwire_p outp 0 5f
cwire_n outn 0 5f

.option klu
.control
set num_threads=1
save clock outp outn vdd vdut#branch vpclock#branch

* trip points by bisection on the stage input; cases are offset, +1, +15, -1, -15, and a 100 mV threshold
compose case_ts values 0 1 1 0 0 0
compose case_tm values 0 1 15 1 15 0
compose case_thr values 0 0 0 0 0 0.1
let case_center = case_thr + (case_ts - 0.5)*2*case_tm*1.8e-3*(case_tm gt 0)
let trips = vector(6)*0
let index = 0
while index < 6
  let this_ts = case_ts[index]
  let this_tm = case_tm[index]
  let this_thr = case_thr[index]
  alterparam ts = $&this_ts
  alterparam tm = $&this_tm
  alterparam t_diff = $&this_thr
  let lower = case_center[index] - 0.016
  let upper = case_center[index] + 0.016
  repeat 10
    let middle = (lower + upper)/2
    alterparam x_diff = $&middle
    reset
    tran 10p 9n
    let decided = v(outp)[length(v(outp)) - 1]
    let undecided = v(outn)[length(v(outn)) - 1]
    set outcome = $&decided
    set other = $&undecided
    destroy all
* both outputs alike at the end is a decision still in progress: the input sits on the trip point
    if $outcome > 0.9
      if $other > 0.9
        let lower = middle
      end
      let upper = middle
    else
      if $other < 0.9
        let upper = middle
      end
      let lower = middle
    end
  end
  let trips[index] = (lower + upper)/2
  let index = index + 1
end

* decisions 5 mV either side of the untrimmed trip point, with the energy of one decision and reset
alterparam ts = 0
alterparam tm = 0
alterparam t_diff = 0
let t_decide_ns = 0
let energy_fj = 0
foreach side 1 -1
  let drive = trips[0] + $side*5e-3
  alterparam x_diff = $&drive
  reset
  tran 2p 12n
  let t_clock = vecmin(time + 1*(v(clock) lt 0.9*v(vdd)[0]/1.8))
  if $side > 0
    let t_out = vecmin(time + 1*(v(outp) lt 0.9*v(vdd)[0]/1.8))
  else
    let t_out = vecmin(time + 1*(v(outn) lt 0.9*v(vdd)[0]/1.8))
  end
  let supply_charge = integ(-vdut#branch*(time gt 6n))
  let clock_charge = integ(vpclock#branch*(vpclock#branch gt 0))
  let last = length(time) - 1
  let joules = v(vdd)[0]*(supply_charge[last] + clock_charge[last])
* the run goes on past the clock's fall, so judge the decision by which output ever rose
  if $side > 0
    let right = (vecmax(v(outp)) gt v(vdd)[0]/2) and (vecmax(v(outn)) lt v(vdd)[0]/2)
  else
    let right = (vecmax(v(outn)) gt v(vdd)[0]/2) and (vecmax(v(outp)) lt v(vdd)[0]/2)
  end
  if right eq 0
    echo "comparator: wrong or no decision 5 mV from the trip point"
    quit 1
  end
  set delay = "$&t_out"
  set start = "$&t_clock"
  set joules = "$&joules"
  destroy all
  let t_decide_ns = max(t_decide_ns, 1e9*($delay - $start))
  let energy_fj = max(energy_fj, 1e15*$joules)
end

let offset_mv = 1000*trips[0]
let step_up_mv = 1000*(trips[1] - trips[0])
let range_up_mv = 1000*(trips[2] - trips[0])
let step_down_mv = 1000*(trips[0] - trips[3])
let range_down_mv = 1000*(trips[0] - trips[4])
let threshold_gain = (trips[5] - trips[0])/0.1
print t_decide_ns energy_fj offset_mv
print step_up_mv range_up_mv step_down_mv range_down_mv threshold_gain
.endc
.end
