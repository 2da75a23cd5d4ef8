vi: v/i converter at the detector's common mode, output held at mid-window

.include circuits/vi.sp

.param cmdrop=0.15 vdiff=0 trk=1 up=0 dn=0

vdd vdd 0 {vdd}
vbias vb 0 {vdd}
iib vb ib 2u

* inputs through the detector's output resistance
vp ep 0 {vdd-cmdrop+vdiff/2}
vn en 0 {vdd-cmdrop-vdiff/2}
rp ep vs_p 100k
rn en vs_n 100k

vout out 0 1.15
vtrack track 0 {vdd*trk}
vup steer_up 0 {vdd*up}
vdn steer_dn 0 {vdd*dn}

xvi vdd 0 vs_p vs_n out ib track steer_up steer_dn 0 0 0 vi

.control
set num_threads=1

* tracking, inputs shorted
op
let i_error_na = i(vout)*1e9
let i_supply_ua = -i(vdd)*1e6
print i_error_na i_supply_ua
alterparam cmdrop=0.45
reset
op
let i_error_cm_low_na = i(vout)*1e9
print i_error_cm_low_na

* transconductance from +-10 mV
alterparam cmdrop=0.15
alterparam vdiff=0.01
reset
op
let ip = i(vout)
set ipos = $&ip
alterparam vdiff=-0.01
reset
op
let gvi_ua_per_v = ( $ipos - i(vout) )/0.02*1e6
print gvi_ua_per_v

* track low: each steering current, then neither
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
.endc
.end
