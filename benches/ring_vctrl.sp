ring_vctrl: band search for 600 MHz at the mid-window tap, supply currents and gain at 600 MHz, regulation at the wide window's top, regulator step
.include circuits/ldo.sp
.include circuits/ring.sp

.param vfrac=0.4978 vstep=0 rsrc=9.71k b0=0 b1=0 b2=0 b3=0
.param vc={vfrac*vdd}

* supply, enable and bias
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
ibias vdd ibias 10u

* control voltage, with an optional step at 40 ns for the regulator
vset vset 0 pwl(0 {vc} 40n {vc} 40.1n {vc+vstep})
rset vset vctrl {rsrc}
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

xldo vdd 0 en vctrl vreg ibias ldo
vring vreg vring 0
xring vring 0 band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring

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

* latched common-mode state
.ic v(ph0)=0 v(phb0)=0 v(ph1)={9/7*vc} v(phb1)={9/7*vc} v(ph2)=0 v(phb2)=0 v(ph3)={9/7*vc} v(phb3)={9/7*vc}

.control
set num_threads=1
option method=trap
option noinit

* loop scalars live in the constant plot, so each new tran plot still sees them
let fgain = vector(3)*0
let supply = 0
let band = 0
let try = 0
let weight = 8
let fmid = 0
let flow = 0
let vlow = 0
let vhit = 0
let vnow = 0
let point = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let freq = 0
let ring_current = 0
let total_current = 0
let vreg_mean = 0
let vreg_swing = 0

* band search at the mid tap as acquisition runs it, ending on the slowest band that reaches 600 mhz
alterparam vfrac = 0.4978
while weight >= 1
  let try = band + weight
  let bit3 = floor(try/8)
  let bit2 = floor(try/4) - 2*floor(try/8)
  let bit1 = floor(try/2) - 2*floor(try/4)
  let bit0 = try - 2*floor(try/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  tran 15p 40n
  let vd = v(ph3) - v(phb3)
  let tfirst = 0
  let tsecond = 0
  let tlast = 0
  let swing = 0
  meas tran tfirst when vd=0 rise=1 td=25n > /dev/null
  meas tran tsecond when vd=0 rise=2 td=25n > /dev/null
  meas tran tlast when vd=0 rise=last > /dev/null
  meas tran swing pp vd from=25n to=40n > /dev/null
  let freq = 0
  if tsecond > tfirst
    if tlast > tfirst
      let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
      let freq = periods/(tlast - tfirst)/1e6
    end
  end
  if swing < 0.5*v(vdd)[0]
    let freq = 0
  end
  let supply = v(vdd)[0]
  if freq >= 600
    let band = try
    let fmid = freq
  end
  echo "band $&try at the mid tap: $&freq MHz"
  let weight = weight/2
end
if fmid eq 0
  let try = band
  let bit3 = floor(try/8)
  let bit2 = floor(try/4) - 2*floor(try/8)
  let bit1 = floor(try/2) - 2*floor(try/4)
  let bit0 = try - 2*floor(try/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  tran 15p 40n
  let vd = v(ph3) - v(phb3)
  let tfirst = 0
  let tsecond = 0
  let tlast = 0
  let swing = 0
  meas tran tfirst when vd=0 rise=1 td=25n > /dev/null
  meas tran tsecond when vd=0 rise=2 td=25n > /dev/null
  meas tran tlast when vd=0 rise=last > /dev/null
  meas tran swing pp vd from=25n to=40n > /dev/null
  let freq = 0
  if tsecond > tfirst
    if tlast > tfirst
      let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
      let freq = periods/(tlast - tfirst)/1e6
    end
  end
  if swing < 0.5*v(vdd)[0]
    let freq = 0
  end
  let fmid = freq
end

* vctrl for 600 mhz in that band, from the mid tap and the low trim tap below it
let try = band
let bit3 = floor(try/8)
let bit2 = floor(try/4) - 2*floor(try/8)
let bit1 = floor(try/2) - 2*floor(try/4)
let bit0 = try - 2*floor(try/2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
let vlow = 0.4978*supply - 0.0467
let vnow = vlow/supply
alterparam vfrac = $&vnow
reset
tran 15p 40n
let vd = v(ph3) - v(phb3)
let tfirst = 0
let tsecond = 0
let tlast = 0
let swing = 0
meas tran tfirst when vd=0 rise=1 td=25n > /dev/null
meas tran tsecond when vd=0 rise=2 td=25n > /dev/null
meas tran tlast when vd=0 rise=last > /dev/null
meas tran swing pp vd from=25n to=40n > /dev/null
let freq = 0
if tsecond > tfirst
  if tlast > tfirst
    let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
    let freq = periods/(tlast - tfirst)/1e6
  end
end
if swing < 0.5*v(vdd)[0]
  let freq = 0
end
let flow = freq
let vhit = vlow + 0.0467*(600 - flow)/(fmid - flow)
echo "600 MHz at band $&band vctrl $&vhit V"

* currents at 600 mhz and gain over the trim taps' span
let point = 0
while point < 3
  let vnow = (vhit + 0.0467*(point - 1))/supply
  alterparam vfrac = $&vnow
  reset
  tran 15p 40n
  let vd = v(ph3) - v(phb3)
  let tfirst = 0
  let tsecond = 0
  let tlast = 0
  let swing = 0
  meas tran tfirst when vd=0 rise=1 td=25n > /dev/null
  meas tran tsecond when vd=0 rise=2 td=25n > /dev/null
  meas tran tlast when vd=0 rise=last > /dev/null
  meas tran swing pp vd from=25n to=40n > /dev/null
  let freq = 0
  if tsecond > tfirst
    if tlast > tfirst
      let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
      let freq = periods/(tlast - tfirst)/1e6
    end
  end
  if swing < 0.5*v(vdd)[0]
    let freq = 0
  end
  let fgain[point] = freq
  if point eq 1
    meas tran iring avg i(vring) from=tfirst to=tlast > /dev/null
    meas tran itotal avg i(vdd) from=tfirst to=tlast > /dev/null
    meas tran vregavg avg v(vreg) from=tfirst to=tlast > /dev/null
    meas tran vregpp pp v(vreg) from=tfirst to=tlast > /dev/null
    let ring_current = iring
    let total_current = itotal
    let vreg_mean = vregavg
    let vreg_swing = vregpp
  end
  let point = point + 1
end
let band_600 = band
let f_600_mhz = fgain[1]
let i_ring_ma = ring_current*1e3
let i_ldo_ma = -total_current*1e3 - i_ring_ma
let p_ring_mw = i_ring_ma*vreg_mean
let vreg_error_mv = (vreg_mean - 9/7*vhit)*1e3
let vreg_ripple_mv = vreg_swing*1e3
let kvco_mhz_per_v = (fgain[2] - fgain[0])/0.0934
print band_600
print f_600_mhz
print i_ring_ma
print i_ldo_ma
print p_ring_mw
print vreg_error_mv
print vreg_ripple_mv
print kvco_mhz_per_v

* regulation at the top of the wide window in band 0, where the ring draws the most and the
* pass device has the least drop
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam vfrac = 0.679
reset
tran 15p 40n
meas tran vtop avg v(vreg) from=25n to=40n > /dev/null
meas tran itop avg i(vring) from=25n to=40n > /dev/null
let top_vctrl = 0.679*supply
let top_ring_ma = itop*1e3
let top_drop_mv = (supply - vtop)*1e3
let top_gain_error_pct = 100*(vtop/top_vctrl/(9/7) - 1)
print top_vctrl
print top_ring_ma
print top_drop_mv
print top_gain_error_pct

* regulator step, 100 mv on vreg (78 mv on vctrl) from a stiff source with the ring running;
* the overshoot is taken net of half the ring ripple on vreg
let vnow = 0.856/supply
alterparam vfrac = $&vnow
alterparam vstep = 0.0778
alterparam rsrc = 50
reset
tran 15p 70n
meas tran ripple pp v(vreg) from=30n to=40n > /dev/null
meas tran vbefore avg v(vreg) from=30n to=40n > /dev/null
meas tran vafter avg v(vreg) from=60n to=70n > /dev/null
meas tran vpeak max v(vreg) from=40n to=70n > /dev/null
let v10 = vbefore + 0.1*(vafter - vbefore)
let v90 = vbefore + 0.9*(vafter - vbefore)
meas tran t10 when v(vreg)=v10 rise=1 td=40n > /dev/null
meas tran t90 when v(vreg)=v90 rise=1 td=40n > /dev/null
let step_rise_ns = (t90 - t10)*1e9
let step_overshoot_pct = 100*(vpeak - vafter - ripple/2)/(vafter - vbefore)
print step_rise_ns
print step_overshoot_pct
.endc
.end
