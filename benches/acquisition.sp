acquisition: preset settling and trim step, rc timer count, window trip points and filter leakage

.subckt acq_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

vdd vdd 0 {vdd}

* bias block, enabled from the start
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
vl_cspd i_cspd 0 0.9
vl_vi i_vi 0 0.9
vl_pg i_pg 0 0.9
vl_ldo i_ldo 0 0.9

* window: ladder taps into the filter, comparators on a vctrl ramp that holds still while
* the presets run and is then slow across each threshold, narrow ones first
vramp ramp_src 0 pwl(0 {0.4978*vdd} 4.7u {0.4978*vdd} 4.8u {0.5289*vdd} 6.3u {0.5483*vdd} 6.6u {0.455*vdd}
+ 8.1u {0.4317*vdd} 8.3u {0.4317*vdd} 8.4u {0.6689*vdd} 9.9u {0.6883*vdd} 10.2u {0.3383*vdd} 11.7u {0.315*vdd}
+ 12u {0.4978*vdd})
rramp ramp_src vramp 10k
vwide wide_src 0 pwl(0 0 8.2u 0 8.201u {vdd})
xwide1 wide_src wide_mid vdd 0 acq_inv
xwide2 wide_mid wide vdd 0 acq_inv
xwin vdd 0 vramp i_win wide win_hi win_lo tap_mid tap_lo tap_hi window
xflag_hi win_hi flag_hi vdd 0 acq_inv
xflag_lo win_lo flag_lo vdd 0 acq_inv
cw_flags win_hi 0 5f
cw_flag_lo win_lo 0 5f

* filter and preset buffer: 01 at 0.6 us, 10 at 1.6 us, 11 at 2.6 us, 01 at 3.6 us, 00 at 4.6 us
vp0 p0_src 0 pwl(0 0 0.6u 0 0.6001u {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 4.6u {vdd} 4.6001u 0)
vp1 p1_src 0 pwl(0 0 1.6u 0 1.6001u {vdd} 3.6u {vdd} 3.6001u 0)
xp0a p0_src p0_mid vdd 0 acq_inv
xp0b p0_mid preset0 vdd 0 acq_inv
xp1a p1_src p1_mid vdd 0 acq_inv
xp1b p1_mid preset1 vdd 0 acq_inv
xlpf vdd 0 vctrl i_pre preset0 preset1 tap_mid tap_lo tap_hi lpf
* regulator, pulse generator and comparator inputs on vctrl
cl_vctrl vctrl 0 40f
.ic v(vctrl)=0.65 v(xlpf.c1)=0.65

* filter copy, preset off: leakage with vctrl at either edge of the wide window, then
* r, c1 and c2 from its admittance at mid-window
.param hold=0.4978
vac vac 0 dc {hold*vdd} ac 1
xlpf_copy vdd 0 vac 0 0 0 tap_mid tap_lo tap_hi lpf

* rc timer, rc_start at 0.6 us, rc_done into a synchroniser flop input
vstart start_src 0 pwl(0 0 0.6u 0 0.6001u {vdd})
xst1 start_src start_mid vdd 0 acq_inv
xst2 start_mid rc_start vdd 0 acq_inv
xrc vdd 0 i_rc rc_start rc_done rccal
xdone rc_done done_load vdd 0 acq_inv
cw_done rc_done 0 5f

.control
set num_threads=1
option method=trap klu
save v(vdd) i(vdd) v(vramp) v(win_hi) v(win_lo) v(tap_mid) v(tap_lo) v(tap_hi) v(vctrl) v(xlpf.c1)
save v(rc_start) v(rc_done)

* scalars that cross from one analysis to the next live in the constant plot
let i_leak_hi_pa = 0
let c_total = 0
let half = 0

* leakage into vctrl and c1 with preset = 00
alterparam hold=0.6767
reset
op
let i_leak_hi_pa = -i(vac)*1e12
alterparam hold=0.3267
reset
op
let i_leak_lo_pa = -i(vac)*1e12
let leak_pa = max(abs(i_leak_hi_pa), abs(i_leak_lo_pa))
print i_leak_hi_pa i_leak_lo_pa leak_pa

* filter r, c1 and c2 from the admittance at 10 hz and 50 mhz
alterparam hold=0.4978
reset
ac lin 1 10 10
let c_total = imag(-i(vac))/(2*pi*10)
ac lin 1 50e6 50e6
let y_high = -i(vac)
let w_high = 2*pi*50e6
let c1_f = c_total - imag(y_high)/w_high
let x_c1 = 1/(w_high*c1_f)
let r_ohm = 1/real(y_high) - x_c1^2*real(y_high)
let c2_f = (imag(y_high) - x_c1/(r_ohm^2 + x_c1^2))/w_high
let c1_f = c_total - c2_f
print r_ohm c1_f c2_f

* presets, rc timer and window trip points; gear, because
* trap rings point to point on the ladder taps, whose time constant is far below the step
option method=gear
tran 2n 12u 0 4n
let half = v(vdd)[0]/2

* window trip points, each at its assert edge
meas tran narrow_hi_v find v(vramp) when v(win_hi)=$&half rise=1 from=4.8u to=6.3u
meas tran narrow_lo_v find v(vramp) when v(win_lo)=$&half rise=1 from=6.6u to=8.1u
meas tran wide_hi_v find v(vramp) when v(win_hi)=$&half rise=1 from=8.4u to=9.9u
meas tran wide_lo_v find v(vramp) when v(win_lo)=$&half rise=1 from=10.2u to=11.7u
meas tran tap_mid_v find v(tap_mid) at=1.55u
meas tran tap_lo_v find v(tap_lo) at=1.55u
meas tran tap_hi_v find v(tap_hi) at=1.55u
print narrow_lo_v narrow_hi_v wide_lo_v wide_hi_v tap_lo_v tap_mid_v tap_hi_v
let window_order_ok = (wide_lo_v lt narrow_lo_v) * (narrow_lo_v lt tap_lo_v) * (tap_lo_v lt tap_mid_v) * (tap_mid_v lt tap_hi_v) * (tap_hi_v lt narrow_hi_v) * (narrow_hi_v lt wide_hi_v)
print window_order_ok

* preset levels, 0.95 us after each change
meas tran v_mid find v(xlpf.c1) at=1.55u
meas tran v_lo find v(xlpf.c1) at=2.55u
meas tran v_hi find v(xlpf.c1) at=3.55u
meas tran v_mid2 find v(xlpf.c1) at=4.55u
meas tran t_lo find v(tap_lo) at=2.55u
meas tran t_hi find v(tap_hi) at=3.55u
let preset_offset_mv = (v_mid - tap_mid_v)*1e3
let trim_step_mv = (v_hi - v_lo)*1e3
let trim_step_error_pct = 100*(v_hi - v_lo - t_hi + t_lo)/(t_hi - t_lo)
print preset_offset_mv trim_step_mv trim_step_error_pct

* settling to 1 mv of the settled level on c1 and vctrl, last crossing of the band
let e_lo = abs(v(xlpf.c1) - v_lo)
let e_hi = abs(v(xlpf.c1) - v_hi)
let e_mid = abs(v(xlpf.c1) - v_mid2)
let f_lo = abs(v(vctrl) - v_lo)
let f_hi = abs(v(vctrl) - v_hi)
let f_mid = abs(v(vctrl) - v_mid2)
meas tran s_lo when e_lo=1m fall=last from=1.6u to=2.55u
meas tran s_hi when e_hi=1m fall=last from=2.6u to=3.55u
meas tran s_mid when e_mid=1m fall=last from=3.6u to=4.55u
meas tran s_lo_v when f_lo=1m fall=last from=1.6u to=2.55u
meas tran s_hi_v when f_hi=1m fall=last from=2.6u to=3.55u
meas tran s_mid_v when f_mid=1m fall=last from=3.6u to=4.55u
let settle_lo_us = (max(s_lo, s_lo_v) - 1.6u)*1e6
let settle_hi_us = (max(s_hi, s_hi_v) - 2.6u)*1e6
let settle_mid_us = (max(s_mid, s_mid_v) - 3.6u)*1e6
let settle_us = max(max(settle_lo_us, settle_hi_us), settle_mid_us)
print settle_lo_us settle_hi_us settle_mid_us settle_us

* preset buffer supply current while on
meas tran i_total_on avg i(vdd) from=1.2u to=1.55u
meas tran i_total_off avg i(vdd) from=4.7u to=4.78u
let preset_on_ua = (i_total_off - i_total_on)*1e6
print preset_on_ua

* rc timer count against the 20 ns reference, and the cs code that follows
meas tran t_start when v(rc_start)=$&half rise=1
meas tran t_done when v(rc_done)=$&half rise=1
let rc_tau_us = (t_done - t_start)*1e6
let rc_count = ceil((t_done - t_start)/20n)
let rc_cs = (rc_count le 28) + (rc_count le 31) + (rc_count le 34) + (rc_count le 38) + (rc_count le 43) + (rc_count le 49) + (rc_count le 58)
print rc_tau_us rc_count rc_cs
.endc

.end
