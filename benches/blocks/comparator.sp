phebe_comparator decision time, offset, trim and energy
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* far-plate steps referred to the stage input
.param vsig=0 vthr=0 ts=0 tm=0
.param tstart=0.5n
.param vcm=0.9

* supplies, the block's own vdd kept apart for its energy
vdd_dut vdd_dut 0 {vdd}
vdd_cells vdd_cells 0 {vdd}
vcm vcm 0 {vcm}

* sequence of one conversion
vclk_src clk_src 0 pulse(0 {vdd} {tstart+1.3n} 100p 100p 6.6n 20n)
vtop_src top_src 0 pulse({vdd} 0 {tstart+0.4n} 100p 100p 8.1n 20n)
vstep_src step_src 0 pulse(0 {vdd} {tstart+0.8n} 100p 100p 7.1n 20n)
xclk_buf clk_src 0 0 vdd_cells vdd_cells clk sky130_fd_sc_hd__buf_2
xtop_buf top_src 0 0 vdd_cells vdd_cells top sky130_fd_sc_hd__buf_2
xstep_buf step_src 0 0 vdd_cells vdd_cells step sky130_fd_sc_hd__buf_2

* sampler stand-in, 53 fF per node with far plates stepped through 100 ohm
vfar_inp far_inp_src 0 pulse({vcm} {vcm+vsig/2} {tstart+0.8n} 100p 100p 7.1n 20n)
vfar_inn far_inn_src 0 pulse({vcm} {vcm-vsig/2} {tstart+0.8n} 100p 100p 7.1n 20n)
vfar_refp far_refp_src 0 pulse({vcm} {vcm+vthr/2} {tstart+0.8n} 100p 100p 7.1n 20n)
vfar_refn far_refn_src 0 pulse({vcm} {vcm-vthr/2} {tstart+0.8n} 100p 100p 7.1n 20n)
rfar_inp far_inp_src far_inp 100
rfar_inn far_inn_src far_inn 100
rfar_refp far_refp_src far_refp 100
rfar_refn far_refn_src far_refn 100
xcs_inp inp far_inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_inn inn far_inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_refp refp far_refp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_refn refn far_refn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* top-plate switches to vcm
xsw_inp inp top vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_inn inn top vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_refp refp top vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_refn refn top vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim lines from the ladder, and static trim pins
vtl_src vtl_src 0 {vcm}
vth_src vth_src 0 {vcm+0.0375}
rtl vtl_src vtl 1k
rth vth_src vth 1k
ctl vtl 0 1p
cth vth 0 1p
vts ts 0 {vdd*ts}
vtm3 tm3 0 {vdd*floor(tm/8)}
vtm2 tm2 0 {vdd*(floor(tm/4)-2*floor(tm/8))}
vtm1 tm1 0 {vdd*(floor(tm/2)-2*floor(tm/4))}
vtm0 tm0 0 {vdd*(tm-2*floor(tm/2))}

xdut vdd_dut 0 clk inp inn refp refn outp outn step vtl vth ts tm3 tm2 tm1 tm0 phebe_comparator

* three gate inputs and 10 fF of wire on each output
xload_p1 outp vdd_cells 0 0 vdd_cells vdd_cells load_p1 sky130_fd_sc_hd__nand2_1
xload_p2 outp vdd_cells 0 0 vdd_cells vdd_cells load_p2 sky130_fd_sc_hd__nand2_1
xload_p3 outp vdd_cells 0 0 vdd_cells vdd_cells load_p3 sky130_fd_sc_hd__nand2_1
xload_n1 outn vdd_cells 0 0 vdd_cells vdd_cells load_n1 sky130_fd_sc_hd__nand2_1
xload_n2 outn vdd_cells 0 0 vdd_cells vdd_cells load_n2 sky130_fd_sc_hd__nand2_1
xload_n3 outn vdd_cells 0 0 vdd_cells vdd_cells load_n3 sky130_fd_sc_hd__nand2_1
cwire_p outp 0 10f
cwire_n outn 0 10f

.control
set num_threads=1
save clk outp outn inp inn vdd_dut vdd_dut#branch

* Results are kept in the const plot and every transient is destroyed after
* use, because vectors made in a transient's plot vanish with it. Vector
* functions stand in for meas so that only the figures below are printed.

* trip points by bisection on the signal step, one search a row below
compose case_ts values 0 1 1 0 0
compose case_tm values 0 1 15 15 0
compose case_thr values 0 0 0 0 0.1
let trips = vector(5)*0
let index = 0
while index < 5
  let this_ts = case_ts[index]
  let this_tm = case_tm[index]
  let this_thr = case_thr[index]
  alterparam ts = $&this_ts
  alterparam tm = $&this_tm
  alterparam vthr = $&this_thr
  let lower = this_thr - 64e-3
  let upper = this_thr + 64e-3
  repeat 12
    let middle = (lower + upper)/2
    alterparam vsig = $&middle
    reset
    tran 20p 6n
    let decided = vecmax(v(outp)*(time gt 5.8n))
    set outcome = $&decided
    destroy all
    if $outcome > 0.9
      let upper = middle
    else
      let lower = middle
    end
  end
  let trips = trips + (vector(5) eq index)*(lower + upper)/2
  let index = index + 1
end

* decisions 5 mV either side of the trip, untrimmed
alterparam ts = 0
alterparam tm = 0
alterparam vthr = 0
let t_decide_ns = 0
let glitch_v = 0
let energy_pj = 0
let kick_mv = 0
foreach side 1 -1
  let drive = trips[0] + $side*5e-3
  alterparam vsig = $&drive
  reset
  tran 5p 12n
  let t_clock = vecmin(time + (v(clk) lt 0.9))
  if $side > 0
    let t_out = vecmin(time + (v(outp) lt 0.9))
    let losing = vecmax(v(outn)*(time gt 1.8n)*(time lt 8n))
  else
    let t_out = vecmin(time + (v(outn) lt 0.9))
    let losing = vecmax(v(outp)*(time gt 1.8n)*(time lt 8n))
  end
  let drawn_total = integ(vdd_dut#branch*(time gt 1.7n))
  let last = length(time) - 1
  let drawn = drawn_total[last]
  let supply = v(vdd_dut)[0]
  let before = vecmax(v(inp)*(time lt 1.8n)*(time gt 1.7n))
  let low = vecmin(v(inp) + (time lt 1.8n) + (time gt 8n))
  set delay = $&t_out
  set start = $&t_clock
  set loser = $&losing
  set charge = $&drawn
  set rail = $&supply
  set common_before = $&before
  set common_low = $&low
  destroy all
  let t_decide_ns = max(t_decide_ns, 1e9*($delay - $start))
  let glitch_v = max(glitch_v, $loser)
  let energy_pj = energy_pj - 0.5e12*$charge*$rail
  let kick_mv = max(kick_mv, 1000*($common_before - $common_low))
end

let offset_mv = 1000*trips[0]
let trim_step_mv = 1000*(trips[1] - trips[0])
let trim_range_mv = 1000*(trips[2] - trips[0])
let trim_range_neg_mv = 1000*(trips[3] - trips[0])
let threshold_gain = (trips[4] - trips[0])/0.1
print t_decide_ns glitch_v energy_pj kick_mv
print offset_mv trim_step_mv trim_range_mv trim_range_neg_mv threshold_gain
.endc

.end
