lpf: preset settling, off leakage and charge injection

.include circuits/lpf.sp

vdd vdd 0 {vdd}

.param f_mid=0.64 f_lo=0.6067 f_hi=0.6733

* ladder taps, thevenin equivalents of a 90 kohm ladder
vt_mid t_mid_src 0 {f_mid*vdd}
vt_lo t_lo_src 0 {f_lo*vdd}
vt_hi t_hi_src 0 {f_hi*vdd}
rt_mid t_mid_src tap_mid {f_mid*(1-f_mid)*90k}
rt_lo t_lo_src tap_lo {f_lo*(1-f_lo)*90k}
rt_hi t_hi_src tap_hi {f_hi*(1-f_hi)*90k}

* preset: mid from cold, then lo, hi, off
vp0 p0_src 0 pwl(0 {vdd} 40u {vdd} 40.0001u 0 60u 0 60.0001u {vdd} 80u {vdd} 80.0001u 0)
vp1 p1_src 0 pwl(0 0 40u 0 40.0001u {vdd} 80u {vdd} 80.0001u 0)
rp0 p0_src preset0 1k
rp1 p1_src preset1 1k

* filter under test, vctrl loaded by the regulator input
xlpf vdd 0 vctrl 0 preset0 preset1 tap_mid tap_lo tap_hi lpf
cl_vctrl vctrl 0 20f
.ic v(vctrl)=0 v(xlpf.c1)=0

* off leakage copies, vctrl held at the window edges
vh_hi h_hi 0 {0.75*vdd}
vh_lo h_lo 0 {0.53*vdd}
xleak_hi vdd 0 h_hi 0 0 0 t_mid_src t_lo_src t_hi_src lpf
xleak_lo vdd 0 h_lo 0 0 0 t_mid_src t_lo_src t_hi_src lpf

.control
set num_threads=1
option method=trap

* leakage into vctrl and c1 with preset = 00
op
let i_leak_hi_pa = -i(vh_hi)*1e12
let i_leak_lo_pa = -i(vh_lo)*1e12
let i_leak_pa = max(abs(i_leak_hi_pa), abs(i_leak_lo_pa))
print i_leak_hi_pa i_leak_lo_pa i_leak_pa

tran 5n 82u 0 20n

* settling of c1 to within 2 mv
let v_mid = 0.64*v(vdd)
let v_lo = 0.6067*v(vdd)
let v_hi = 0.6733*v(vdd)
let e_mid = v(xlpf.c1) - v_mid
let e_lo = v(xlpf.c1) - v_lo
let e_hi = v(xlpf.c1) - v_hi
meas tran t_cold when e_mid=-0.002 rise=1
meas tran t_lo when e_lo=0.002 fall=1 from=40u
meas tran t_hi when e_hi=-0.002 rise=1 from=60u
let settle_cold_us = t_cold*1e6
let settle_lo_us = (t_lo - 40u)*1e6
let settle_hi_us = (t_hi - 60u)*1e6
let settle_us = max(settle_lo_us, settle_hi_us)
print settle_cold_us settle_lo_us settle_hi_us settle_us

* step on vctrl when the switches open
meas tran v_before find v(vctrl) at=79.99u
meas tran v_peak_hi max v(vctrl) from=80u to=80.2u
meas tran v_peak_lo min v(vctrl) from=80u to=80.2u
meas tran v_after find v(xlpf.c1) at=82u
meas tran c1_before find v(xlpf.c1) at=79.99u
let injection_mv = max(abs(v_peak_hi - v_before), abs(v_peak_lo - v_before))*1e3
let injection_c1_mv = (v_after - c1_before)*1e3
print injection_mv injection_c1_mv
.endc

.end
