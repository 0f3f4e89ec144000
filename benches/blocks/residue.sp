* phebe_residue: settling onto sampler bottom plates and sign of the selection

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param pos0_on=0 pos1_on=0 pos2_on=0 pos3_on=1 neg0_on=0 neg1_on=0 neg2_on=0 neg3_on=0

vsupply vdd 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 1k
cvcm vcm 0 5p

* line pairs at vcm +/- k*12.5 mV, each through 1 kohm with 2 pF: lo slice k = 2, 4, 6, 8, hi slice k = 10, 12, 14, 28
.subckt line out level=0.9
vline src 0 {level}
rline src out 1k
cline out 0 2p
.ends
xlop0 lop0 line level=0.925
xlop1 lop1 line level=0.95
xlop2 lop2 line level=0.975
xlop3 lop3 line level=1.0
xlon0 lon0 line level=0.875
xlon1 lon1 line level=0.85
xlon2 lon2 line level=0.825
xlon3 lon3 line level=0.8
xhip0 hip0 line level=1.025
xhip1 hip1 line level=1.05
xhip2 hip2 line level=1.075
xhip3 hip3 line level=1.25
xhin0 hin0 line level=0.775
xhin1 hin1 line level=0.75
xhin2 hin2 line level=0.725
xhin3 hin3 line level=0.55

* selects: the chosen one rises 0.2 ns after hold, res 0.5 ns later
xbpos0 pos0_src 0 0 vdd vdd pos0 sky130_fd_sc_hd__buf_2
xbpos1 pos1_src 0 0 vdd vdd pos1 sky130_fd_sc_hd__buf_2
xbpos2 pos2_src 0 0 vdd vdd pos2 sky130_fd_sc_hd__buf_2
xbpos3 pos3_src 0 0 vdd vdd pos3 sky130_fd_sc_hd__buf_2
xbneg0 neg0_src 0 0 vdd vdd neg0 sky130_fd_sc_hd__buf_2
xbneg1 neg1_src 0 0 vdd vdd neg1 sky130_fd_sc_hd__buf_2
xbneg2 neg2_src 0 0 vdd vdd neg2 sky130_fd_sc_hd__buf_2
xbneg3 neg3_src 0 0 vdd vdd neg3 sky130_fd_sc_hd__buf_2
vpos0 pos0_src 0 pulse(0 {vdd*pos0_on} 6n 100p 100p 11.9n 100n)
vpos1 pos1_src 0 pulse(0 {vdd*pos1_on} 6n 100p 100p 11.9n 100n)
vpos2 pos2_src 0 pulse(0 {vdd*pos2_on} 6n 100p 100p 11.9n 100n)
vpos3 pos3_src 0 pulse(0 {vdd*pos3_on} 6n 100p 100p 11.9n 100n)
vneg0 neg0_src 0 pulse(0 {vdd*neg0_on} 6n 100p 100p 11.9n 100n)
vneg1 neg1_src 0 pulse(0 {vdd*neg1_on} 6n 100p 100p 11.9n 100n)
vneg2 neg2_src 0 pulse(0 {vdd*neg2_on} 6n 100p 100p 11.9n 100n)
vneg3 neg3_src 0 pulse(0 {vdd*neg3_on} 6n 100p 100p 11.9n 100n)

xdut vdd 0 lop0 lop1 lop2 lop3 lon0 lon1 lon2 lon3 hip0 hip1 hip2 hip3 hin0 hin1 hin2 hin3
+ pos0 pos1 pos2 pos3 neg0 neg1 neg2 neg3 lorp lorn hirp hirn phebe_residue

* sequencer phases for both slices, sampling edge at 5 ns, input at mid-scale
vtop top_src 0 pulse({vdd} 0 5.4n 100p 100p 13n 100n)
vtrk trk_src 0 pulse({vdd} 0 5.6n 100p 100p 12.8n 100n)
vhold hold_src 0 pulse(0 {vdd} 5.8n 100p 100p 12.1n 100n)
vres res_src 0 pulse(0 {vdd} 6.5n 100p 100p 11.4n 100n)
xbtop top_src 0 0 vdd vdd top sky130_fd_sc_hd__buf_2
xbtrk trk_src 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbres res_src 0 0 vdd vdd res sky130_fd_sc_hd__buf_2
xbfs hold_src 0 0 vdd vdd fs sky130_fd_sc_hd__buf_2
vvi vi_src 0 0.9
rvi vi_src vi 50
vthr thr 0 0.9

* each output drives a real sampler; comparator stand-in as in the sampler bench
xlo vdd 0 vcm vi vi thr thr lorp lorn locip locin locrp locrn trk top hold res fs 0 0 phebe_sampler
xhi vdd 0 vcm vi vi thr thr hirp hirn hicip hicin hicrp hicrn trk top hold res fs 0 0 phebe_sampler
clocip locip 0 45f
clocin locin 0 45f
clocrp locrp 0 45f
clocrn locrn 0 45f
chicip hicip 0 45f
chicin hicin 0 45f
chicrp hicrp 0 45f
chicrn hicrn 0 45f

.control
set num_threads=1
save xlo.sp_b xlo.sn_b xhi.sp_b xhi.sn_b lop3 lon3 hip3 hin3 lop0 lon0 hip0 hin0 res xlo.res_on

* largest pair, straight: error of each bottom plate against its line pin, 1 ns and 2 ns after the
* residue switch closes; the line pin itself is kicked and recovers with the 2 ns decoupling constant
reset
tran 5p 12n
meas tran res_on_at when v(xlo.res_on)=0.9 rise=1 > /dev/null
let t_check = res_on_at + 1n
let lo_error = max(abs(v(xlo.sp_b) - v(lop3)), abs(v(xlo.sn_b) - v(lon3)))
let hi_error = max(abs(v(xhi.sp_b) - v(hip3)), abs(v(xhi.sn_b) - v(hin3)))
meas tran lo3 find lo_error at=$&t_check > /dev/null
meas tran hi3 find hi_error at=$&t_check > /dev/null
let t_late = res_on_at + 2n
meas tran lo3_late find lo_error at=$&t_late > /dev/null
meas tran hi3_late find hi_error at=$&t_late > /dev/null
let late = max(lo3_late, hi3_late)
set late = "$&late"
meas tran kick min v(hip3) from=6n to=12n > /dev/null
set lo3 = "$&lo3"
set hi3 = "$&hi3"
set kick = "$&kick"

* smallest pair, straight
alterparam pos3_on=0
alterparam pos0_on=1
reset
tran 5p 12n
meas tran res_on_at when v(xlo.res_on)=0.9 rise=1 > /dev/null
let t_check = res_on_at + 1n
let lo_error = max(abs(v(xlo.sp_b) - v(lop0)), abs(v(xlo.sn_b) - v(lon0)))
let hi_error = max(abs(v(xhi.sp_b) - v(hip0)), abs(v(xhi.sn_b) - v(hin0)))
meas tran lo0 find lo_error at=$&t_check > /dev/null
meas tran hi0 find hi_error at=$&t_check > /dev/null
set lo0 = "$&lo0"
set hi0 = "$&hi0"

* largest pair, swapped: the p plate must take the n line
alterparam pos0_on=0
alterparam neg3_on=1
reset
tran 5p 12n
let swapped = v(xhi.sp_b) - v(xhi.sn_b)
let lines = v(hin3) - v(hip3)
meas tran swap_out find swapped at=11n > /dev/null
meas tran swap_line find lines at=11n > /dev/null
set swap_out = "$&swap_out"
set swap_line = "$&swap_line"

let settle_error_mv = 1000 * max(max($lo3, $hi3), max($lo0, $hi0))
let settle_error_2ns_mv = 1000 * $late
let swap_ratio = $swap_out / $swap_line
let line_kick_mv = 1000 * (1.25 - $kick)
print settle_error_mv settle_error_2ns_mv swap_ratio line_kick_mv
.endc
.end
