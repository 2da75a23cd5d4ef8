acquisition: ring cycle count through the buffer and divider, rc timer count, preset settling, window trip points

.include circuits/bias.sp
.include circuits/window.sp
.include circuits/lpf.sp
.include circuits/rccal.sp
.include circuits/ldo.sp
.include circuits/ring.sp
.include circuits/clkbuf.sp
.include circuits/divider.sp

.subckt acq_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* ring run: ring_on, vc; count run: count_on, fsrc, swing, refper and the ratio bits.
* the clocks idle slow in the other runs so their breakpoints do not set the time step
.param ring_on=0 vc=0.93 count_on=0 fsrc=1e3 swing=1.2 nb0=0 nb1=1 nb2=0 nb3=1 refper=1

vdd vdd 0 {vdd}

* bias block, enabled from the start
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
vl_cspd i_cspd 0 0.9
vl_vi i_vi 0 0.9
vl_pg i_pg 0 0.9

* window: ladder taps into the filter, comparators on a vctrl ramp that holds still while
* the presets run and is then slow across each threshold, narrow ones first
vramp ramp_src 0 pwl(0 {0.4978*vdd} 4.7u {0.4978*vdd} 4.8u {0.5289*vdd} 6.3u {0.5483*vdd} 6.6u {0.455*vdd}
+ 8.1u {0.4317*vdd} 8.3u {0.4317*vdd} 8.4u {0.6689*vdd} 9.9u {0.6883*vdd} 10.2u {0.3383*vdd} 11.7u {0.315*vdd}
+ 12u {0.4978*vdd})
rramp ramp_src vramp 10k
vwide wide_src 0 pwl(0 0 8.2u 0 8.201u {vdd})
xwide1 wide_src wide_mid vdd 0 acq_inv
xwide2 wide_mid wide vdd 0 acq_inv
xwin vdd 0 vramp i_win wide win_hi win_lo tap_mid tap_lo tap_hi window
xflag_hi win_hi flag_hi vdd 0 acq_inv
xflag_lo win_lo flag_lo vdd 0 acq_inv
cw_flags win_hi 0 5f
cw_flag_lo win_lo 0 5f

* filter and preset buffer: 01 at 0.6 us, 10 at 1.6 us, 11 at 2.6 us, 01 at 3.6 us, 00 at 4.6 us
vp0 p0_src 0 pwl(0 0 0.6u 0 0.6001u {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 4.6u {vdd} 4.6001u 0)
vp1 p1_src 0 pwl(0 0 1.6u 0 1.6001u {vdd} 3.6u {vdd} 3.6001u 0)
xp0a p0_src p0_mid vdd 0 acq_inv
xp0b p0_mid preset0 vdd 0 acq_inv
xp1a p1_src p1_mid vdd 0 acq_inv
xp1b p1_mid preset1 vdd 0 acq_inv
xlpf vdd 0 vctrl i_pre preset0 preset1 tap_mid tap_lo tap_hi lpf
* regulator, pulse generator and comparator inputs on vctrl
cl_vctrl vctrl 0 40f
.ic v(vctrl)=0.65 v(xlpf.c1)=0.65

* filter copy, preset off: leakage with vctrl at either edge of the wide window, then
* r, c1 and c2 from its admittance at mid-window
.param hold=0.4978
vac vac 0 dc {hold*vdd} ac 1
xlpf_copy vdd 0 vac 0 0 0 tap_mid tap_lo tap_hi lpf

* rc timer, rc_start at 0.6 us, rc_done into a synchroniser flop input
vstart start_src 0 pwl(0 0 0.6u 0 0.6001u {vdd})
xst1 start_src start_mid vdd 0 acq_inv
xst2 start_mid rc_start vdd 0 acq_inv
xrc vdd 0 i_rc rc_start rc_done rccal
xdone rc_done done_load vdd 0 acq_inv
cw_done rc_done 0 5f

* regulated ring for the fastest band at the top of the narrow window
ven_ring ring_en_src 0 {ring_on*vdd}
rring_en ring_en_src ring_en 1k
vset vset 0 {vc}
rset vset vctrl_ring 9.71k
cset vctrl_ring 0 0.4p
xldo vdd 0 ring_en vctrl_ring vreg i_ldo ldo
xring vreg 0 0 0 0 0 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring
xdet0 det_drain ph1 det_source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1 det_drain phb1 det_source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdet_source det_source 0 0.5
vdet_drain det_drain 0 {vdd-0.25}
xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(ph0)=0 v(phb0)=0 v(ph1)={9/7*vc} v(phb1)={9/7*vc} v(ph2)=0 v(phb2)=0 v(ph3)={9/7*vc} v(phb3)={9/7*vc}

* ring-like source for the count: swing of vreg, 30 % edges, through the stage's
* output resistance into the buffer
vsrc_p src_p 0 pulse(0 {count_on*swing} 0.37n {0.3/fsrc} {0.3/fsrc} {0.2/fsrc} {1/fsrc})
vsrc_n src_n 0 pulse({count_on*swing} 0 0.37n {0.3/fsrc} {0.3/fsrc} {0.2/fsrc} {1/fsrc})
rsrc_p src_p in_p 1k
rsrc_n src_n in_n 1k
cw_in_p in_p 0 3f
cw_in_n in_n 0 3f
xbuf vdd 0 in_p in_n div_en clk_out clk_div clkbuf
cload clk_out 0 200f
cw_clk_div clk_div 0 5f

* divider enabled at 20 ns, reference at 50 mhz with no edge in common with the source
vdiv_en div_en_src 0 pwl(0 0 20n 0 20.1n {count_on*vdd})
xde1 div_en_src div_en_mid vdd 0 acq_inv
xde2 div_en_mid div_en vdd 0 acq_inv
vref ref_src 0 pulse(0 {vdd} 3.37n 100p 100p {refper/2-100p} {refper})
xref1 ref_src ref_mid vdd 0 acq_inv
xref2 ref_mid ref_clk vdd 0 acq_inv wn=1 wp=2
cw_ref_clk ref_clk 0 10f
vn0 n0_src 0 {nb0*vdd}
vn1 n1_src 0 {nb1*vdd}
vn2 n2_src 0 {nb2*vdd}
vn3 n3_src 0 {nb3*vdd}
rn0 n0_src n0 1k
rn1 n1_src n1 1k
rn2 n2_src n2 1k
rn3 n3_src n3 1k
xdiv vdd 0 clk_div div_en n0 n1 n2 n3 ref_clk div_out s0 s1 s2 s3 s4 s5 divider
xl_div div_out div_out_load vdd 0 acq_inv
xl_s0 s0 s0_load vdd 0 acq_inv
xl_s1 s1 s1_load vdd 0 acq_inv
xl_s2 s2 s2_load vdd 0 acq_inv
xl_s3 s3 s3_load vdd 0 acq_inv
xl_s4 s4 s4_load vdd 0 acq_inv
xl_s5 s5 s5_load vdd 0 acq_inv
cw_s0 s0 0 5f
cw_s1 s1 0 5f
cw_s2 s2 0 5f
cw_s3 s3 0 5f
cw_s4 s4 0 5f
cw_s5 s5 0 5f

.control
set num_threads=1
option method=trap
save v(vdd) i(vdd) v(vramp) v(win_hi) v(win_lo) v(tap_mid) v(tap_lo) v(tap_hi) v(vctrl) v(xlpf.c1)
save v(rc_start) v(rc_done) v(ph3) v(phb3) v(vreg) v(ref_clk) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)

* scalars that cross from one analysis to the next live in the constant plot
let i_leak_hi_pa = 0
let c_total = 0
let half = 0
let vtop = 0
let f_ring_max_mhz = 0
let swing_now = 0
let cycles_true = 0
let fnow = 0
let nnow = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0

* leakage into vctrl and c1 with preset = 00
alterparam hold=0.6767
reset
op
let i_leak_hi_pa = -i(vac)*1e12
alterparam hold=0.3267
reset
op
let i_leak_lo_pa = -i(vac)*1e12
let leak_pa = max(abs(i_leak_hi_pa), abs(i_leak_lo_pa))
print i_leak_hi_pa i_leak_lo_pa leak_pa

* filter r, c1 and c2 from the admittance at 10 hz and 50 mhz
alterparam hold=0.4978
reset
ac lin 1 10 10
let c_total = imag(-i(vac))/(2*pi*10)
ac lin 1 50e6 50e6
let y_high = -i(vac)
let w_high = 2*pi*50e6
let c1_f = c_total - imag(y_high)/w_high
let x_c1 = 1/(w_high*c1_f)
let r_ohm = 1/real(y_high) - x_c1^2*real(y_high)
let c2_f = (imag(y_high) - x_c1/(r_ohm^2 + x_c1^2))/w_high
let c1_f = c_total - c2_f
print r_ohm c1_f c2_f

* run 1: presets, rc timer and window trip points, ring and count stopped; gear, because
* trap rings point to point on the ladder taps, whose time constant is far below the step
option method=gear
tran 2n 12u 0 4n
let half = v(vdd)[0]/2

* window trip points, each at its assert edge
meas tran narrow_hi_v find v(vramp) when v(win_hi)=$&half rise=1 from=4.8u to=6.3u
meas tran narrow_lo_v find v(vramp) when v(win_lo)=$&half rise=1 from=6.6u to=8.1u
meas tran wide_hi_v find v(vramp) when v(win_hi)=$&half rise=1 from=8.4u to=9.9u
meas tran wide_lo_v find v(vramp) when v(win_lo)=$&half rise=1 from=10.2u to=11.7u
meas tran tap_mid_v find v(tap_mid) at=1.55u
meas tran tap_lo_v find v(tap_lo) at=1.55u
meas tran tap_hi_v find v(tap_hi) at=1.55u
print narrow_lo_v narrow_hi_v wide_lo_v wide_hi_v tap_lo_v tap_mid_v tap_hi_v
let vtop = narrow_hi_v
let window_order_ok = (wide_lo_v lt narrow_lo_v) * (narrow_lo_v lt tap_lo_v) * (tap_lo_v lt tap_mid_v) * (tap_mid_v lt tap_hi_v) * (tap_hi_v lt narrow_hi_v) * (narrow_hi_v lt wide_hi_v)
print window_order_ok

* preset levels, 0.95 us after each change
meas tran v_mid find v(xlpf.c1) at=1.55u
meas tran v_lo find v(xlpf.c1) at=2.55u
meas tran v_hi find v(xlpf.c1) at=3.55u
meas tran v_mid2 find v(xlpf.c1) at=4.55u
meas tran t_lo find v(tap_lo) at=2.55u
meas tran t_hi find v(tap_hi) at=3.55u
let preset_offset_mv = (v_mid - tap_mid_v)*1e3
let trim_step_mv = (v_hi - v_lo)*1e3
let trim_step_error_pct = 100*(v_hi - v_lo - t_hi + t_lo)/(t_hi - t_lo)
print preset_offset_mv trim_step_mv trim_step_error_pct

* settling to 1 mv of the settled level on c1 and vctrl, last crossing of the band
let e_lo = abs(v(xlpf.c1) - v_lo)
let e_hi = abs(v(xlpf.c1) - v_hi)
let e_mid = abs(v(xlpf.c1) - v_mid2)
let f_lo = abs(v(vctrl) - v_lo)
let f_hi = abs(v(vctrl) - v_hi)
let f_mid = abs(v(vctrl) - v_mid2)
meas tran s_lo when e_lo=1m fall=last from=1.6u to=2.55u
meas tran s_hi when e_hi=1m fall=last from=2.6u to=3.55u
meas tran s_mid when e_mid=1m fall=last from=3.6u to=4.55u
meas tran s_lo_v when f_lo=1m fall=last from=1.6u to=2.55u
meas tran s_hi_v when f_hi=1m fall=last from=2.6u to=3.55u
meas tran s_mid_v when f_mid=1m fall=last from=3.6u to=4.55u
let settle_lo_us = (max(s_lo, s_lo_v) - 1.6u)*1e6
let settle_hi_us = (max(s_hi, s_hi_v) - 2.6u)*1e6
let settle_mid_us = (max(s_mid, s_mid_v) - 3.6u)*1e6
let settle_us = max(max(settle_lo_us, settle_hi_us), settle_mid_us)
print settle_lo_us settle_hi_us settle_mid_us settle_us

* preset buffer supply current while on
meas tran i_total_on avg i(vdd) from=1.2u to=1.55u
meas tran i_total_off avg i(vdd) from=4.7u to=4.78u
let preset_on_ua = (i_total_off - i_total_on)*1e6
print preset_on_ua

* rc timer count against the 20 ns reference, and the cs code that follows
meas tran t_start when v(rc_start)=$&half rise=1
meas tran t_done when v(rc_done)=$&half rise=1
let rc_tau_us = (t_done - t_start)*1e6
let rc_count = ceil((t_done - t_start)/20n)
let rc_cs = (rc_count le 28) + (rc_count le 31) + (rc_count le 34) + (rc_count le 38) + (rc_count le 43) + (rc_count le 49) + (rc_count le 58)
print rc_tau_us rc_count rc_cs

* run 2: band 0 at the assert level of the narrow window's top
option method=trap
alterparam ring_on = 1
alterparam vc = $&vtop
reset
tran 15p 40n
let vd = v(ph3) - v(phb3)
meas tran r_first when vd=0 rise=1 td=25n
meas tran r_second when vd=0 rise=2 td=25n
meas tran r_last when vd=0 rise=last
let periods = floor((r_last - r_first)/(r_second - r_first) + 0.5)
let f_ring_max_mhz = periods/(r_last - r_first)/1e6
meas tran vreg_top avg v(vreg) from=25n to=40n
let swing_now = vreg_top
echo "f_ring_max_mhz = $&f_ring_max_mhz"
print vreg_top

* count frequency: the next multiple of 50 mhz at or above the fastest band and 750 mhz,
* so every reference period holds a whole number of cycles
let cycles_true = ceil(max(f_ring_max_mhz, 750)/50)
let f_count_mhz = 50*cycles_true
print f_count_mhz
echo "cycles_true = $&cycles_true"
let fnow = f_count_mhz*1e6
alterparam ring_on = 0
alterparam count_on = 1
alterparam fsrc = $&fnow
alterparam refper = 20n
alterparam swing = $&swing_now

* runs 3 and 4: n = 10 and n = 14, state read at each ref_clk rising edge
let count_error = 0
foreach ratio 10 14
  let nnow = $ratio
  let bit3 = floor(nnow/8)
  let bit2 = floor(nnow/4) - 2*floor(nnow/8)
  let bit1 = floor(nnow/2) - 2*floor(nnow/4)
  let bit0 = nnow - 2*floor(nnow/2)
  alterparam nb0 = $&bit0
  alterparam nb1 = $&bit1
  alterparam nb2 = $&bit2
  alterparam nb3 = $&bit3
  reset
  tran 10p 150n 0 40p
  let span = 4*nnow
  let previous = -1
  let worst = 0
  let edge = 3
  while edge le 8
    let t_edge = 0
    meas tran t_edge when v(ref_clk)=$&half rise=$&edge > /dev/null
    let state = 0
    let weight = 1
    foreach bit s0 s1 s2 s3 s4 s5
      let level = -1
      meas tran level find v($bit) at=$&t_edge > /dev/null
      let state = state + weight*(level gt half)
      let weight = 2*weight
    end
    let count = state - 16*floor(state/16)
    let gray1 = floor(state/32)
    let gray0 = floor(state/16) - 2*gray1
    let position = (2*gray1 + gray1 + gray0 - 2*gray1*gray0)*nnow + nnow - count
    if previous ge 0
      let cycles = position - previous - span*floor((position - previous - 1)/span)
      let miss = abs(cycles - cycles_true)
      if miss gt worst
        let worst = miss
      end
      if count gt nnow or count lt 1
        let worst = 99
      end
      echo "n $&nnow ref edge $&edge state $&state ring cycles $&cycles"
    end
    let previous = position
    let edge = edge + 1
  end
  let count_error = worst
  print count_error
end
.endc

.end
