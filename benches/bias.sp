bias: start-up, output currents and off leakage

.include circuits/bias.sp

vdd vdd 0 {vdd}

* enable edge
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd} 1300n {vdd})
ren en_src en 1k

* device under test, outputs into diode loads
vsup vdd vdd_dut 0
xbias vdd_dut 0 en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
vm_cspd i_cspd l_cspd 0
vm_vi i_vi l_vi 0
vm_ldo i_ldo l_ldo 0
vm_win i_win l_win 0
vm_rc i_rc l_rc 0
vm_pg i_pg l_pg 0
vm_pre i_pre l_pre 0
xl_cspd l_cspd l_cspd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_vi l_vi l_vi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ldo l_ldo l_ldo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_win l_win l_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_rc l_rc l_rc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pg l_pg l_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pre l_pre l_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_cspd l_cspd 0 20f
cw_vi l_vi 0 20f
cw_ldo l_ldo 0 20f
cw_win l_win 0 20f
cw_rc l_rc 0 20f
cw_pg l_pg 0 20f
cw_pre l_pre 0 20f

* compliance copies, outputs held at 0.3 v and at 1.0 v
xbias_lo vdd 0 en o_lo1 o_lo2 o_lo3 o_lo4 o_lo5 o_lo6 o_lo7 bias
vlo1 o_lo1 0 0.3
vlo2 o_lo2 0 0.3
vlo3 o_lo3 0 0.3
vlo4 o_lo4 0 0.3
vlo5 o_lo5 0 0.3
vlo6 o_lo6 0 0.3
vlo7 o_lo7 0 0.3
xbias_hi vdd 0 en o_hi1 o_hi2 o_hi3 o_hi4 o_hi5 o_hi6 o_hi7 bias
vhi1 o_hi1 0 1.0
vhi2 o_hi2 0 1.0
vhi3 o_hi3 0 1.0
vhi4 o_hi4 0 1.0
vhi5 o_hi5 0 1.0
vhi6 o_hi6 0 1.0
vhi7 o_hi7 0 1.0

.control
set num_threads=1
option method=trap

* off leakage from vdd, en low
op
let i_off_na = i(vsup)*1e9
print i_off_na

tran 0.1n 1.2u uic

* output currents, en high
meas tran i_cspd avg i(vm_cspd) from=1.0u to=1.15u
meas tran i_vi avg i(vm_vi) from=1.0u to=1.15u
meas tran i_ldo avg i(vm_ldo) from=1.0u to=1.15u
meas tran i_win avg i(vm_win) from=1.0u to=1.15u
meas tran i_rc avg i(vm_rc) from=1.0u to=1.15u
meas tran i_pg avg i(vm_pg) from=1.0u to=1.15u
meas tran i_pre avg i(vm_pre) from=1.0u to=1.15u
meas tran i_sup avg i(vsup) from=1.0u to=1.15u
let i_cspd_ua = i_cspd*1e6
let i_vi_ua = i_vi*1e6
let i_ldo_ua = i_ldo*1e6
let i_win_ua = i_win*1e6
let i_rc_ua = i_rc*1e6
let i_pg_ua = i_pg*1e6
let i_pre_ua = i_pre*1e6
let i_supply_ua = i_sup*1e6
print i_cspd_ua i_vi_ua i_ldo_ua i_win_ua i_rc_ua i_pg_ua i_pre_ua i_supply_ua

* start-up, en at half supply until every output stays within 5 %
meas tran t_en when v(en)=0.9 rise=1
let late_cspd = vecmax(time*(abs(i(vm_cspd)/i_cspd - 1) gt 0.05))
let late_vi = vecmax(time*(abs(i(vm_vi)/i_vi - 1) gt 0.05))
let late_ldo = vecmax(time*(abs(i(vm_ldo)/i_ldo - 1) gt 0.05))
let late_win = vecmax(time*(abs(i(vm_win)/i_win - 1) gt 0.05))
let late_rc = vecmax(time*(abs(i(vm_rc)/i_rc - 1) gt 0.05))
let late_pg = vecmax(time*(abs(i(vm_pg)/i_pg - 1) gt 0.05))
let late_pre = vecmax(time*(abs(i(vm_pre)/i_pre - 1) gt 0.05))
let t_last = max(max(max(late_cspd, late_vi), max(late_ldo, late_win)), max(late_rc, max(late_pg, late_pre)))
let start_ns = (t_last - t_en)*1e9
print start_ns

* output change from 0.3 v to 1.0 v
let d1 = abs(i(vlo1) - i(vhi1))/abs(i(vhi1))
let d2 = abs(i(vlo2) - i(vhi2))/abs(i(vhi2))
let d3 = abs(i(vlo3) - i(vhi3))/abs(i(vhi3))
let d4 = abs(i(vlo4) - i(vhi4))/abs(i(vhi4))
let d5 = abs(i(vlo5) - i(vhi5))/abs(i(vhi5))
let d6 = abs(i(vlo6) - i(vhi6))/abs(i(vhi6))
let d7 = abs(i(vlo7) - i(vhi7))/abs(i(vhi7))
let dmax = max(max(max(d1, d2), max(d3, d4)), max(d5, max(d6, d7)))*100
meas tran compliance_pct find dmax at=1.1u
print compliance_pct
.endc

.end
