pulsegen: window width against the ring's half period at N = 10 and 14, tp range, supply current
.include circuits/ldo.sp
.include circuits/ring.sp
.include circuits/pulsegen.sp

.param vc=0.9 b0=0 b1=0 b2=0 b3=0 ringon=1 refon=0 tp=4
.param vstart={9/7*vc}

* supplies; the pulse generator has its own so that its current can be read
vdd vdd 0 {vdd}
vpg vdd_pg 0 {vdd}
ven enable 0 {ringon*vdd}
ren enable en 1k
ildo vdd ib_ldo 10u
ipg vdd ib_pg 2u

* control voltage through the filter resistor, shared by the regulator and the pulse generator
vset vset 0 {vc}
rset vset vctrl 9.71k
cset vctrl 0 0.4p

* band code
vb0 bandset0 0 {b0*vdd}
vb1 bandset1 0 {b1*vdd}
vb2 bandset2 0 {b2*vdd}
vb3 bandset3 0 {b3*vdd}
rb0 bandset0 band0 1k
rb1 bandset1 band1 1k
rb2 bandset2 band2 1k
rb3 bandset3 band3 1k

xldo vdd 0 en vctrl vreg ib_ldo ldo
xring vreg 0 band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring

* detector pair on stage 1, ac coupled onto its gate bias at 3/4 of vdd, with the
* gate-drain capacitors that cancel its tail charge
xdc0 ph1 dgate0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xdc1 phb1 dgate1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xdr0 dgate0 dbias 0 sky130_fd_pr__res_high_po w=0.35 l=500
xdr1 dgate1 dbias 0 sky130_fd_pr__res_high_po w=0.35 l=500
vdbias dbias 0 {0.75*vdd}
xdet0 drain dgate0 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1 drain dgate1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdgd0 drain dgate0 drain 0 sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xdgd1 drain dgate1 drain 0 sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
vsource source 0 0.5
vdrain drain 0 {vdd-0.25}

* output buffer receiver on stage 3
xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the ring starts running: stage 0 disagrees with stage 3, so an edge is already on its way
* and the frequency has settled to 0.01 % by 16 ns
.ic v(ph0)=0 v(phb0)={vstart} v(ph1)={vstart} v(phb1)=0 v(ph2)=0 v(phb2)={vstart} v(ph3)={vstart} v(phb3)=0

* 50 MHz reference through 100 ohm, off while the ring alone is measured
vref refset 0 pulse(0 {refon*vdd} 5n 80p 80p 9.92n 20n)
rref refset ref_in 100

* tp code
vtp0 tp0 0 {vdd*(tp-2*floor(tp/2))}
vtp1 tp1 0 {vdd*(floor(tp/2)-2*floor(tp/4))}
vtp2 tp2 0 {vdd*floor(tp/4)}

xpg vdd_pg 0 ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl ib_pg ref_clk p pb pulsegen

* ref_clk into the logic's clock input
cclk ref_clk 0 30f

* p and pb steer the detector's drains: the four pfets of the charge-sampling detector, with the
* pair's drain current and the load nodes held near their operating point
xm5 dp pb vs_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 dn pb vs_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 dp p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 dn p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
idp dp 0 10u
idn dn 0 10u
vvs vs 0 {vdd-0.3}
rvsp vs vs_p 20k
rvsn vs vs_n 20k
cvsp vs_p 0 1p
cvsn vs_n 0 1p
cw_p p 0 5f
cw_pb pb 0 5f

.control
set num_threads=1
option method=trap
option noinit

* cases 0 and 1: N = 10 and 14 at the corner
let nlist = vector(2)*0
let nlist[0] = 10
let nlist[1] = 14
let tpwidth = vector(2)*0
let ratio = vector(2)*0
let bands = vector(2)*0
let vctrls = vector(2)*0
let tpcode = vector(8)*0

* loop scalars live in the constant plot, so each new tran plot still sees them
let vsupply = 0
let vhalf = 0
let case = 0
let target = 0
let band = 0
let bit = 0
let trial = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let vnow = 0
let vlast = 0
let flast = 0
let freq = 0
let slope = 0
let tries = 0
let thalf = 0
let widths = 0
let k = 0
let tfrom = 0
let failed_measures = 0
let i_pulsegen_ua = 0
let p_pulsegen_mw = 0

op
let vsupply = v(vdd)

while case < 2
  let target = nlist[case]*50
  * binary band search at the mid-window tap, reference off
  alterparam ringon = 1
  alterparam refon = 0
  let vnow = 0.4978*vsupply
  alterparam vc = $&vnow
  let band = 0
  let bit = 8
  while bit >= 1
    let trial = band + bit
    let bit3 = floor(trial/8)
    let bit2 = floor(trial/4) - 2*floor(trial/8)
    let bit1 = floor(trial/2) - 2*floor(trial/4)
    let bit0 = trial - 2*floor(trial/2)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    reset
    tran 15p 36n
    let vd = v(ph3) - v(phb3)
    let tfirst = 0
    let tsecond = 0
    let tlast = 0
    meas tran tfirst when vd=0 rise=1 td=16n > /dev/null
    meas tran tsecond when vd=0 rise=2 td=16n > /dev/null
    meas tran tlast when vd=0 rise=last > /dev/null
    let freq = 0
    if tsecond > tfirst
      if tlast > tsecond
        let freq = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)/(tlast - tfirst)/1e6
      end
    end
    if freq = 0
      let failed_measures = failed_measures + 1
    end
    if freq >= target
      let band = trial
    end
    let bit = bit/2
  end
  let bands[case] = band
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3

  let vhalf = vsupply/2

  * vctrl by secant steps; the last measured point is the operating point
  let vnow = 0.4978*vsupply
  let tries = 0
  while tries < 3
    if tries > 0
      let slope = 2.06*freq
      if tries > 1
        let slope = (freq - flast)/(vnow - vlast)
      end
      let vlast = vnow
      let flast = freq
      let vnow = vnow + (target - freq)/slope
    end
    alterparam vc = $&vnow
    reset
    tran 15p 36n
    let vd = v(ph3) - v(phb3)
    let tfirst = 0
    let tsecond = 0
    let tlast = 0
    meas tran tfirst when vd=0 rise=1 td=16n > /dev/null
    meas tran tsecond when vd=0 rise=2 td=16n > /dev/null
    meas tran tlast when vd=0 rise=last > /dev/null
    let freq = 0
    if tsecond > tfirst
      if tlast > tsecond
        let freq = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)/(tlast - tfirst)/1e6
      end
    end
    if freq = 0
      let failed_measures = failed_measures + 1
    end
    let tries = tries + 1
  end
  let vctrls[case] = vnow
  let thalf = 0.5e-6/freq
  echo "case $&case N $&target MHz band $&band vctrl $&vnow V ring $&freq MHz"

  * window at the same vctrl and band with the ring stopped; the replica regulator
  * settles within about 200 ns of the first edge, so the last three windows are read
  alterparam ringon = 0
  alterparam refon = 1
  reset
  tran 10p 300n
  let widths = 0
  let k = 0
  while k < 3
    let tfrom = 245e-9 + 20e-9*k
    let tr = 0
    let tf = 0
    meas tran tr when v(p)=$&vhalf rise=1 td=$&tfrom > /dev/null
    meas tran tf when v(p)=$&vhalf fall=1 td=$&tfrom > /dev/null
    if tf > tr
      let widths = widths + (tf - tr)/3
    else
      let failed_measures = failed_measures + 1
    end
    let k = k + 1
  end
  let tpwidth[case] = widths
  let ratio[case] = widths/thalf
  if case = 0
    meas tran ipg avg i(vpg) from=200n to=300n > /dev/null
    let i_pulsegen_ua = -ipg*1e6
    let p_pulsegen_mw = (i_pulsegen_ua + 2)*vsupply*1e-3
  end

  * tp codes 0 and 7 at N = 10, where the window is longest and the trim's share smallest
  if case = 0
    foreach code 0 7
      alterparam tp = $code
      reset
      tran 10p 300n
      let widths = 0
      let k = 0
      while k < 3
        let tfrom = 245e-9 + 20e-9*k
        let tr = 0
        let tf = 0
        meas tran tr when v(p)=$&vhalf rise=1 td=$&tfrom > /dev/null
        meas tran tf when v(p)=$&vhalf fall=1 td=$&tfrom > /dev/null
        if tf > tr
          let widths = widths + (tf - tr)/3
        else
          let failed_measures = failed_measures + 1
        end
        let k = k + 1
      end
      let tpcode[$code] = widths
    end
    alterparam tp = 4
    let tpcode[4] = tpwidth[0]
  end
  let case = case + 1
end

let tp_ns_n10 = tpwidth[0]*1e9
let tp_ns_n14 = tpwidth[1]*1e9
let ratio_n10 = ratio[0]
let ratio_n14 = ratio[1]
let ratio_error_pct = 100*(ratio[0] - 1)
if abs(ratio[1] - 1) > abs(ratio[0] - 1)
  let ratio_error_pct = 100*(ratio[1] - 1)
end
let tp_code0_ratio = tpcode[0]/tpcode[4]
let tp_code7_ratio = tpcode[7]/tpcode[4]
let tp_step_pct = 100*(tpcode[7] - tpcode[0])/7/tpcode[4]
let tp_range_pct = 100*(1 - tp_code0_ratio)
if 100*(tp_code7_ratio - 1) < tp_range_pct
  let tp_range_pct = 100*(tp_code7_ratio - 1)
end

* a missed crossing voids both rows rather than leaving a stale figure
if failed_measures > 0
  let ratio_error_pct = 1000
  let tp_range_pct = -1000
end
print bands vctrls tpwidth
print tp_ns_n10 tp_ns_n14
print ratio_n10 ratio_n14 ratio_error_pct
print i_pulsegen_ua p_pulsegen_mw
print tp_step_pct tp_code0_ratio tp_code7_ratio tp_range_pct
print failed_measures
.endc
.end
