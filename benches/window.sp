window: comparator trip points, ladder taps and supply current

.include circuits/window.sp
.include circuits/lpf.sp

vdd vdd 0 {vdd}

* vctrl ramped 0.8 v to 1.5 v and back through the source resistance
vramp ramp 0 pwl(0 0.8 1u 0.8 21u 1.5 22u 1.5 42u 0.8)
rramp ramp vctrl 10k

* window under test, taps into the filter's open preset switches
vsup vdd vdd_win 0
ibias_win vdd ibias 2u
xwin vdd_win 0 vctrl ibias 0 win_hi win_lo tap_mid tap_lo tap_hi window
xlpf vdd 0 vctrl 0 0 0 tap_mid tap_lo tap_hi lpf
cl_hi win_hi 0 5f
cl_lo win_lo 0 5f

* decision copy, vctrl stepped 30 mv past each threshold
vstep step_src 0 pwl(0 {0.64*vdd} 1u {0.64*vdd} 1.001u {0.75*vdd+0.03} 3u {0.75*vdd+0.03} 3.001u {0.53*vdd-0.03})
rstep step_src vctrl_s 1k
cstep vctrl_s 0 20f
ibias_s vdd ibias_s 2u
xwin_s vdd 0 vctrl_s ibias_s 0 hi_s lo_s tm_s tl_s th_s window
cl_hi_s hi_s 0 5f
cl_lo_s lo_s 0 5f

.control
set num_threads=1
option method=trap
tran 2n 42u 0 20n

* trip points
meas tran trip_hi_up_v find v(vctrl) when v(win_hi)=0.9 rise=1
meas tran trip_hi_down_v find v(vctrl) when v(win_hi)=0.9 fall=1
meas tran trip_lo_up_v find v(vctrl) when v(win_lo)=0.9 fall=1
meas tran trip_lo_down_v find v(vctrl) when v(win_lo)=0.9 rise=1
print trip_hi_up_v trip_hi_down_v trip_lo_up_v trip_lo_down_v

* taps
meas tran tap_mid_v find v(tap_mid) at=21u
meas tran tap_lo_v find v(tap_lo) at=21u
meas tran tap_hi_v find v(tap_hi) at=21u
print tap_mid_v tap_lo_v tap_hi_v

* supply current, ladder and both comparators
meas tran i_sup avg i(vsup) from=21u to=22u
let i_supply_ua = i_sup*1e6
print i_supply_ua

* decision time for a 30 mv overdrive
meas tran t_hi when v(hi_s)=0.9 rise=1
meas tran t_lo when v(lo_s)=0.9 rise=1
let decision_hi_ns = (t_hi - 1.0005u)*1e9
let decision_lo_ns = (t_lo - 3.0005u)*1e9
print decision_hi_ns decision_lo_ns
.endc

.end
