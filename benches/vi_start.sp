vi_start: v/i converter from en, time until the current at out settles

.include circuits/bias.sp
.include circuits/vi.sp

* vdd up first, then en through a logic driver's resistance
vdd vdd 0 pwl(0 0 1u {vdd})
ven en_drive 0 pwl(0 0 2u 0 2.0001u {vdd})
ren en_drive en 1k

* the bias block as in the chip; its other outputs into diode loads
xbias vdd 0 en l_cspd i_vi l_ldo l_win l_rc l_pg l_pre bias
xl_cspd l_cspd l_cspd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xl_ldo l_ldo l_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xl_win l_win l_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_rc l_rc l_rc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pg l_pg l_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pre l_pre l_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_i_vi i_vi 0 20f

* inputs at the detector's common mode through its output resistance
vp ep 0 pwl(0 0 1u {vdd-0.15})
vn en_n 0 pwl(0 0 1u {vdd-0.15})
rp ep vs_p 100k
rn en_n vs_n 100k

* out held at mid-window, track high from the start so that out shows every current
vout out 0 pwl(0 0 1u {0.5*vdd})
vtrack track 0 pwl(0 0 1u {vdd})
* cs code 3, and rd4 with rd3 high so that every lead capacitor step is in
xvi vdd 0 vs_p vs_n out i_vi track 0 0 vdd vdd 0 vdd vdd vi

* Gear integration: with trap the current of vout, a source that drives only capacitance,
* rang from point to point by several nA.
.option method=gear
.control
set num_threads=1
tran 50n 24u 0 50n

* settle_us counts from en at 2 us. The final value is the mean over the last microsecond;
* if out still drifts by more than 0.3 nA between 17 and 23 us, settle_us is set to the
* run's end so that the row fails.
meas tran i_final_a avg i(vout) from=23u to=24u
meas tran i_late_a avg i(vout) from=17u to=18u
let ierr = abs(i(vout) - i_final_a)
meas tran settle_t_s when ierr=3e-9 cross=last
meas tran i_5us_a find i(vout) at=7u
meas tran i_13us_a find i(vout) at=15u
let settle_us = (settle_t_s - 2e-6)*1e6
let i_final_na = i_final_a*1e9
let i_error_5us_na = (i_5us_a - i_final_a)*1e9
let i_error_13us_na = (i_13us_a - i_final_a)*1e9
let i_drift_late_na = (i_late_a - i_final_a)*1e9
if abs(i_drift_late_na) > 0.3
  let settle_us = 22
end
print settle_us i_final_na i_error_5us_na i_error_13us_na i_drift_late_na
.endc
.end
