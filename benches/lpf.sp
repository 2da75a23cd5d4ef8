lpf: preset buffer settling, trim step, offset, supply current and off leakage

.include circuits/bias.sp
.include circuits/window.sp
.include circuits/lpf.sp

vdd vdd 0 {vdd}

* bias block, enabled from the start
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
vl_cspd i_cspd 0 0.9
vl_vi i_vi 0 0.9
vl_ldo i_ldo 0 0.9
vl_rc i_rc 0 0.9
vl_pg i_pg 0 0.9

* ladder and comparators, narrow window
xwin vdd 0 vctrl i_win 0 win_hi win_lo tap_mid tap_lo tap_hi window
cl_hi win_hi 0 5f
cl_lo win_lo 0 5f

* preset: 01 at 1 us, 10 at 4 us, 11 at 6 us, 01 at 8 us, 00 at 10 us
vp0 p0_src 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd} 10u {vdd} 10.0001u 0)
vp1 p1_src 0 pwl(0 0 4u 0 4.0001u {vdd} 8u {vdd} 8.0001u 0)
rp0 p0_src preset0 1k
rp1 p1_src preset1 1k

* filter under test, vctrl loaded by the regulator and pulse generator inputs
vsup vdd vdd_lpf 0
xlpf vdd_lpf 0 vctrl i_pre preset0 preset1 tap_mid tap_lo tap_hi lpf
cl_vctrl vctrl 0 30f
.ic v(vctrl)=0.65 v(xlpf.c1)=0.65

* off leakage copies, vctrl held at the edges of the wide window
vh_hi h_hi 0 {0.6767*vdd}
vh_lo h_lo 0 {0.3267*vdd}
xleak_hi vdd 0 h_hi 0 0 0 tap_mid tap_lo tap_hi lpf
xleak_lo vdd 0 h_lo 0 0 0 tap_mid tap_lo tap_hi lpf

.control
set num_threads=1
* gear: trap rings point to point on the ladder taps, whose time constant is far below
* the step
option method=gear

* leakage into vctrl and c1 with preset = 00
op
let i_leak_hi_pa = -i(vh_hi)*1e12
let i_leak_lo_pa = -i(vh_lo)*1e12
let i_leak_pa = max(abs(i_leak_hi_pa), abs(i_leak_lo_pa))
let i_off_na = i(vsup)*1e9
print i_leak_hi_pa i_leak_lo_pa i_leak_pa i_off_na

tran 2n 11u 0 4n

* settled levels, 1.9 us after each change
meas tran v_mid find v(xlpf.c1) at=3.9u
meas tran v_lo find v(xlpf.c1) at=5.9u
meas tran v_hi find v(xlpf.c1) at=7.9u
meas tran v_mid2 find v(xlpf.c1) at=9.9u
meas tran t_mid find v(tap_mid) at=3.9u
meas tran t_lo find v(tap_lo) at=5.9u
meas tran t_hi find v(tap_hi) at=7.9u
let offset_mv = (v_mid - t_mid)*1e3
let trim_step_mv = (v_hi - v_lo)*1e3
let tap_step_mv = (t_hi - t_lo)*1e3
let trim_step_error_pct = 100*(v_hi - v_lo - t_hi + t_lo)/(t_hi - t_lo)
print offset_mv trim_step_mv tap_step_mv trim_step_error_pct

* settling to 1 mv of the settled level, on c1 and vctrl; the last crossing of the band counts
let e_lo = abs(v(xlpf.c1) - v_lo)
let e_hi = abs(v(xlpf.c1) - v_hi)
let e_mid = abs(v(xlpf.c1) - v_mid2)
let f_lo = abs(v(vctrl) - v_lo)
let f_hi = abs(v(vctrl) - v_hi)
let f_mid = abs(v(vctrl) - v_mid2)
meas tran s_lo when e_lo=1m fall=last from=4u to=5.9u
meas tran s_hi when e_hi=1m fall=last from=6u to=7.9u
meas tran s_mid when e_mid=1m fall=last from=8u to=9.9u
meas tran s_lo_v when f_lo=1m fall=last from=4u to=5.9u
meas tran s_hi_v when f_hi=1m fall=last from=6u to=7.9u
meas tran s_mid_v when f_mid=1m fall=last from=8u to=9.9u
let settle_lo_us = (max(s_lo, s_lo_v) - 4u)*1e6
let settle_hi_us = (max(s_hi, s_hi_v) - 6u)*1e6
let settle_mid_us = (max(s_mid, s_mid_v) - 8u)*1e6
let settle_us = max(max(settle_lo_us, settle_hi_us), settle_mid_us)
print settle_lo_us settle_hi_us settle_mid_us settle_us

* start from 0.65 v to mid-window
let e_start = abs(v(xlpf.c1) - v_mid)
meas tran s_start when e_start=1m fall=last from=1u to=3.9u
let settle_start_us = (s_start - 1u)*1e6
print settle_start_us

* supply current while presetting
meas tran i_on avg i(vsup) from=3u to=3.9u
let i_on_ua = i_on*1e6
print i_on_ua

* step on c1 when the buffer turns off
meas tran c1_after find v(xlpf.c1) at=11u
let release_mv = (c1_after - v_mid2)*1e3
print release_mv
.endc

.end
