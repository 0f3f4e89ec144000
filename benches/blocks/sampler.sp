* phebe_sampler: path gains, fold, tracking and droop

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* case settings, changed between runs
.param vip_dc=1.0 vin_dc=0.8 vip_start=0.9 vin_start=0.9
.param tp_dc=1.0 tn_dc=0.8 rp_dc=0.9 rn_dc=0.9
.param fs_on=1 fx_on=0 res_on=0 cal_on=0

vsupply vdd 0 {vdd}

* ladder-side sources
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
cvcm vcm 0 5p
vtp tp_src 0 {tp_dc}
rtp tp_src tp 1k
ctp tp 0 2p
vtn tn_src 0 {tn_dc}
rtn tn_src tn 1k
ctn tn 0 2p
vrp rp_src 0 {rp_dc}
rrp rp_src rp 1k
crp rp 0 2p
vrn rn_src 0 {rn_dc}
rrn rn_src rn 1k
crn rn 0 2p

* input through 50 ohm, stepping 3 ns before the sampling edge
vvip vip_src 0 pwl(0 {vip_start} 2n {vip_start} 2.1n {vip_dc})
rvip vip_src vip 50
vvin vin_src 0 pwl(0 {vin_start} 2n {vin_start} 2.1n {vin_dc})
rvin vin_src vin 50

* sequencer phases: sampling edge at 5 ns, conversion ends at 18 ns
vtop top_src 0 pulse({vdd} 0 5.4n 100p 100p 13n 100n)
vtrk trk_src 0 pulse({vdd} 0 5.6n 100p 100p 12.8n 100n)
vhold hold_src 0 pulse(0 {vdd} 5.8n 100p 100p 12.1n 100n)
vfs fs_src 0 pulse(0 {vdd*fs_on} 5.8n 100p 100p 12.1n 100n)
vfx fx_src 0 pulse(0 {vdd*fx_on} 8n 100p 100p 9.9n 100n)
vres res_src 0 pulse(0 {vdd*res_on} 6.5n 100p 100p 11.4n 100n)
vcal cal_src 0 {vdd*cal_on}
xbtop top_src 0 0 vdd vdd top sky130_fd_sc_hd__buf_2
xbtrk trk_src 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbfs fs_src 0 0 vdd vdd fs sky130_fd_sc_hd__buf_2
xbfx fx_src 0 0 vdd vdd fx sky130_fd_sc_hd__buf_2
xbres res_src 0 0 vdd vdd res sky130_fd_sc_hd__buf_2
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

xdut vdd 0 vcm vip vin tp tn rp rn cip cin crp crn trk top hold res fs fx cal phebe_sampler

* comparator stand-in on each node: its trim array or dummy (40 fF to the trim line) and 5 fF of gate and wire
vvtrim vtrim_src 0 0.9
rvtrim vtrim_src vtrim 1k
cvtrim vtrim 0 2p
xlcip cip vtrim sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=15 m=15
xlcin cin vtrim sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=15 m=15
xlcrp crp vtrim sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=15 m=15
xlcrn crn vtrim sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=15 m=15
cgcip cip 0 5f
cgcin cin 0 5f
cgcrp crp 0 5f
cgcrn crn 0 5f

.control
set num_threads=1
save cip cin crp crn vcm vip vin xdut.sp_b xdut.sp_t xdut.sn_b xdut.sn_t

* input +0.2 V from mid-scale, threshold +0.2 V, bottom plates to vcm
reset
tran 10p 18n
let signal = v(cip) - v(cin)
let threshold = v(crp) - v(crn)
let plate = v(xdut.sp_b) - v(xdut.sp_t)
meas tran plate_start find plate at=1.9n > /dev/null
meas tran plate_end find plate at=5.3n > /dev/null
let level1 = plate_start + 0.632121 * (plate_end - plate_start)
let level3 = plate_start + 0.950213 * (plate_end - plate_start)
meas tran cross1 when plate=$&level1 cross=1 > /dev/null
meas tran cross3 when plate=$&level3 cross=1 > /dev/null
let tau = (cross3 - cross1) / 2
set track_tau = "$&tau"
meas tran sig_pos find signal at=15n > /dev/null
meas tran thr_pos find threshold at=15n > /dev/null
meas tran early find signal at=8n > /dev/null
meas tran late find signal at=17.9n > /dev/null
meas tran cm_cip find v(cip) at=15n > /dev/null
meas tran cm_cin find v(cin) at=15n > /dev/null
meas tran cm_vcm find v(vcm) at=15n > /dev/null
let drift = late - early
let cm = (cm_cip + cm_cin) / 2 - cm_vcm
set sig_pos = "$&sig_pos"
set thr_pos = "$&thr_pos"
set drift = "$&drift"
set cm = "$&cm"

* input and threshold -0.2 V
alterparam vip_dc=0.8
alterparam vin_dc=1.0
alterparam tp_dc=0.8
alterparam tn_dc=1.0
reset
tran 10p 18n
let signal = v(cip) - v(cin)
let threshold = v(crp) - v(crn)
meas tran sig_neg find signal at=15n > /dev/null
meas tran thr_neg find threshold at=15n > /dev/null
set sig_neg = "$&sig_neg"
set thr_neg = "$&thr_neg"

* residue of both signs at mid-scale input; the line voltages are read back because
* each residue step kicks the 2 pF line decoupling, which recovers over about 2 ns
alterparam vip_dc=0.9
alterparam vin_dc=0.9
alterparam tp_dc=1.0
alterparam tn_dc=0.8
alterparam res_on=1
alterparam rp_dc=1.0
alterparam rn_dc=0.8
reset
tran 10p 18n
let signal = v(cip) - v(cin)
let lines = v(rp) - v(rn)
meas tran res_pos find signal at=15n > /dev/null
meas tran line_pos find lines at=15n > /dev/null
set res_pos = "$&res_pos"
set line_pos = "$&line_pos"
alterparam rp_dc=0.8
alterparam rn_dc=1.0
reset
tran 10p 18n
let signal = v(cip) - v(cin)
let lines = v(rp) - v(rn)
meas tran res_neg find signal at=15n > /dev/null
meas tran line_neg find lines at=15n > /dev/null
set res_neg = "$&res_neg"
set line_neg = "$&line_neg"

* largest residue against an equal input, so only path differences remain
alterparam vip_dc=1.25
alterparam vin_dc=0.55
alterparam rp_dc=1.25
alterparam rn_dc=0.55
reset
tran 10p 18n
let signal = v(cip) - v(cin)
let lines = v(rp) - v(rn)
meas tran cancel find signal at=15n > /dev/null
meas tran line_cancel find lines at=15n > /dev/null
set cancel = "$&cancel"
set line_cancel = "$&line_cancel"

* crossed fold
alterparam vip_dc=1.0
alterparam vin_dc=0.8
alterparam rp_dc=0.9
alterparam rn_dc=0.9
alterparam res_on=0
alterparam fs_on=0
alterparam fx_on=1
reset
tran 10p 18n
let signal = v(cip) - v(cin)
meas tran sig_cross find signal at=15n > /dev/null
set sig_cross = "$&sig_cross"

* calibration with fx: the signal pair must take tp - tn straight, ignoring input and residue
alterparam cal_on=1
alterparam res_on=1
alterparam vip_dc=0.7
alterparam vin_dc=1.1
alterparam rp_dc=0.925
alterparam rn_dc=0.875
reset
tran 10p 18n
let signal = v(cip) - v(cin)
meas tran sig_cal find signal at=15n > /dev/null
set sig_cal = "$&sig_cal"

* full-scale step, -0.8 V to +0.8 V, 3 ns before the sampling edge
alterparam cal_on=0
alterparam res_on=0
alterparam fs_on=1
alterparam fx_on=0
alterparam rp_dc=0.9
alterparam rn_dc=0.9
alterparam vip_start=0.5
alterparam vin_start=1.3
alterparam vip_dc=1.3
alterparam vin_dc=0.5
reset
tran 10p 6n
let held = v(xdut.sp_b) - v(xdut.sp_t) - v(xdut.sn_b) + v(xdut.sn_t)
let target = v(vip) - v(vin)
meas tran held_edge find held at=5.3n > /dev/null
meas tran target_edge find target at=5.3n > /dev/null
let track = held_edge - target_edge
set track = "$&track"

* figures
let gain_signal = ($sig_pos - $sig_neg) / 0.4
let gain_residue = -($res_pos - $res_neg) / ($line_pos - $line_neg)
let gain_threshold = ($thr_pos - $thr_neg) / 0.4
let gain_mismatch_pct = 100 * (gain_threshold / gain_signal - 1)
let residue_mismatch_pct = 100 * (gain_residue / gain_signal - 1)
let fold_crossed = $sig_cross / $sig_pos
let fold_cal = $sig_cal / (gain_signal * 0.2)
let injection_mv = 1000 * ($cancel / gain_signal - 0.7 + $line_cancel)
let cm_shift_mv = 1000 * $cm
let track_tau_ps = 1e12 * $track_tau
let track_error_mv = 1000 * $track
* the drift window is 9.9 ns; scaled to a 13 ns hold and referred to the input
let droop_mv = 1000 * $drift * 13 / 9.9 / gain_signal
print gain_signal gain_residue gain_threshold gain_mismatch_pct residue_mismatch_pct
print fold_crossed fold_cal injection_mv cm_shift_mv
print track_tau_ps track_error_mv droop_mv
.endc
.end
