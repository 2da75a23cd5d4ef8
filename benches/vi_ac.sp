vi_ac: v/i converter transfer into the loop filter, lead zero against a replica of the detector's r and c

.include circuits/vi.sp

.param cs=3 acd=1 acc=0 cmdrop=0.15

vdd vdd 0 {vdd}
vbias vb 0 {vdd}
iib vb ib 2u

* inputs through a detector-like source, 100 kohm and 300 ff to vdd, driven
* differentially (acd) or in common mode (acc)
vp ep 0 dc {vdd-cmdrop} ac {acd/2+acc}
vn en 0 dc {vdd-cmdrop} ac {acc-acd/2}
rp ep vs_p 100k
rn en vs_n 100k
cp vs_p vdd 300f
cn vs_n vdd 300f

* loop filter; the inductor only holds the dc level at mid-window
vmeas out filt 0
rf filt fc 12.5k
cf1 fc 0 150p
cf2 filt 0 0.4p
lhold filt hold 1e9
vhold hold 0 {0.643*vdd}

vtrack track 0 {vdd}
vcs0 cs0 0 {vdd*(cs-2*floor(cs/2))}
vcs1 cs1 0 {vdd*(floor(cs/2)-2*floor(cs/4))}
vcs2 cs2 0 {vdd*floor(cs/4)}

xvi vdd 0 vs_p vs_n out ib track 0 0 cs0 cs1 cs2 vi

* Replica of the detector's r_d and c_s units: the res_high_po and mim that the detector
* uses, so their product follows the detector pole over the corner.
vrr rr 0 1
xrr rr 0 0 sky130_fd_pr__res_high_po w=0.69 l=126.27
vrc rc 0 dc 0 ac 1
xrc rc 0 sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86

* Known transfer for the fit: 1 uA/V, zero at 3.5 MHz, poles at 25 and 60 MHz.
vk k0 0 dc 0 ac 1
rkz k0 kz 1meg
ckz k0 kz 45.473f
vkz kz 0 0
fk1 0 k1 vkz 1
rk1 k1 0 1k
ck1 k1 0 6.3662p
gk2 0 k2 k1 0 1m
rk2 k2 0 1k
ck2 k2 0 2.6526p

.control
set num_threads=1

* The fit: g(s) = (b0 + b1*s)/(1 + a1*s + a2*s^2), s = j*f/10 MHz, linear least squares
* on g times the denominator, reweighted by the last denominator (Sanathanan-Koerner), over
* 1 kHz to 30 MHz. When the two poles come out as a complex pair, pole1_hz and pole2_hz are
* both its magnitude and pole_zeta is its damping (above 1 for two real poles).

* dc and replica
op
let rrep = 1/(-i(vrr))
set s_rrep = $&rrep

* one point for the replica capacitor
ac lin 1 1meg 1meg
let crep = imag(-i(vrc))/(2*pi*1e6)
let rc_rep_ns = $s_rrep*crep*1e9
set s_rcrep = $&rc_rep_ns
print rc_rep_ns

* Replica product at tt in this bench, the reference for the tracking figure.
let rc_rep_tt_ns = 38.92
let target_tau_ns = 45.5*$s_rcrep/rc_rep_tt_ns
set s_target = $&target_tau_ns

set s_worst = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam cs=$code
  reset
  ac dec 20 1k 30meg
  let worst = $s_worst
  let g = i(vmeas)/(v(vs_p)-v(vs_n))
  let fx = real(g)*1e6
  let fy = imag(g)*1e6
  let fo = real(frequency)/1e7
  let fw = 1+0*fo
  let k = 0
  while k < 6
    let m11 = mean(fw)
    let m13 = mean(fw*fo*fy)
    let m14 = mean(fw*fo*fo*fx)
    let m22 = mean(fw*fo*fo)
    let m23 = -mean(fw*fo*fo*fx)
    let m24 = mean(fw*fo*fo*fo*fy)
    let m33 = mean(fw*fo*fo*(fx*fx+fy*fy))
    let m44 = mean(fw*fo*fo*fo*fo*(fx*fx+fy*fy))
    let r1 = mean(fw*fx)
    let r2 = mean(fw*fo*fy)
    let r4 = mean(fw*fo*fo*(fx*fx+fy*fy))
    * eliminate b0 (row 1) and b1 (row 2) from rows 3 and 4
    let n33 = m33 - m13*m13/m11 - m23*m23/m22
    let n34 = 0 - m13*m14/m11 - m23*m24/m22
    let n44 = m44 - m14*m14/m11 - m24*m24/m22
    let q3 = 0 - m13*r1/m11 - m23*r2/m22
    let q4 = r4 - m14*r1/m11 - m24*r2/m22
    let det = n33*n44 - n34*n34
    let fa1 = (q3*n44 - n34*q4)/det
    let fa2 = (n33*q4 - n34*q3)/det
    let fb0 = (r1 - m13*fa1 - m14*fa2)/m11
    let fb1 = (r2 - m23*fa1 - m24*fa2)/m22
    let fw = 1/((1-fa2*fo*fo)^2 + (fa1*fo)^2)
    let k = k + 1
  end
  let zero = fb0/fb1*1e7
  let disc = fa1*fa1 - 4*fa2
  if disc >= 0
    let p1 = (fa1 - sqrt(disc))/(2*fa2)*1e7
    let p2 = (fa1 + sqrt(disc))/(2*fa2)*1e7
  else
    let p1 = 1e7/sqrt(fa2)
    let p2 = p1
  end
  let tau_ns = 1e9/(2*pi*zero)
  let err = (tau_ns*(0.64+0.12*3)/(0.64+0.12*$code))/$s_target - 1
  if abs(err) > abs(worst)
    let worst = err
  end
  set s_worst = $&worst
  set zero_cs$code = $&zero
  set pole1_cs$code = $&p1
  if $code = 3
    let model = (fb0 + fb1*j(fo))/(1 + fa1*j(fo) - fa2*fo*fo)
    let fit_err = vecmax(mag(model/(fx + j(fy)) - 1))*100
    set s_fiterr = $&fit_err
    set s_tau = $&tau_ns
    set s_p2 = $&p2
    let zeta = fa1/(2*sqrt(fa2))
    set s_zeta = $&zeta
  end
end

let zero_hz = $zero_cs3
let pole1_hz = $pole1_cs3
let pole2_hz = $s_p2
let pole_zeta = $s_zeta
let zero_tau_ns = $s_tau
let zero_error_pct = $s_worst*100
let fit_err_pct = $s_fiterr
let zero_hz_cs0 = $zero_cs0
let zero_hz_cs1 = $zero_cs1
let zero_hz_cs2 = $zero_cs2
let zero_hz_cs3 = $zero_cs3
let zero_hz_cs4 = $zero_cs4
let zero_hz_cs5 = $zero_cs5
let zero_hz_cs6 = $zero_cs6
let zero_hz_cs7 = $zero_cs7
let pole1_hz_cs0 = $pole1_cs0
let pole1_hz_cs1 = $pole1_cs1
let pole1_hz_cs2 = $pole1_cs2
let pole1_hz_cs4 = $pole1_cs4
let pole1_hz_cs5 = $pole1_cs5
let pole1_hz_cs6 = $pole1_cs6
let pole1_hz_cs7 = $pole1_cs7
print zero_hz pole1_hz pole2_hz pole_zeta zero_tau_ns zero_error_pct fit_err_pct
print zero_hz_cs0 zero_hz_cs1 zero_hz_cs2 zero_hz_cs3 zero_hz_cs4 zero_hz_cs5 zero_hz_cs6 zero_hz_cs7
print pole1_hz_cs0 pole1_hz_cs1 pole1_hz_cs2 pole1_hz_cs4 pole1_hz_cs5 pole1_hz_cs6 pole1_hz_cs7

* the same fit on the known transfer
alterparam cs=3
reset
ac dec 20 1k 30meg
let g = v(k2)/v(k0)*1e-3
let fx = real(g)*1e6
let fy = imag(g)*1e6
let fo = real(frequency)/1e7
let fw = 1+0*fo
let k = 0
while k < 6
  let m11 = mean(fw)
  let m13 = mean(fw*fo*fy)
  let m14 = mean(fw*fo*fo*fx)
  let m22 = mean(fw*fo*fo)
  let m23 = -mean(fw*fo*fo*fx)
  let m24 = mean(fw*fo*fo*fo*fy)
  let m33 = mean(fw*fo*fo*(fx*fx+fy*fy))
  let m44 = mean(fw*fo*fo*fo*fo*(fx*fx+fy*fy))
  let r1 = mean(fw*fx)
  let r2 = mean(fw*fo*fy)
  let r4 = mean(fw*fo*fo*(fx*fx+fy*fy))
  let n33 = m33 - m13*m13/m11 - m23*m23/m22
  let n34 = 0 - m13*m14/m11 - m23*m24/m22
  let n44 = m44 - m14*m14/m11 - m24*m24/m22
  let q3 = 0 - m13*r1/m11 - m23*r2/m22
  let q4 = r4 - m14*r1/m11 - m24*r2/m22
  let det = n33*n44 - n34*n34
  let fa1 = (q3*n44 - n34*q4)/det
  let fa2 = (n33*q4 - n34*q3)/det
  let fb0 = (r1 - m13*fa1 - m14*fa2)/m11
  let fb1 = (r2 - m23*fa1 - m24*fa2)/m22
  let fw = 1/((1-fa2*fo*fo)^2 + (fa1*fo)^2)
  let k = k + 1
end
let kdisc = fa1*fa1 - 4*fa2
let kz = fb0/fb1*1e7
let kp1 = (fa1 - sqrt(kdisc))/(2*fa2)*1e7
let kp2 = (fa1 + sqrt(kdisc))/(2*fa2)*1e7
let fit_check_pct = 100*abs(kz/3.5e6-1)
if abs(kp1/25e6-1)*100 > fit_check_pct
  let fit_check_pct = 100*abs(kp1/25e6-1)
end
if abs(kp2/60e6-1)*100 > fit_check_pct
  let fit_check_pct = 100*abs(kp2/60e6-1)
end
print fit_check_pct

* single points at cs = 3: dc transconductance, the other poles' phase at the loop's
* unity-gain frequency, and the input capacitance of one pin in differential drive
ac lin 1 1k 1k
let gvi_a_per_v = real(i(vmeas)/(v(vs_p)-v(vs_n)))
print gvi_a_per_v
ac lin 1 1.45meg 1.45meg
let g = i(vmeas)/(v(vs_p)-v(vs_n))
let excess_deg_1p45mhz = (ph(g) - atan(1.45e6/$zero_cs3))*180/pi
print excess_deg_1p45mhz
ac lin 1 3.5meg 3.5meg
let iin = (v(ep)-v(vs_p))/100k - j(2*pi*3.5e6*300e-15)*v(vs_p)
let cin_ff = imag(iin/v(vs_p))/(2*pi*3.5e6)*1e15
print cin_ff

* common mode at the reference frequency
alterparam acd=0
alterparam acc=1
reset
ac lin 1 50meg 50meg
let cm_ua_per_v_50mhz = mag(i(vmeas)/((v(vs_p)+v(vs_n))/2))*1e6
print cm_ua_per_v_50mhz
.endc
.end
