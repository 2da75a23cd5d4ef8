window: narrow and wide trip points, ladder taps, supply current and decision time

.include circuits/window.sp
.include circuits/lpf.sp

vdd vdd 0 {vdd}

* vctrl ramped from 0.27 to 0.72 of vdd and back through the source resistance
vramp ramp 0 pwl(0 {0.27*vdd} 1u {0.27*vdd} 21u {0.72*vdd} 22u {0.72*vdd} 42u {0.27*vdd})
rramp ramp vctrl 10k

* narrow window under test, taps into the filter's preset buffer while it is off
vsup vdd vdd_win 0
ibias_win vdd ibias 2u
xwin vdd_win 0 vctrl ibias 0 win_hi win_lo tap_mid tap_lo tap_hi window
xlpf vdd 0 vctrl 0 0 0 tap_mid tap_lo tap_hi lpf
cl_hi win_hi 0 5f
cl_lo win_lo 0 5f

* wide window on the same ramp
vwide wide_src 0 {vdd}
rwide wide_src wide 1k
ibias_wide vdd ibias_w 2u
xwin_w vdd 0 vctrl ibias_w wide wide_hi wide_lo tm_w tl_w th_w window
cl_hi_w wide_hi 0 5f
cl_lo_w wide_lo 0 5f

* decision copy, vctrl stepped 30 mv past each narrow threshold
vstep step_src 0 pwl(0 {0.4978*vdd} 1u {0.4978*vdd} 1.001u {0.5367*vdd+0.03} 3u {0.5367*vdd+0.03} 3.001u {0.4434*vdd-0.03})
rstep step_src vctrl_s 1k
cstep vctrl_s 0 20f
ibias_s vdd ibias_s 2u
xwin_s vdd 0 vctrl_s ibias_s 0 hi_s lo_s tm_s tl_s th_s window
cl_hi_s hi_s 0 5f
cl_lo_s lo_s 0 5f

.control
set num_threads=1
* gear: trap rings point to point on the ladder taps, whose time constant is far below
* the step
option method=gear
tran 2n 42u 0 20n

* trip points, the assert level first
meas tran narrow_hi_v find v(vctrl) when v(win_hi)=0.9 rise=1
meas tran narrow_hi_release_v find v(vctrl) when v(win_hi)=0.9 fall=1
meas tran narrow_lo_v find v(vctrl) when v(win_lo)=0.9 rise=1
meas tran narrow_lo_release_v find v(vctrl) when v(win_lo)=0.9 fall=1
meas tran wide_hi_v find v(vctrl) when v(wide_hi)=0.9 rise=1
meas tran wide_hi_release_v find v(vctrl) when v(wide_hi)=0.9 fall=1
meas tran wide_lo_v find v(vctrl) when v(wide_lo)=0.9 rise=1
meas tran wide_lo_release_v find v(vctrl) when v(wide_lo)=0.9 fall=1
let hysteresis_mv = max(max(narrow_hi_v - narrow_hi_release_v, narrow_lo_release_v - narrow_lo_v), max(wide_hi_v - wide_hi_release_v, wide_lo_release_v - wide_lo_v))*1e3
print narrow_hi_v narrow_hi_release_v narrow_lo_v narrow_lo_release_v
print wide_hi_v wide_hi_release_v wide_lo_v wide_lo_release_v hysteresis_mv

* taps
meas tran tap_mid_v find v(tap_mid) at=21u
meas tran tap_lo_v find v(tap_lo) at=21u
meas tran tap_hi_v find v(tap_hi) at=21u
let trim_span_mv = (tap_hi_v - tap_lo_v)*1e3
print tap_mid_v tap_lo_v tap_hi_v trim_span_mv

* trip points as shares of vdd
let vsupply = v(vdd)[0]
let narrow_hi_ratio = narrow_hi_v/vsupply
let narrow_lo_ratio = narrow_lo_v/vsupply
let wide_hi_ratio = wide_hi_v/vsupply
let wide_lo_ratio = wide_lo_v/vsupply
print narrow_hi_ratio narrow_lo_ratio wide_hi_ratio wide_lo_ratio

* order of the thresholds
let window_order_ok = (wide_lo_v lt narrow_lo_v) * (narrow_lo_v lt tap_lo_v) * (tap_lo_v lt tap_mid_v) * (tap_mid_v lt tap_hi_v) * (tap_hi_v lt narrow_hi_v) * (narrow_hi_v lt wide_hi_v)
print window_order_ok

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
