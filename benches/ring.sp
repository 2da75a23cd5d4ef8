ring: regulator and ring from the latched common-mode state, every band at both edges of the narrow acquisition window
.include circuits/ldo.sp
.include circuits/ring.sp

.param vfrac=0.4407 b0=0 b1=0 b2=0 b3=0

* scale of the ring's wire estimates; a crossing corner sets its own
.param ring_wire=1
.param vstart={9/7*vfrac*vdd}

* supply, enable and bias
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
ibias vdd ibias 10u

* control voltage through the filter resistor
vset vset 0 {vfrac*vdd}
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

xldo vdd 0 en vctrl vreg ibias ldo
vring vreg vring 0
xring vring 0 band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring wire={ring_wire}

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
.ic v(ph0)=0 v(phb0)=0 v(ph1)={vstart} v(phb1)={vstart} v(ph2)=0 v(phb2)=0 v(ph3)={vstart} v(phb3)={vstart}

.control
set num_threads=1
option method=trap klu
option noinit
let flo = 0*vector(16)
let fhi = 0*vector(16)

* loop scalars live in the constant plot, so each new tran plot still sees them
let band = 0
let guess = 0
let tstep = 0
let tstop = 0
let tfrom = 0
let freq = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0

* bands run fastest first at each edge, each from the latched state. A run takes 40 steps of the
* previous band's period, which is shorter than its own, and is measured from 30 ns, once the ring
* has left the latch and vreg has settled, over about 10 periods
* edges at the narrow window's assert levels in vctrl, the lowest top and the highest bottom
* over the corners (window bench)
let tfrom = 30e-9
foreach edge 0.5395 0.4407
  alterparam vfrac = $edge
  * the first band at the top edge from a period shorter than any corner's, at the bottom edge from
  * the top edge's band 0
  let guess = 0.6e-9
  if fhi[0] > 0
    let guess = 1e-6/fhi[0]
  end
  let band = 0
  while band < 16
    let bit3 = floor(band/8)
    let bit2 = floor(band/4) - 2*floor(band/8)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit0 = band - 2*floor(band/2)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    let tstep = guess/40
    let tstop = tfrom + 10*guess
    reset
    tran $&tstep $&tstop
    let vd = v(ph3) - v(phb3)
    let tfirst = 0
    let tsecond = 0
    let tlast = 0
    let swing = 0
    meas tran tfirst when vd=0 rise=1 td=$&tfrom > /dev/null
    meas tran tsecond when vd=0 rise=2 td=$&tfrom > /dev/null
    meas tran tlast when vd=0 rise=last > /dev/null
    meas tran swing pp vd from=$&tfrom to=$&tstop > /dev/null
    let freq = 0
    if tsecond > tfirst
      if tlast > tfirst
        let periods = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
        let freq = periods/(tlast - tfirst)/1e6
      end
    end
    if swing < 9/7*$edge*v(vdd)[0]
      let freq = 0
    end
    if $edge < 0.49
      let flo[band] = freq
    else
      let fhi[band] = freq
    end
    if freq > 0
      let guess = 1e-6/freq
    end
    echo "band $&band edge $edge frequency $&freq MHz"
    destroy all
    let band = band + 1
  end
end

let worst = 100
let k = 0
while k < 15
  let top = fhi[k]
  if fhi[k+1] < top
    let top = fhi[k+1]
  end
  let bottom = flo[k]
  if flo[k+1] > bottom
    let bottom = flo[k+1]
  end
  let narrow = fhi[k] - flo[k]
  if fhi[k+1] - flo[k+1] < narrow
    let narrow = fhi[k+1] - flo[k+1]
  end
  let share = 0
  if narrow > 0
    let share = 100*(top - bottom)/narrow
  end
  if share < worst
    let worst = share
  end
  let k = k + 1
end
let f_low_mhz = flo[15]
let f_high_mhz = fhi[0]
let overlap_pct = worst
print f_low_mhz
print f_high_mhz
print overlap_pct
.endc
.end
