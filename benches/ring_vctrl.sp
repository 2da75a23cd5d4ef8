ring_vctrl: ring frequency against vctrl for the middle bands, supply currents and gain near 600 MHz, regulator step
.include circuits/ldo.sp
.include circuits/ring.sp

.param vc=1.15 vstep=0 rsrc=12.5k b0=0 b1=0 b2=0 b3=0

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

* detector pair on stage 1
xdet0 drain ph1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1 drain phb1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsource source 0 0.5
vdrain drain 0 {vdd-0.25}

* output buffer receiver on stage 3
xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latched common-mode state
.ic v(ph0)=0 v(phb0)=0 v(ph1)={vc} v(phb1)={vc} v(ph2)=0 v(phb2)=0 v(ph3)={vc} v(phb3)={vc}

.control
set num_threads=1
option method=trap
option noinit
let vlist = vector(5)*0.1 + 0.95
let table = vector(25)*0
let fgain = vector(3)*0
let ring_current = 0
let total_current = 0
let vreg_mean = 0
let vreg_swing = 0

* loop scalars live in the constant plot, so each new tran plot still sees them
let band = 0
let n = 0
let point = 0
let pick = 0
let best = 0
let vhit = 0
let vnow = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0

* frequency table, bands 5 to 9
let band = 5
while band < 10
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  let n = 0
  while n < 5
    let vnow = vlist[n]
    alterparam vc = $&vnow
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
    if swing < vnow
      let freq = 0
    end
    let table[5*(band - 5) + n] = freq
    echo "band $&band vctrl $&vnow V frequency $&freq MHz"
    let n = n + 1
  end
  let band = band + 1
end

* band and vctrl for 600 mhz, from the table
let pick = 5
let best = 1e9
let band = 5
while band < 10
  let miss = abs(table[5*(band - 5) + 2] - 600)
  if miss < best
    let best = miss
    let pick = band
  end
  let band = band + 1
end
let vhit = 0
let n = 0
while n < 4
  let flow = table[5*(pick - 5) + n]
  let fhigh = table[5*(pick - 5) + n + 1]
  if flow <= 600
    if fhigh > 600
      let vhit = vlist[n] + 0.1*(600 - flow)/(fhigh - flow)
    end
  end
  let n = n + 1
end
echo "600 MHz at band $&pick vctrl $&vhit V"

* currents at 600 mhz and gain over +-60 mv
let bit3 = floor(pick/8)
let bit2 = floor(pick/4) - 2*floor(pick/8)
let bit1 = floor(pick/2) - 2*floor(pick/4)
let bit0 = pick - 2*floor(pick/2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
let point = 0
while point < 3
  let vnow = vhit + 0.06*(point - 1)
  alterparam vc = $&vnow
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
  if swing < vnow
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
let f_600_mhz = fgain[1]
let i_ring_ma = ring_current*1e3
let i_ldo_ma = -total_current*1e3 - i_ring_ma
let p_ring_mw = i_ring_ma*vreg_mean
let vreg_error_mv = (vreg_mean - vhit)*1e3
let vreg_ripple_mv = vreg_swing*1e3
let kvco_mhz_per_v = (fgain[2] - fgain[0])/0.12
print f_600_mhz
print i_ring_ma
print i_ldo_ma
print p_ring_mw
print vreg_error_mv
print vreg_ripple_mv
print kvco_mhz_per_v

* regulator step, 100 mv on vctrl from a stiff source with the ring running;
* the overshoot is taken net of half the ring ripple on vreg
alterparam vc = 1.1
alterparam vstep = 0.1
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
