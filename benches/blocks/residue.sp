* phebe_residue: settling of a slice's bottom plates onto a line pair, and the sign of the selection

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/phebe_slice.sp

* case settings: line pair at vcm +/- line_step, positive or negative selection; the input equals the
* residue, so the top plates return to vcm as they do near a decision
.param line_step=0.175 pos_on=1 neg_on=0

vdut vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* line sources like the ladder's stage copies: 130 ohm of res_high_po and 0.5 pF
.subckt line out level=0.9
vline src 0 {level}
xrline src out 0 sky130_fd_pr__res_high_po w=5.73 l=1
xcline out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends
xvcm vcm line level=0.9
xvtl vtl line level=0.1
xvth vth line level=0.15
xlp lp line level={0.9 + line_step}
xln ln line level={0.9 - line_step}
xlidle lidle line level=0.95
xlidlen lidlen line level=0.85

vvip vip_src 0 {0.9 + line_step}
vvin vin_src 0 {0.9 - line_step}
rvip vip_src vip 50
rvin vin_src vin 50

* phases: sampling edge at 2 ns, vcm released at 3 ns, the selection closes at 3.1 ns
vtop top_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vsig sig_src 0 pwl(0 {vdd} 2.15n {vdd} 2.25n 0)
vsigb sigb_src 0 pwl(0 0 2.15n 0 2.25n {vdd})
vhold hold_src 0 pwl(0 0 2.3n 0 2.4n {vdd})
vvcmon vcmon_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 3n {vdd} 3.1n 0)
vpos pos_src 0 pwl(0 0 3.1n 0 3.2n {vdd*pos_on})
vneg neg_src 0 pwl(0 0 3.1n 0 3.2n {vdd*neg_on})
xbtop top_src 0 0 vdrive vdrive top sky130_fd_sc_hd__buf_4
xbsig sig_src 0 0 vdrive vdrive sig_trk sky130_fd_sc_hd__buf_4
xbsigb sigb_src 0 0 vdrive vdrive sig_trkb sky130_fd_sc_hd__buf_4
xbthr sig_src 0 0 vdrive vdrive thr_trk sky130_fd_sc_hd__buf_2
xbthrb sigb_src 0 0 vdrive vdrive thr_trkb sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdrive vdrive hold sky130_fd_sc_hd__buf_4
xbvcmon vcmon_src 0 0 vdrive vdrive vcm_on sky130_fd_sc_hd__buf_2
xbpos pos_src 0 0 vdrive vdrive pos sky130_fd_sc_hd__buf_2
xipos pos_src 0 0 vdrive vdrive posb sky130_fd_sc_hd__inv_2
xbneg neg_src 0 0 vdrive vdrive neg sky130_fd_sc_hd__buf_2
xineg neg_src 0 0 vdrive vdrive negb sky130_fd_sc_hd__inv_2

* one slice, comparator in reset, straight fold
xdut vdd 0 vcm vip vin vcm vcm bp bn sig_trk sig_trkb 0 vdrive thr_trk thr_trkb top hold vcm_on
+ hold 0 hold 0 outp outn vtl vth 0 0 0 0 0 phebe_slice

* the cell under test, and three idle cells as on a stage-5 hi slice
xcell vdd 0 lp ln pos posb neg negb bp bn phebe_residue
xidle1 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle2 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle3 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue

.option klu
.control
set num_threads=1
save bp bn lp ln pos vdd

* largest step of the 0.8 Vpp range, then the smallest, then the largest of the 1.6 Vpp range;
* each error is read 1 ns after the selection crosses half supply, and the settling time runs from
* that crossing to the last time either plate is more than 0.5 mV off its line
foreach step 0.175 0.025 0.35
  alterparam line_step = $step
  reset
  tran 2p 5n
  let half = v(vdd)[0]/2
  let t_on = vecmin(time + 1*(v(pos) lt half))
  let t_check = t_on + 1n
  let target_p = 0.9 + $step
  let target_n = 0.9 - $step
  let error = max(abs(v(bp) - target_p), abs(v(bn) - target_n))
  meas tran settled find error at=$&t_check > /dev/null
  let settled_mv = 1000*settled
  set error_$step = "$&settled_mv"
  let off_line = max(abs(v(bp) - v(lp)), abs(v(bn) - v(ln)))
  let t_last = vecmax(time*(off_line gt 0.5m))
  let settle_ps = 1e12*(t_last - t_on)
  set settle_$step = "$&settle_ps"
  destroy all
end

* negative selection: the p plate must take the n line
alterparam line_step = 0.175
alterparam pos_on = 0
alterparam neg_on = 1
reset
tran 5p 5n
let plates = v(bp) - v(bn)
meas tran swapped find plates at=4.9n > /dev/null
set swapped = "$&swapped"
destroy all

let settle_error_mv = $error_0.175
let settle_small_mv = $error_0.025
let settle_wide_mv = $error_0.35
let swap_ratio = $swapped/(-0.35)
let settle_ps = $settle_0.175
let settle_small_ps = $settle_0.025
let settle_wide_ps = $settle_0.35
print settle_error_mv settle_small_mv settle_wide_mv swap_ratio
print settle_ps settle_small_ps settle_wide_ps
.endc
.end
