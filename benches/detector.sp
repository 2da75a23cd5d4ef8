detector: pulsegen, cspd and vi against a ring-shaped source at 12 times 50 MHz, cs from the rc timer

.include circuits/bias.sp
.include circuits/rccal.sp
.include circuits/ldo.sp
.include circuits/ring.sp
.include circuits/pulsegen.sp
.include circuits/cspd.sp
.include circuits/vi.sp

* Every stimulus below is set from the control section with alter, so that no run reloads the deck.

* separate supplies give each block's current
vdd vdd 0 {vdd}
vpg vdd_pg 0 {vdd}
vcs vdd_cs 0 {vdd}
vvi vdd_vi 0 {vdd}

* bias block, its unused outputs into diode loads
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
xwin_load i_win i_win 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_load i_pre i_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rc timer, started at 0.2 us, rc_done into a synchroniser flop
vrc rc_src 0 pwl(0 0 0.2u 0 0.2001u 0)
rrc rc_src rc_start 1k
xrc vdd 0 i_rc rc_start rc_done rccal
crc rc_done 0 5f

* control voltage through the filter's resistor, band code through 1 kohm
vset vset 0 0.896
rset vset vctrl 9.71k
cset vctrl 0 0.4p
vb0 bset0 0 0
vb1 bset1 0 0
vb2 bset2 0 0
vb3 bset3 0 0
rb0 bset0 band0 1k
rb1 bset1 band1 1k
rb2 bset2 band2 1k
rb3 bset3 band3 1k

* regulated ring with its detector and buffer loads, powered only for the band search
vldo ldo_src 0 0
rldo ldo_src ldo_en 1k
xldo vdd 0 ldo_en vctrl vreg i_ldo ldo
xring vreg 0 band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring
xdet0 det_d ph1 det_s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1 det_d phb1 det_s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet_s det_s 0 0.5
vdet_d det_d 0 {vdd-0.25}
xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up kick into stage 0
ikick 0 ph0 pwl(0 0 1 0)

* reference through 100 ohm, rising at 3 ns of each period in the offset run. Until the detector
* runs it waits 1 s, because a pulse of zero amplitude still puts a breakpoint at every corner.
vref rs 0 pulse(0 0 1 80p 80p 9.92n 20n)
rref rs ref_in 100

* ring stage 1: trapezoid rounded by the stage's own rc, swinging only around each window in the
* offset run
vrp rp 0 pwl(0 0 1 0) r=0
vrn rn 0 pwl(0 0 1 0) r=0
rrp rp vin_p 2k
rrn rn vin_n 2k
crp vin_p 0 40f
crn vin_n 0 40f

* codes
vtp0 tp0 0 0
vtp1 tp1 0 0
vtp2 tp2 0 {vdd}
vrd0 rd0 0 0
vrd1 rd1 0 0
vrd2 rd2 0 0
vrd3 rd3 0 0
vrd4 rd4 0 0
vcs0 cs0 0 0
vcs1 cs1 0 0
vcs2 cs2 0 0
vtrack track 0 {vdd}
vout out 0 0.896

xpg vdd_pg 0 ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl i_pg ref_clk p pb pulsegen
cclk ref_clk 0 30f
xcs vdd_cs 0 p pb vin_p vin_n vs_p vs_n i_cspd rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 cspd
xvi vdd_vi 0 vs_p vs_n out i_vi track 0 0 cs0 cs1 cs2 rd3 rd4 vi

* Breakpoints every 50 ps around p, switched on for the first window of the offset run and for
* the windows it reads, hold the time step near 10 ps where the charge is sampled. Switched off,
* it repeats every 1 s.
vmark mark 0 pwl(0 0 1 0) r=0
rmark mark 0 1meg

* replicas of r_t and of r_d at code 12, for i_t and i_t*r_d at this corner
vrt rt_top 0 1
xrt_rep rt_top 0 0 cspd_rt
vrdr rd_top 0 1
xrd_rep rd_top rd_m 0 cspd_r20
xrd_rep2 rd_m rd_n 0 cspd_r8
xrd_rep3 rd_n 0 0 cspd_r4

* a mismatch sample needs only the offset, so it skips the supply currents and the k sweep
.csparam mismatch={MC_MM_SWITCH}

* Every operating point of this deck fails the direct Newton attempt and is found by gmin
* stepping, so noopiter skips that attempt with the same result.
.option method=trap klu noopiter
.control
set num_threads=1
option noinit
* only what the measures read
save v(vdd) v(xcs.st) i(vrt) i(vrdr) v(rc_start) v(rc_done) v(ph3) v(phb3) v(vreg) v(p) v(vin_p) v(vin_n) v(vs_p) v(vs_n) v(vdd_cs) i(vout) i(vpg) i(vcs) i(vvi)

* loop scalars live in the constant plot, so each new tran plot still sees them
let fband = vector(16)*0
let nnow = 12
let ring_stop = 16n
let ring_from = 10n
let ring_step = 60p
let skip_below = 0.98
let tring = 1/(nnow*50e6)
let lags = vector(2)
let iouts = vector(2)
let offs = vector(2)
let kick_on = vector(10)*0
let kick_off = vector(4)*0
let vddv = 0
let vmid = 0
let rc_count = 0
let cs_code = 0
let code = 0
let ftarget = 0
let band = 0
let above = 0
let below = 0
let guess = 0
let trial = 0
let vswing = 0
let vreg_gain = 1
let v1 = 0
let f1 = 0
let v2 = 0
let f2 = 0
let v3 = 0
let bitv = 0
let lagnow = 0
let step = 0
let n = 0
let m = 0
let rdc = 0
let tdis = 0
let tau12 = 0
let k = 0
let i_tail_ua = 0
let itrd_v = 0
let nfirst = 10 - 2*mismatch
let nsecond = 3
let step_max = 500p
let mark_from = 2.9n
let mark_to = 7.3n
let mark_step = 50p
let nmarks = floor((mark_to - mark_from)/mark_step + 0.5) + 1
let mark_lead = 200p
let mark_lag = 300p
let marks_s = vector(2)
let marks_off = vector(4)*0
let burst_end = 8n
let burst_from = 0.8n
let nburst = 0
let ring_p = vector(2)
let ring_n = vector(2)
let seg = 0
let tstop = 0
let tstop_all = 0
let nmeas = 0
let pw = 0
let td = 0
let tb = 0
let t1 = 0
let t2 = 0

* start-up kick
let marks_off[2] = 1
let kick_on[2] = 0.2n
let kick_on[4] = 0.3n
let kick_on[5] = 200u
let kick_on[6] = 0.5n
let kick_on[7] = 200u
let kick_on[8] = 0.6n
let kick_off[2] = 1

* r_t and r_d replicas, and the tail current at the operating point
op
let vddv = v(vdd)
* mid-window is the window ladder's tap_mid, 0.4978 of vdd
let vmid = 0.4978*vddv
let rt_ohm = -1/i(vrt)
let rd12_ohm = -1/i(vrdr)
let i_tail_ua = v(xcs.st)/rt_ohm*1e6
let itrd_v = i_tail_ua*1e-6*rd12_ohm
print i_tail_ua itrd_v

* rc timer with the rest quiet; count and cs exactly as the logic takes them
alter @vrc[pwl] = [ 0 0 0.2u 0 0.2001u $&vddv ]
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
print rc_count cs_code
alter @vrc[pwl] = [ 0 0 0.2u 0 0.2001u 0 ]
let bitv = vddv*(cs_code - 2*floor(cs_code/2))
alter vcs0 dc = $&bitv
let bitv = vddv*(floor(cs_code/2) - 2*floor(cs_code/4))
alter vcs1 dc = $&bitv
let bitv = vddv*floor(cs_code/4)
alter vcs2 dc = $&bitv

* rd code 12 for the detector runs
let code = 12
let bitv = vddv*(code - 2*floor(code/2))
alter vrd0 dc = $&bitv
let bitv = vddv*(floor(code/2) - 2*floor(code/4))
alter vrd1 dc = $&bitv
let bitv = vddv*(floor(code/4) - 2*floor(code/8))
alter vrd2 dc = $&bitv
let bitv = vddv*(floor(code/8) - 2*floor(code/16))
alter vrd3 dc = $&bitv
let bitv = vddv*floor(code/16)
alter vrd4 dc = $&bitv

* Band and vctrl for N = 12: the highest band that reaches 600 MHz at mid-window, then vctrl by
* one secant step, each from a 16 ns run measured from 10 ns. The band search guesses from the
* last measured band, taking the period as growing by about 12 % of band 0's per code, starts at
* band 6, counts the band above as too slow without a run when that rule puts it more than 2 %
* below 600 MHz, and stops once the bands on either side of the boundary are measured.
alter vldo dc = $&vddv
alter @ikick[pwl] = kick_on
let ftarget = nnow*50e6
let trial = 6
let above = -1
let below = 16
alter vset dc = $&vmid
while below - above > 1
  if fband[trial] = 0
    let bitv = vddv*(trial - 2*floor(trial/2))
    alter vb0 dc = $&bitv
    let bitv = vddv*(floor(trial/2) - 2*floor(trial/4))
    alter vb1 dc = $&bitv
    let bitv = vddv*(floor(trial/4) - 2*floor(trial/8))
    alter vb2 dc = $&bitv
    let bitv = vddv*floor(trial/8)
    alter vb3 dc = $&bitv
    tran $&ring_step $&ring_stop 0 $&ring_step
    let vd = v(ph3) - v(phb3)
    meas tran tr1 when vd=0 rise=1 td=$&ring_from
    meas tran tr2 when vd=0 rise=2 td=$&ring_from
    meas tran trl when vd=0 rise=last
    let fband[trial] = floor((trl-tr1)/(tr2-tr1)+0.5)/(trl-tr1)
  end
  let guess = floor(((1 + 0.12*trial)*fband[trial]/ftarget - 1)/0.12)
  if fband[trial] >= ftarget
    let above = trial
    if fband[trial]*(1 + 0.12*trial)/(1.12 + 0.12*trial) < skip_below*ftarget
      let below = trial + 1
    end
  else
    let below = trial
  end
  let trial = guess
  if trial < above + 1
    let trial = above + 1
  end
  if trial > below - 1
    let trial = below - 1
  end
end
let band = above
if above < 0
  let band = 0
end
let bitv = vddv*(band - 2*floor(band/2))
alter vb0 dc = $&bitv
let bitv = vddv*(floor(band/2) - 2*floor(band/4))
alter vb1 dc = $&bitv
let bitv = vddv*(floor(band/4) - 2*floor(band/8))
alter vb2 dc = $&bitv
let bitv = vddv*floor(band/8)
alter vb3 dc = $&bitv
if fband[band] = 0
  tran $&ring_step $&ring_stop 0 $&ring_step
  let vd = v(ph3) - v(phb3)
  meas tran tr1 when vd=0 rise=1 td=$&ring_from
  meas tran tr2 when vd=0 rise=2 td=$&ring_from
  meas tran trl when vd=0 rise=last
  let fband[band] = floor((trl-tr1)/(tr2-tr1)+0.5)/(trl-tr1)
end
let v1 = vmid
let f1 = fband[band]
let v2 = vmid - 0.0467
if f1 < ftarget
  let v2 = vmid + 0.0467
end
alter vset dc = $&v2
tran $&ring_step $&ring_stop 0 $&ring_step
let vd = v(ph3) - v(phb3)
meas tran tr1 when vd=0 rise=1 td=$&ring_from
meas tran tr2 when vd=0 rise=2 td=$&ring_from
meas tran trl when vd=0 rise=last
let f2 = floor((trl-tr1)/(tr2-tr1)+0.5)/(trl-tr1)
meas tran vreg_avg avg v(vreg) from=$&ring_from to=$&ring_stop
let vreg_gain = vreg_avg/v2
let v3 = v1 + (ftarget-f1)*(v2-v1)/(f2-f1)
* the ring-shaped source swings to vreg, the regulator's gain times vctrl
let vswing = v3*vreg_gain
echo "N 12 band $&band vctrl $&v3 V"
alter vldo dc = 0
alter @ikick[pwl] = kick_off
alter @vref[pulse] = [ 0 $&vddv 2.96n 80p 80p 9.92n 20n ]
alter vset dc = $&v3

* The offset comes from one transient in three segments joined by stop, alter and resume, in
* the corner runs as in a mismatch sample. The ring-shaped source starts at lag 0, moves after the
* first window to the crossing at the centre of p, and after window nfirst by the current over
* about 0.44 nA/ps, near the zero of the output current. The offset is the zero of the line
* through the last windows of the second and third segments. The corner runs read windows 10
* and 13, once the pulse generator's window has settled (at ss its centre moves by 39 ps over
* windows 6 to 9 and by 4 ps over windows 10 to 13). A mismatch sample at tt reads windows 8 and
* 11, about 1 ps from windows 10 and 13, a sixth of the sample spread. Windows 1 and nfirst on
* get the breakpoint train, because the charge sampled without it leaves the output current a few
* nA off in the windows that remember it.
let pw = tring/2 - 200p

* Breakpoint train over the first window. A source altered during a pause takes up its new
* corners only after the next corner it had pending, so each source here has a corner just after
* every stop.
let marks_s = vector(8 + 2*nmarks)*0
let n = 0
while n < nmarks
  let marks_s[2 + 2*n] = mark_from + n*mark_step
  let marks_s[3 + 2*n] = 1m*(n - 2*floor(n/2))
  let n = n + 1
end
let marks_s[2 + 2*nmarks] = 8.3n
let marks_s[4 + 2*nmarks] = 1
let marks_s[6 + 2*nmarks] = 2
alter @vmark[pwl] = marks_s

* Each segment stops just after a reference period ends, where the ring-shaped source rests.
let tstop_all = (nfirst + nsecond)*20n + 50p
let seg = 0
while seg < 3
  if seg = 0
    let lagnow = 0
    let tstop = 8n
    let nmeas = 1
  end
  if seg = 1
    let lagnow = lags[0]
    let tstop = nfirst*20n + 50p
    let nmeas = nfirst
  end
  if seg = 2
    let lagnow = lags[0] + step
    let tstop = tstop_all
    let nmeas = nfirst + nsecond
  end

  * The source swings from the mid of a rising edge of rp at least burst_from into the period
  * until the mid of one after burst_end, and rests at mid-swing between, so that its corners
  * cut the time step only near the window. Its two sides stay complementary, which keeps the
  * pair's common mode where the swinging source holds it.
  let td = 1n + lagnow
  let td = td - tring*floor(td/tring)
  let tb = td + 100p
  if tb < burst_from
    let tb = tb + tring
  end
  let nburst = ceil((burst_end - tb)/tring)
  let ring_p = vector(10 + 8*nburst)
  let ring_p[0] = 0
  let ring_p[1] = vswing/2
  let ring_p[2] = 0.3n
  let ring_p[3] = vswing/2
  let ring_p[4] = tb
  let ring_p[5] = vswing/2
  let n = 0
  while n < nburst
    let ring_p[6 + 8*n] = tb + n*tring + 100p
    let ring_p[7 + 8*n] = vswing
    let ring_p[8 + 8*n] = tb + n*tring + 100p + pw
    let ring_p[9 + 8*n] = vswing
    let ring_p[10 + 8*n] = tb + n*tring + 300p + pw
    let ring_p[11 + 8*n] = 0
    let ring_p[12 + 8*n] = tb + n*tring + 300p + 2*pw
    let ring_p[13 + 8*n] = 0
    let n = n + 1
  end
  let ring_p[6 + 8*nburst] = tb + nburst*tring
  let ring_p[7 + 8*nburst] = vswing/2
  let ring_p[8 + 8*nburst] = 20n
  let ring_p[9 + 8*nburst] = vswing/2
  let ring_n = ring_p
  let n = 0
  while n < 5 + 4*nburst
    let ring_n[2*n + 1] = vswing - ring_p[2*n + 1]
    let n = n + 1
  end
  alter @vrp[pwl] = ring_p
  alter @vrn[pwl] = ring_n

  delete all
  save v(p) v(vin_p) v(vin_n) i(vout) i(vpg) i(vcs) i(vvi)
  if seg < 2
    stop when time > $&tstop
  end
  if seg = 0
    tran 10p $&tstop_all 0 $&step_max
  else
    resume
  end

  meas tran tpr when v(p)=0.9 rise=$&nmeas
  meas tran tpf when v(p)=0.9 fall=$&nmeas
  let tfrom = (tpr+tpf)/2-tring/2
  meas tran tx when v(vin_p)=v(vin_n) rise=1 td=$&tfrom
  if seg = 0
    let lags[0] = (tpr+tpf)/2-tx

    * breakpoint train from window nfirst on, around where p lies in the first window
    let t1 = tpr - mark_lead
    let nmarks = floor((tpf + mark_lag - t1)/mark_step) + 1
    let marks_s = vector(6 + 2*nmarks*(nsecond + 1))*0
    let m = 0
    while m < nsecond + 1
      let n = 0
      while n < nmarks
        let marks_s[2 + 2*nmarks*m + 2*n] = (nfirst - 1 + m)*20n + t1 + n*mark_step
        let marks_s[3 + 2*nmarks*m + 2*n] = 1m*(n - 2*floor(n/2))
        let n = n + 1
      end
      let m = m + 1
    end
    let marks_s[2 + 2*nmarks*(nsecond + 1)] = 1
    let marks_s[4 + 2*nmarks*(nsecond + 1)] = 2
    alter @vmark[pwl] = marks_s
  else
    let t1 = tstop - 20n
    meas tran iavg avg i(vout) from=$&t1 to=$&tstop
    let iouts[seg-1] = iavg
    let offs[seg-1] = tx-(tpr+tpf)/2
  end
  if seg = 1
    let step = -iouts[0]/440
    if step > 100p
      let step = 100p
    end
    if step < -100p
      let step = -100p
    end
    if abs(step) < 20p
      let step = 20p
    end
  end
  let seg = seg + 1
end
* A window that is still moving carries the lag step away with it, and the line then has no
* usable slope. Unless the lag moved by at least a quarter of the step, and in its direction,
* the offset is left unprinted and its row fails.
let tp_ns = (tpf-tpr)*1e9
if (offs[1]-offs[0])*step > 0.25*step*step
  let offset_ps = (offs[0]-iouts[0]*(offs[1]-offs[0])/(iouts[1]-iouts[0]))*1e12
  print offset_ps tp_ns
else
  echo "the window moved with the lag step, no offset"
  print tp_ns
end

if mismatch = 0
  * supply currents over the last window
  meas tran ipg avg i(vpg) from=$&t1 to=$&tstop
  meas tran ics avg i(vcs) from=$&t1 to=$&tstop
  meas tran ivi avg i(vvi) from=$&t1 to=$&tstop
  let i_pulsegen_ua = -ipg*1e6
  let i_cspd_ua = -ics*1e6
  let i_vi_ua = -ivi*1e6
  print i_pulsegen_ua i_cspd_ua i_vi_ua

  * k at every rd code from the common-mode decay after one window, each code from its own
  * operating point, the ring source still and the reference period stretched, read late enough
  * that the bypassed segments have settled. The truncation error sets the step in the decay, so
  * its 1 ns limit moves k by under 1e-4.
  let tdis = 20n - tp_ns*1e-9
  alter @vmark[pwl] = marks_off
  alter @vrp[pwl] = [ 0 0 1 0 ]
  alter @vrn[pwl] = [ 0 0 1 0 ]
  alter @vref[pulse] = [ 0 $&vddv 1.96n 80p 80p 29.92n 60n ]
  delete all
  save v(p) v(vdd_cs) v(vs_p) v(vs_n)
  let rdc = 0
  while rdc < 32
    let bitv = vddv*(rdc - 2*floor(rdc/2))
    alter vrd0 dc = $&bitv
    let bitv = vddv*(floor(rdc/2) - 2*floor(rdc/4))
    alter vrd1 dc = $&bitv
    let bitv = vddv*(floor(rdc/4) - 2*floor(rdc/8))
    alter vrd2 dc = $&bitv
    let bitv = vddv*(floor(rdc/8) - 2*floor(rdc/16))
    alter vrd3 dc = $&bitv
    let bitv = vddv*floor(rdc/16)
    alter vrd4 dc = $&bitv
    tran 20p 37n 0 1n
    meas tran tpf when v(p)=0.9 fall=1
    let vdrop = v(vdd_cs)-(v(vs_p)+v(vs_n))/2
    let t1 = tpf+10n
    let t2 = tpf+30n
    meas tran vd1 find vdrop at=$&t1
    meas tran vd2 find vdrop at=$&t2
    let k = tdis*ln(vd1/vd2)/(t2-t1)
    print k
    if rdc = 12
      let tau12 = (t2-t1)/ln(vd1/vd2)
    end
    let rdc = rdc + 1
  end
  let tau_d_ns = tau12*1e9
  let pole_hz = 1/(2*pi*tau12)
  print tau_d_ns pole_hz
end
.endc
.end
