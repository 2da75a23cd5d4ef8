vi: v/i converter at the detector's common mode, output held at mid-window

.include circuits/vi.sp
.include circuits/window.sp

.param cmdrop=0.15 vdiff=0 trk=1 up=0 dn=0 cs=3 vmid=0.5 rd=31

vdd vdd 0 {vdd}
vbias vb 0 {vdd}
iib vb ib 2u

* inputs through the detector's output resistance
vp ep 0 {vdd-cmdrop+vdiff/2}
vn en 0 {vdd-cmdrop-vdiff/2}
rp ep vs_p 100k
rn en vs_n 100k

* out at a fraction of vdd, as the window ladder places mid-window
vout out 0 {vmid*vdd}
vtrack track 0 {vdd*trk}
vup steer_up 0 {vdd*up}
vdn steer_dn 0 {vdd*dn}
vcs0 cs0 0 {vdd*(cs-2*floor(cs/2))}
vcs1 cs1 0 {vdd*(floor(cs/2)-2*floor(cs/4))}
vcs2 cs2 0 {vdd*floor(cs/4)}
* rd at the top code, both zero steps in
vrd3 rd3 0 {vdd*(floor(rd/8)-2*floor(rd/16))}
vrd4 rd4 0 {vdd*floor(rd/16)}

xvi vdd 0 vs_p vs_n out ib track steer_up steer_dn cs0 cs1 cs2 rd3 rd4 vi

* the window block for its ladder, so that the sweep below follows the wide window's taps
vwin vdd_win 0 {vdd}
iwin vdd_win wb 2u
xwin vdd_win 0 wvc wb vdd_win whi wlo wtm wtl wth window
vwvc wvc 0 {vmid*vdd}

.control
set num_threads=1

* tracking, inputs shorted
op
let i_error_na = i(vout)*1e9
let i_supply_ua = -i(vdd)*1e6
let power_uw = (-i(vdd)-i(vbias))*v(vdd)*1e6
print i_error_na i_supply_ua power_uw

* common-mode range, vdd-0.5 v and vdd
alterparam cmdrop=0.5
reset
op
let i_error_cm_low_na = i(vout)*1e9
print i_error_cm_low_na
alterparam cmdrop=0
reset
op
let i_error_cm_high_na = i(vout)*1e9
print i_error_cm_high_na

* ends of the lock window
alterparam cmdrop=0.15
alterparam vmid=0.42
reset
op
let i_error_out_low_na = i(vout)*1e9
print i_error_out_low_na
alterparam vmid=0.5833
reset
op
let i_error_out_high_na = i(vout)*1e9
print i_error_out_high_na
alterparam vmid=0.5

* transconductance from +-10 mV at three common modes
foreach drop 0.15 0.5 0
  alterparam cmdrop=$drop
  alterparam vdiff=0.01
  reset
  op
  let ip = i(vout)
  set ipos = $&ip
  alterparam vdiff=-0.01
  reset
  op
  let g = ( $ipos - i(vout) )/0.02*1e6
  set g_$drop = $&g
end
let gvi_ua_per_v = $g_0.15
let gvi_cm_low_ua_per_v = $g_0.5
let gvi_cm_high_ua_per_v = $g_0
print gvi_ua_per_v gvi_cm_low_ua_per_v gvi_cm_high_ua_per_v

* track low: each steering current, then neither
alterparam cmdrop=0.15
alterparam vdiff=0
alterparam trk=0
alterparam up=1
reset
op
let i_up_ua = i(vout)*1e6
print i_up_ua
alterparam up=0
alterparam dn=1
reset
op
let i_dn_ua = -i(vout)*1e6
print i_dn_ua
alterparam dn=0
reset
op
let i_off_na = i(vout)*1e9
print i_off_na

* Output swept over the wide window, both ends from the ladder, inputs shorted. The
* figure is the largest error; its place is printed as a fraction of vdd.
alterparam trk=1
reset
op
let lo = v(xwin.wide_lo)
let hi = v(xwin.wide_hi)
let span = (hi - lo)/20
set s_lo = $&lo
set s_hi = $&hi
set s_span = $&span
set s_vdd = $&v(vdd)
dc vout $s_lo $s_hi $s_span
let ierr = abs(i(vout))
let i_error_window_na = ierr[0]*1e9
let worst_frac = v(out)[0]/$s_vdd
let k = 1
while k < length(ierr)
  if ierr[k]*1e9 > i_error_window_na
    let i_error_window_na = ierr[k]*1e9
    let worst_frac = v(out)[k]/$s_vdd
  end
  let k = k + 1
end
let wide_lo_frac = $s_lo/$s_vdd
let wide_hi_frac = $s_hi/$s_vdd
let i_error_wide_lo_na = i(vout)[0]*1e9
let i_error_wide_hi_na = i(vout)[length(ierr)-1]*1e9
print wide_lo_frac wide_hi_frac i_error_window_na worst_frac i_error_wide_lo_na i_error_wide_hi_na
.endc
.end
