* phebe_sampler: path gains, fold, tracking, droop, injection and switch energy

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/phebe_slice.sp

* case settings, changed between runs
.param x_diff=0.2 t_diff=0.2 r_line=0.1 x_start=0 t_step=2n
.param straight_on=1 crossed_on=0 pos_on=1 neg_on=0 cal_on=0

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
xlp lp line level={0.9 + r_line}
xln ln line level={0.9 - r_line}
xvtl vtl line level=0.1
xvth vth line level=0.15
xlidle lidle line level=0.95
xlidlen lidlen line level=0.85

* input through 50 ohm, stepping at t_step
vvip vip_src 0 pwl(0 {0.9 + x_start/2} {t_step} {0.9 + x_start/2} {t_step + 20p} {0.9 + x_diff/2})
vvin vin_src 0 pwl(0 {0.9 - x_start/2} {t_step} {0.9 - x_start/2} {t_step + 20p} {0.9 - x_diff/2})
rvip vip_src vip 50
rvin vin_src vin 50

* phases: sampling edge at 5 ns, residue at 8 ns, end of conversion at 18 ns
.param drive_trk={vdd*(1 - cal_on)} drive_cal={vdd*cal_on}
vtop top_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 18.5n 0 18.6n {vdd})
vsig sig_src 0 pwl(0 {drive_trk} 5.15n {drive_trk} 5.25n 0 18.3n 0 18.4n {drive_trk})
vsigb sigb_src 0 pwl(0 {vdd - drive_trk} 5.15n {vdd - drive_trk} 5.25n {vdd} 18.3n {vdd} 18.4n {vdd - drive_trk})
vcal cal_src 0 pwl(0 {drive_cal} 5.15n {drive_cal} 5.25n 0 18.3n 0 18.4n {drive_cal})
vcalb calb_src 0 pwl(0 {vdd - drive_cal} 5.15n {vdd - drive_cal} 5.25n {vdd} 18.3n {vdd} 18.4n {vdd - drive_cal})
vthr thr_src 0 pwl(0 {vdd} 5.15n {vdd} 5.25n 0 18.3n 0 18.4n {vdd})
vthrb thrb_src 0 pwl(0 0 5.15n 0 5.25n {vdd} 18.3n {vdd} 18.4n 0)
vhold hold_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 18n {vdd} 18.1n 0)
vvcmon vcmon_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 8n {vdd} 8.1n {vdd*(1 - pos_on - neg_on)} 18n {vdd*(1 - pos_on - neg_on)} 18.1n 0)
vstraight straight_src 0 pwl(0 0 5.3n 0 5.4n {vdd*straight_on} 18n {vdd*straight_on} 18.1n 0)
vcrossed crossed_src 0 pwl(0 0 5.3n 0 5.4n {vdd*crossed_on} 18n {vdd*crossed_on} 18.1n 0)
vfold fold_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 18n {vdd} 18.1n 0)
vpos pos_src 0 pwl(0 0 8.2n 0 8.3n {vdd*pos_on} 17.8n {vdd*pos_on} 17.9n 0)
vposb posb_src 0 pwl(0 {vdd} 8.2n {vdd} 8.3n {vdd*(1 - pos_on)} 17.8n {vdd*(1 - pos_on)} 17.9n {vdd})
vneg neg_src 0 pwl(0 0 8.2n 0 8.3n {vdd*neg_on} 17.8n {vdd*neg_on} 17.9n 0)
vnegb negb_src 0 pwl(0 {vdd} 8.2n {vdd} 8.3n {vdd*(1 - neg_on)} 17.8n {vdd*(1 - neg_on)} 17.9n {vdd})

* buffers, each output through a 0 V probe so that the gate charge of every net is known
xbtop top_src 0 0 vdrive vdrive top_drive sky130_fd_sc_hd__buf_4
vptop top_drive top 0
xbsig sig_src 0 0 vdrive vdrive sig_trk_drive sky130_fd_sc_hd__buf_4
vpsig sig_trk_drive sig_trk 0
xbsigb sigb_src 0 0 vdrive vdrive sig_trkb_drive sky130_fd_sc_hd__buf_4
vpsigb sig_trkb_drive sig_trkb 0
xbcal cal_src 0 0 vdrive vdrive cal_trk_drive sky130_fd_sc_hd__buf_4
vpcal cal_trk_drive cal_trk 0
xbcalb calb_src 0 0 vdrive vdrive cal_trkb_drive sky130_fd_sc_hd__buf_4
vpcalb cal_trkb_drive cal_trkb 0
xbthr thr_src 0 0 vdrive vdrive thr_trk_drive sky130_fd_sc_hd__buf_4
vpthr thr_trk_drive thr_trk 0
xbthrb thrb_src 0 0 vdrive vdrive thr_trkb_drive sky130_fd_sc_hd__buf_4
vpthrb thr_trkb_drive thr_trkb 0
xbhold hold_src 0 0 vdrive vdrive hold_drive sky130_fd_sc_hd__buf_4
vphold hold_drive hold 0
xbvcmon vcmon_src 0 0 vdrive vdrive vcm_on_drive sky130_fd_sc_hd__buf_4
vpvcmon vcm_on_drive vcm_on 0
xbstraight straight_src 0 0 vdrive vdrive straight_drive sky130_fd_sc_hd__buf_4
vpstraight straight_drive straight 0
xbcrossed crossed_src 0 0 vdrive vdrive crossed_drive sky130_fd_sc_hd__buf_4
vpcrossed crossed_drive crossed 0
xbfold fold_src 0 0 vdrive vdrive thr_fold_drive sky130_fd_sc_hd__buf_4
vpfold thr_fold_drive thr_fold 0
xbpos pos_src 0 0 vdrive vdrive pos_drive sky130_fd_sc_hd__buf_4
vppos pos_drive pos 0
xbposb posb_src 0 0 vdrive vdrive posb_drive sky130_fd_sc_hd__buf_4
vpposb posb_drive posb 0
xbneg neg_src 0 0 vdrive vdrive neg_drive sky130_fd_sc_hd__buf_4
vpneg neg_drive neg 0
xbnegb negb_src 0 0 vdrive vdrive negb_drive sky130_fd_sc_hd__buf_4
vpnegb negb_drive negb 0

* one slice with its comparator held in reset, the residue cell in use and three idle ones as on a stage-5 hi slice
xdut vdd 0 vcm vip vin tp tn bp bn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb top hold vcm_on
+ straight crossed thr_fold 0 outp outn vtl vth 0 0 0 0 0 phebe_slice
xresidue vdd 0 lp ln pos posb neg negb bp bn phebe_residue
xidle1 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle2 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle3 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue

.option klu
.control
set num_threads=1
save vdd vip vin tp tn lp ln bp bn xdut.cip xdut.cin xdut.crp xdut.crn xdut.xsampler.sig_top_p xdut.xsampler.sig_top_n
+ vptop#branch vpsig#branch vpsigb#branch vpthr#branch vpthrb#branch vphold#branch
+ vpvcmon#branch vpstraight#branch vpfold#branch vppos#branch vpposb#branch

* positive input, threshold and residue
tran 5p 19n
let signal = v(xdut.cip) - v(xdut.cin)
let threshold = v(xdut.crp) - v(xdut.crn)
meas tran sig_a find signal at=7.9n > /dev/null
meas tran thr_a find threshold at=7.9n > /dev/null
meas tran res_a find signal at=11n > /dev/null
meas tran in_a find v(vip) at=5n > /dev/null
meas tran in_an find v(vin) at=5n > /dev/null
meas tran tl_a find v(tp) at=5n > /dev/null
meas tran tl_an find v(tn) at=5n > /dev/null
meas tran line_a find v(lp) at=11n > /dev/null
meas tran line_an find v(ln) at=11n > /dev/null
let charge = 0
foreach net vptop vpsig vpsigb vpthr vpthrb vphold vpvcmon vpstraight vpfold vppos vpposb
  let probe = i($net)
  let into = integ(probe*(probe gt 0))
  let charge = charge + into[length(into) - 1]
end
set charge = "$&charge"
let supply = v(vdd)[0]
set supply = "$&supply"
set sig_a = "$&sig_a"
set thr_a = "$&thr_a"
set res_a = "$&res_a"
let in_a = in_a - in_an
let tl_a = tl_a - tl_an
let line_a = line_a - line_an
set in_a = "$&in_a"
set tl_a = "$&tl_a"
set line_a = "$&line_a"
destroy all

* all three negative
alterparam x_diff=-0.2
alterparam t_diff=-0.2
alterparam pos_on=0
alterparam neg_on=1
reset
tran 5p 19n
let signal = v(xdut.cip) - v(xdut.cin)
let threshold = v(xdut.crp) - v(xdut.crn)
meas tran sig_b find signal at=7.9n > /dev/null
meas tran thr_b find threshold at=7.9n > /dev/null
meas tran res_b find signal at=11n > /dev/null
meas tran in_b find v(vip) at=5n > /dev/null
meas tran in_bn find v(vin) at=5n > /dev/null
meas tran tl_b find v(tp) at=5n > /dev/null
meas tran tl_bn find v(tn) at=5n > /dev/null
meas tran line_b find v(ln) at=11n > /dev/null
meas tran line_bn find v(lp) at=11n > /dev/null
set sig_b = "$&sig_b"
set thr_b = "$&thr_b"
set res_b = "$&res_b"
let in_b = in_b - in_bn
let tl_b = tl_b - tl_bn
let line_b = line_b - line_bn
set in_b = "$&in_b"
set tl_b = "$&tl_b"
set line_b = "$&line_b"
destroy all

* crossed fold
alterparam x_diff=0.2
alterparam neg_on=0
alterparam straight_on=0
alterparam crossed_on=1
reset
tran 5p 9n
let signal = v(xdut.cip) - v(xdut.cin)
meas tran sig_cross find signal at=7.9n > /dev/null
set sig_cross = "$&sig_cross"
destroy all

* calibration: the signal pair takes tp - tn and ignores the input
alterparam straight_on=1
alterparam crossed_on=0
alterparam cal_on=1
alterparam x_diff=-0.4
alterparam t_diff=0.1
reset
tran 5p 9n
let signal = v(xdut.cip) - v(xdut.cin)
meas tran sig_cal find signal at=7.9n > /dev/null
meas tran tl_cal find v(tp) at=5n > /dev/null
meas tran tl_caln find v(tn) at=5n > /dev/null
set sig_cal = "$&sig_cal"
let tl_cal = tl_cal - tl_caln
set tl_cal = "$&tl_cal"
destroy all

* largest residue against an equal input: what remains is path difference and injection
alterparam cal_on=0
alterparam t_diff=0
alterparam x_diff=0.7
alterparam r_line=0.35
alterparam pos_on=1
reset
tran 5p 12n
let signal = v(xdut.cip) - v(xdut.cin)
meas tran cancel find signal at=11n > /dev/null
meas tran in_c find v(vip) at=5n > /dev/null
meas tran in_cn find v(vin) at=5n > /dev/null
meas tran line_c find v(lp) at=11n > /dev/null
meas tran line_cn find v(ln) at=11n > /dev/null
let mismatch = (in_c - in_cn) - (line_c - line_cn)
set cancel = "$&cancel"
set mismatch = "$&mismatch"
destroy all

* droop of a 1.25 x full-scale sample, 10 ns to 17.9 ns; the figure is meant for ff_hot, because at ss_cold the
* fold of so large a sample is still settling
alterparam x_diff=1.0
alterparam pos_on=0
reset
tran 10p 18n
let signal = v(xdut.cip) - v(xdut.cin)
meas tran early find signal at=10n > /dev/null
meas tran late find signal at=17.9n > /dev/null
let drift = late - early
set drift = "$&drift"
destroy all

* tracking: a 20 mV step at each pair of levels, which together span 0.4 V to 1.4 V on each side;
* the time constant comes from the 63 % and 95 % points of the plate voltage
let tau_worst = 0
foreach level 0.4 0.5 0.6 0.7 0.8 0.85 0.9
  let start = 2*($level - 0.9)
  let stop = start - 0.02
  alterparam x_start = $&start
  alterparam x_diff = $&stop
  alterparam t_step = 3n
  reset
  tran 1p 4.5n
  let plate_p = v(bp) - v(xdut.xsampler.sig_top_p)
  let plate_n = v(bn) - v(xdut.xsampler.sig_top_n)
  foreach side plate_p plate_n
    meas tran plate_start find $side at=2.9n > /dev/null
    meas tran plate_end find $side at=4.4n > /dev/null
    let level1 = plate_start + 0.632121*(plate_end - plate_start)
    let level3 = plate_start + 0.950213*(plate_end - plate_start)
    meas tran cross1 when $side=$&level1 cross=1 > /dev/null
    meas tran cross3 when $side=$&level3 cross=1 > /dev/null
    let tau = (cross3 - cross1)/2
    let tau_worst = max(tau_worst, tau)
  end
  set tau_worst = "$&tau_worst"
  destroy all
  let tau_worst = $tau_worst
end

* figures
let gain_signal = ($sig_a - $sig_b)/($in_a - $in_b)
let gain_threshold = ($thr_a - $thr_b)/($tl_a - $tl_b)
let gain_residue = -(($res_a - $sig_a) - ($res_b - $sig_b))/($line_a - $line_b)
let threshold_vs_signal_pct = 100*(gain_threshold/gain_signal - 1)
let residue_vs_signal_pct = 100*(gain_residue/gain_signal - 1)
let fold_crossed = $sig_cross/$sig_a
let fold_cal = $sig_cal/(gain_signal*$tl_cal)
let injection_mv = 1000*($cancel/gain_signal - $mismatch)
let droop_mv = 1000*$drift*15/7.9/gain_signal
let track_tau_ps = 1e12*tau_worst
let switch_energy_fj = 1e15*$charge*$supply
print gain_signal gain_residue gain_threshold threshold_vs_signal_pct residue_vs_signal_pct
print fold_crossed fold_cal injection_mv droop_mv track_tau_ps switch_energy_fj
.endc
.end
