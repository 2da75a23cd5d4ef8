ring: regulator and ring from the latched common-mode state, every band at both window edges
.include circuits/ldo.sp
.include circuits/ring.sp

.param vfrac=0.53 b0=0 b1=0 b2=0 b3=0
.param vstart={vfrac*vdd}

* supply, enable and bias
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
ibias vdd ibias 10u

* control voltage through the filter resistor
vset vset 0 {vfrac*vdd}
rset vset vctrl 12.5k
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
.ic v(ph0)=0 v(phb0)=0 v(ph1)={vstart} v(phb1)={vstart} v(ph2)=0 v(phb2)=0 v(ph3)={vstart} v(phb3)={vstart}

.control
set num_threads=1
option method=trap
option noinit
let flo = 0*vector(16)
let fhi = 0*vector(16)
foreach edge 0.53 0.75
  foreach bit3 0 1
    foreach bit2 0 1
      foreach bit1 0 1
        foreach bit0 0 1
          alterparam vfrac = $edge
          alterparam b0 = $bit0
          alterparam b1 = $bit1
          alterparam b2 = $bit2
          alterparam b3 = $bit3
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
          if swing < $edge*v(vdd)[0]
            let freq = 0
          end
          let band = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
          if $edge < 0.6
            let flo[band] = freq
          else
            let fhi[band] = freq
          end
          echo "band $&band edge $edge frequency $&freq MHz"
        end
      end
    end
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
