detector: pulsegen, cspd and vi against a ring-shaped 600 MHz source

.include circuits/pulsegen.sp
.include circuits/cspd.sp
.include circuits/vi.sp

.param lag=0 rd=7 cs=1 tp=4 ringamp=1.15 refper=20n
.param tring={1/600e6}

* separate supplies give each block's current
vdd vdd 0 {vdd}
vpg vdd_pg 0 {vdd}
vcs vdd_cs 0 {vdd}
vvi vdd_vi 0 {vdd}
vbias vb 0 {vdd}
icspd vb ib_cspd 5u
ivi vb ib_vi 2u

* reference through 100 ohm, rising at 2 ns and every 20 ns
vref rs 0 pulse(0 {vdd} 1.96n 80p 80p 9.92n {refper})
rref rs ref_in 100

* ring stage 1: trapezoid rounded by the stage's own rc, phase set by lag
vrp rp 0 pulse(0 {ringamp} {1n+lag} 200p 200p {tring/2-200p} {tring})
vrn rn 0 pulse({ringamp} 0 {1n+lag} 200p 200p {tring/2-200p} {tring})
rrp rp vin_p 2k
rrn rn vin_n 2k
crp vin_p 0 40f
crn vin_n 0 40f

* codes
vtp0 tp0 0 {vdd*(tp-2*floor(tp/2))}
vtp1 tp1 0 {vdd*(floor(tp/2)-2*floor(tp/4))}
vtp2 tp2 0 {vdd*floor(tp/4)}
vrd0 rd0 0 {vdd*(rd-2*floor(rd/2))}
vrd1 rd1 0 {vdd*(floor(rd/2)-2*floor(rd/4))}
vrd2 rd2 0 {vdd*(floor(rd/4)-2*floor(rd/8))}
vrd3 rd3 0 {vdd*floor(rd/8)}
vcs0 cs0 0 {vdd*(cs-2*floor(cs/2))}
vcs1 cs1 0 {vdd*floor(cs/2)}
vtrack track 0 {vdd}
vout out 0 1.15

xpg vdd_pg 0 ref_in tp0 tp1 tp2 0 0 0 0 0 0 ref_clk p pb pulsegen
cclk ref_clk 0 30f
xcs vdd_cs 0 p pb vin_p vin_n vs_p vs_n ib_cspd rd0 rd1 rd2 rd3 0 cs0 cs1 0 cspd
xvi vdd_vi 0 vs_p vs_n out ib_vi track 0 0 cs0 cs1 0 vi

.option method=trap
.control
set num_threads=1
let lags = vector(2)
let iouts = vector(2)
let vsdiff = vector(2)
let offs = vector(2)
let tpsteady = vector(2)
let rdc = 0
let n = 0

* corner step as the start-up sequence picks it: k at rd = 7 with cs = 1, then the
* cs code that brings k nearest 0.42 (each step is 15 % of c_s); the reference
* period is stretched so the decay after the window is not cut short
alterparam refper=60n
reset
tran 5p 34n 0 20p
meas tran tpr when v(p)=0.9 rise=1
meas tran tpf when v(p)=0.9 fall=1
let vdrop = v(vdd_cs)-(v(vs_p)+v(vs_n))/2
let t1 = tpf+10n
let t2 = tpf+30n
meas tran v1 find vdrop at=$&t1
meas tran v2 find vdrop at=$&t2
let kprobe = (20n-(tpf-tpr))*ln(v1/v2)/(t2-t1)
let cs_code = floor((kprobe/0.42-1)/0.15+1.5)
if cs_code < 0
  let cs_code = 0
end
if cs_code > 3
  let cs_code = 3
end
print kprobe cs_code
alterparam cs = $&cs_code
alterparam refper=20n

* where the ring crosses against the centre of p with lag = 0
alterparam lag = 0
reset
tran 5p 24n 0 10p
meas tran tpr when v(p)=0.9 rise=1
meas tran tpf when v(p)=0.9 fall=1
let tfrom = (tpr+tpf)/2-0.8n
meas tran tx when v(vin_p)=v(vin_n) rise=1 td=$&tfrom
let lags[0] = (tpr+tpf)/2-tx

* two settled runs near lock; the second steps by the first's error over about
* 0.8 nA/ps, at most 100 ps
while n < 2
  if n = 1
    let step = -iouts[0]/800
    if step > 100p
      let step = 100p
    end
    if step < -100p
      let step = -100p
    end
    let lags[1] = lags[0]+step
  end
  let lagnow = lags[n]
  alterparam lag = $&lagnow
  reset
  tran 5p 402n 0 10p
  meas tran tpr when v(p)=0.9 rise=20
  meas tran tpf when v(p)=0.9 fall=20
  let tfrom = (tpr+tpf)/2-0.8n
  meas tran tx when v(vin_p)=v(vin_n) rise=1 td=$&tfrom
  let vdif = v(vs_p)-v(vs_n)
  meas tran iavg avg i(vout) from=362n to=402n
  meas tran vsavg avg vdif from=382n to=402n
  let iouts[n] = iavg
  let vsdiff[n] = vsavg
  let offs[n] = tx-(tpr+tpf)/2
  let n = n + 1
end
print offs iouts vsdiff

* lock point by interpolation, gain from the same two runs
let offset_ps = (offs[0]-iouts[0]*(offs[1]-offs[0])/(iouts[1]-iouts[0]))*1e12
let kpd_v_per_rad = (vsdiff[1]-vsdiff[0])/((offs[1]-offs[0])*2*pi*600e6)
let tp_ns = (tpf-tpr)*1e9
let tpsteady[0] = tpf-tpr
meas tran ipg avg i(vpg) from=382n to=402n
meas tran ics avg i(vcs) from=382n to=402n
meas tran ivi avg i(vvi) from=382n to=402n
let i_pulsegen_ua = -ipg*1e6
let i_cspd_ua = -ics*1e6
let i_vi_ua = -ivi*1e6
print offset_ps kpd_v_per_rad tp_ns i_pulsegen_ua i_cspd_ua i_vi_ua

* k at every rd code from the decay after one window, read late enough that
* the bypassed segments have settled
alterparam refper=60n
while rdc < 16
  alterparam rd = $&rdc
  reset
  tran 5p 34n 0 20p
  meas tran tpf when v(p)=0.9 fall=1
  let vdrop = v(vdd_cs)-(v(vs_p)+v(vs_n))/2
  let t1 = tpf+10n
  let t2 = tpf+30n
  meas tran v1 find vdrop at=$&t1
  meas tran v2 find vdrop at=$&t2
  let k = (20n-tpsteady[0])*ln(v1/v2)/(t2-t1)
  print k
  let rdc = rdc + 1
end
.endc
.end
