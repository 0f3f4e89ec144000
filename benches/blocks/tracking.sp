* phebe_sampler: tracking time constant over the input range

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param level=0.9 step=0.02 t_step=1n

vdut vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* line sources like the ladder's stage copies: 130 ohm of res_high_po and 0.5 pF
.subckt line out level=0.9
vline src 0 {level}
xrline src out 0 sky130_fd_pr__res_high_po w=5.73 l=1
xcline out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends
xvcm vcm line level=0.9
xtp tp line level=0.95
xtn tn line level=0.85
xlidle lidle line level=0.95
xlidlen lidlen line level=0.85

* input through 50 ohm, p side at level and n side mirrored about vcm, then a small differential step
vvip vip_src 0 pwl(0 {level} {t_step} {level} {t_step + 20p} {level - step/2})
vvin vin_src 0 pwl(0 {1.8 - level} {t_step} {1.8 - level} {t_step + 20p} {1.8 - level + step/2})
rvip vip_src vip 50
rvin vin_src vin 50

* tracking state held by buffers
xbsig vdrive 0 0 vdrive vdrive sig_trk sky130_fd_sc_hd__buf_4
xbsigb 0 0 0 vdrive vdrive sig_trkb sky130_fd_sc_hd__buf_4
xbcal 0 0 0 vdrive vdrive cal_trk sky130_fd_sc_hd__buf_2
xbcalb vdrive 0 0 vdrive vdrive cal_trkb sky130_fd_sc_hd__buf_2
xbthr vdrive 0 0 vdrive vdrive thr_trk sky130_fd_sc_hd__buf_2
xbthrb 0 0 0 vdrive vdrive thr_trkb sky130_fd_sc_hd__buf_2
xbtop vdrive 0 0 vdrive vdrive top sky130_fd_sc_hd__buf_4
xbhold 0 0 0 vdrive vdrive hold sky130_fd_sc_hd__buf_2
xbvcmon 0 0 0 vdrive vdrive vcm_on sky130_fd_sc_hd__buf_2
xbfold 0 0 0 vdrive vdrive fold_off sky130_fd_sc_hd__buf_2

* one sampler with its comparator inputs as plain nets, and four idle residue cells on its plates
xdut vdd 0 vcm vip vin tp tn bp bn cip cin crp crn sig_trk sig_trkb cal_trk cal_trkb thr_trk thr_trkb
+ top hold vcm_on fold_off fold_off fold_off phebe_sampler
xidle1 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle2 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle3 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue
xidle4 vdd 0 lidle lidlen 0 vdrive 0 vdrive bp bn phebe_residue

.option klu
.control
set num_threads=1
save bp bn xdut.sig_top_p xdut.sig_top_n

* time constant from the 63 % and 95 % points of the voltage across each signal capacitor
let tau_worst = 0
foreach side_level 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alterparam level = $side_level
  reset
  tran 1p 3n
  let plate_p = v(bp) - v(xdut.sig_top_p)
  let plate_n = v(bn) - v(xdut.sig_top_n)
  foreach side plate_p plate_n
    meas tran plate_start find $side at=0.95n > /dev/null
    meas tran plate_end find $side at=2.95n > /dev/null
    let level1 = plate_start + 0.632121*(plate_end - plate_start)
    let level3 = plate_start + 0.950213*(plate_end - plate_start)
    meas tran cross1 when $side=$&level1 cross=1 > /dev/null
    meas tran cross3 when $side=$&level3 cross=1 > /dev/null
    let tau = (cross3 - cross1)/2
    let tau_worst = max(tau_worst, tau)
    let tau_ps = 1e12*tau
    echo "level $side_level $side: $&tau_ps ps"
  end
  set tau_worst = "$&tau_worst"
  destroy all
  let tau_worst = $tau_worst
end

let tracking_tau_ps = 1e12*tau_worst
print tracking_tau_ps
.endc
.end
