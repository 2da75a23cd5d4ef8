vi_ac: v/i converter transfer into the loop filter, lead zero against a replica of the detector's r and c

.include circuits/vi.sp
.include circuits/cspd.sp
.include circuits/rccal.sp

.param cs=3 acd=1 acc=0 cmdrop=0.15 rd=12 dcs=3 cload=33f rcgo=0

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
rf filt fc 9.71k
cf1 fc 0 150p
cf2 filt 0 0.4p
lhold filt hold 1e9
vhold hold 0 {0.5*vdd}

vtrack track 0 {vdd}
vcs0 cs0 0 {vdd*(cs-2*floor(cs/2))}
vcs1 cs1 0 {vdd*(floor(cs/2)-2*floor(cs/4))}
vcs2 cs2 0 {vdd*floor(cs/4)}

xvi vdd 0 vs_p vs_n out ib track 0 0 cs0 cs1 cs2 rd3 rd4 vi

* Replica of the detector's r_d and c_s units: the res_high_po and mim that the detector
* uses, so their product follows the detector pole over the corner.
vrr rr 0 1
xrr rr 0 0 sky130_fd_pr__res_high_po w=0.69 l=126.27
vrc rc 0 dc 0 ac 1
xrc rc 0 sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86

* RC timer, for the cs code that the logic takes at this corner
irc vdd i_rc 1u
vrcs rcs_src 0 pwl(0 0 0.2u 0 0.2001u {vdd*rcgo})
rrcs rcs_src rc_start 1k
xrc vdd 0 i_rc rc_start rc_done rccal

* The detector idle (window closed), for its own r_d*c_s at each rd code and the corner's cs
* code: an ac current into ds_p, with the V/I converter's input capacitance as its load.
icspd vdd i_cspd 5u
vdin din 0 {0.75*vdd}
xcs vdd 0 0 vdd din din ds_p ds_n i_cspd rd0 rd1 rd2 rd3 rd4 dcs0 dcs1 dcs2 cspd
vrd0 rd0 0 {vdd*(rd-2*floor(rd/2))}
vrd1 rd1 0 {vdd*(floor(rd/2)-2*floor(rd/4))}
vrd2 rd2 0 {vdd*(floor(rd/4)-2*floor(rd/8))}
vrd3 rd3 0 {vdd*(floor(rd/8)-2*floor(rd/16))}
vrd4 rd4 0 {vdd*floor(rd/16)}
vdcs0 dcs0 0 {vdd*(dcs-2*floor(dcs/2))}
vdcs1 dcs1 0 {vdd*(floor(dcs/2)-2*floor(dcs/4))}
vdcs2 dcs2 0 {vdd*floor(dcs/4)}
cld_p ds_p 0 {cload}
cld_n ds_n 0 {cload}
iinj 0 ds_p dc 0 ac 1

* known pole for the detector measurement: 100 kohm and 460 ff, 46 ns
ikc 0 kc dc 0 ac 1
rkc kc 0 100k
ckc kc 0 460f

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
set s_vdd = $&v(vdd)
set s_rrep = $&rrep

* one point for the replica capacitor
ac lin 1 1meg 1meg
let crep = imag(-i(vrc))/(2*pi*1e6)
let rc_rep_ns = $s_rrep*crep*1e9
set s_rcrep = $&rc_rep_ns
print rc_rep_ns

* rc timer count and cs code exactly as the logic takes them
alterparam rcgo=1
reset
tran 2n 1.3u 0 5n
meas tran t_start when v(rc_start)=0.9 rise=1
meas tran t_done when v(rc_done)=0.9 rise=1
let rc_count = ceil((t_done-t_start)/20n)
let cs_code = 0
if rc_count <= 58
  let cs_code = 1
end
if rc_count <= 49
  let cs_code = 2
end
if rc_count <= 43
  let cs_code = 3
end
if rc_count <= 38
  let cs_code = 4
end
if rc_count <= 34
  let cs_code = 5
end
if rc_count <= 31
  let cs_code = 6
end
if rc_count <= 28
  let cs_code = 7
end
set s_cscode = $&cs_code
print rc_count cs_code
alterparam rcgo=0

* Replica product at tt in this bench, the reference for the tracking figure.
let rc_rep_tt_ns = 38.92
let target_tau_ns = 45.5*$s_rcrep/rc_rep_tt_ns
set s_target = $&target_tau_ns

* Runs 0 to 7 take every cs code at rd code 12, where the replica's 45.5 ns holds. Runs 8 and 9
* repeat the corner's cs code with the zero steps in, at rd codes 16 and 24.
set s_worst = 0
foreach run 0 1 2 3 4 5 6 7 8 9
  let runcs = $run
  let runrd = 12
  if $run >= 8
    let runcs = $s_cscode
    let runrd = 16 + 8*($run - 8)
  end
  set code = $&runcs
  set rdrun = $&runrd
  alterparam cs=$code
  alterparam rd=$rdrun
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
  if $run >= 8
    set s_ztau_rd$rdrun = $&tau_ns
  else
    let err = (tau_ns*(0.64+0.12*3)/(0.64+0.12*$code))/$s_target - 1
    if abs(err) > abs(worst)
      let worst = err
    end
    set s_worst = $&worst
    set zero_cs$code = $&zero
    if $code = $s_cscode
      set s_ztau = $&tau_ns
    end
    set pole1_cs$code = $&p1
  end
  if $run = 3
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
let zero_replica_error_pct = $s_worst*100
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
let zero_step_rd16_pct = ($s_ztau_rd16/$s_ztau - 1)*100
let zero_step_rd24_pct = ($s_ztau_rd24/$s_ztau - 1)*100
alterparam rd=12
print zero_hz pole1_hz pole2_hz pole_zeta zero_tau_ns zero_replica_error_pct fit_err_pct
print zero_hz_cs0 zero_hz_cs1 zero_hz_cs2 zero_hz_cs3 zero_hz_cs4 zero_hz_cs5 zero_hz_cs6 zero_hz_cs7
print pole1_hz_cs0 pole1_hz_cs1 pole1_hz_cs2 pole1_hz_cs4 pole1_hz_cs5 pole1_hz_cs6 pole1_hz_cs7
print zero_step_rd16_pct zero_step_rd24_pct

* The detector's own r_d*c_s at every rd code, at the corner's cs code, loaded by the V/I
* converter's input capacitance at that code: the -45 degree point of the impedance at ds_p.
* The trim's choice of rd depends on N and the band, which no deck knows, so every code is
* taken. The lead zero at that cs code and with that code's steps is judged against each.
alterparam cs=$s_cscode
alterparam dcs=$s_cscode
reset
ac lin 1 3.5meg 3.5meg
let iin = (v(ep)-v(vs_p))/100k - j(2*pi*3.5e6*300e-15)*v(vs_p)
let cin_cs = imag(iin/v(vs_p))/(2*pi*3.5e6)
set s_cin = $&cin_cs
alterparam cload=$s_cin
reset
set s_derr = 0
set s_tdmin = 1e9
set s_tdmax = 0
set s_kerr = 0
foreach rdc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bitv = $s_vdd*($rdc - 2*floor($rdc/2))
  alter vrd0 dc = $&bitv
  let bitv = $s_vdd*(floor($rdc/2) - 2*floor($rdc/4))
  alter vrd1 dc = $&bitv
  let bitv = $s_vdd*(floor($rdc/4) - 2*floor($rdc/8))
  alter vrd2 dc = $&bitv
  let bitv = $s_vdd*(floor($rdc/8) - 2*floor($rdc/16))
  alter vrd3 dc = $&bitv
  let bitv = $s_vdd*floor($rdc/16)
  alter vrd4 dc = $&bitv
  ac dec 40 1meg 10meg
  let zph = cph(v(ds_p))
  meas ac f45 when zph=-0.785398 cross=1
  let td_ns = 1e9/(2*pi*f45)
  let ztau = $s_ztau
  if $rdc >= 16
    let ztau = $s_ztau_rd16
  end
  if $rdc >= 24
    let ztau = $s_ztau_rd24
  end
  let derr = ztau/td_ns - 1
  if abs(derr) > abs($s_derr)
    set s_derr = $&derr
  end
  if td_ns < $s_tdmin
    set s_tdmin = $&td_ns
  end
  if td_ns > $s_tdmax
    set s_tdmax = $&td_ns
  end
  if $rdc = 12
    set s_td12 = $&td_ns
  end
  let kph = cph(v(kc))
  meas ac fk45 when kph=-0.785398 cross=1
  let kerr = abs(1e9/(2*pi*fk45)/46 - 1)
  if kerr > $s_kerr
    set s_kerr = $&kerr
  end
  set td_rd$rdc = $&td_ns
end
* the same measurement on the known pole must come within 1 %, or the figure fails
let tau_check_pct = $s_kerr*100
let zero_error_pct = $s_derr*100
if tau_check_pct > 1
  let zero_error_pct = 100
end
let detector_tau_min_ns = $s_tdmin
let detector_tau_max_ns = $s_tdmax
let detector_tau_rd12_ns = $s_td12
let cin_corner_ff = $s_cin*1e15
let zero_tau_corner = $s_ztau
let zero_tau_corner_rd16 = $s_ztau_rd16
let zero_tau_corner_rd24 = $s_ztau_rd24
print zero_error_pct tau_check_pct zero_tau_corner zero_tau_corner_rd16 zero_tau_corner_rd24 detector_tau_min_ns detector_tau_max_ns detector_tau_rd12_ns cin_corner_ff
echo "detector tau by rd code, ns: $td_rd0 $td_rd1 $td_rd2 $td_rd3 $td_rd4 $td_rd5 $td_rd6 $td_rd7 $td_rd8 $td_rd9 $td_rd10 $td_rd11 $td_rd12 $td_rd13 $td_rd14 $td_rd15 $td_rd16 $td_rd17 $td_rd18 $td_rd19 $td_rd20 $td_rd21 $td_rd22 $td_rd23 $td_rd24 $td_rd25 $td_rd26 $td_rd27 $td_rd28 $td_rd29 $td_rd30 $td_rd31"
alterparam cload=33f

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
