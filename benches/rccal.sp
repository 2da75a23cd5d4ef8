rccal: replica time constant, delay in reference periods and supply current

.include circuits/rccal.sp

vdd vdd 0 {vdd}

* rc_start high from 0.5 us to 2.5 us
vstart start_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 2.5u {vdd} 2.5001u 0)
rstart start_src rc_start 1k

* timer under test, rc_done into a synchroniser flop
vsup vdd vdd_rc 0
ibias_rc vdd ibias 1u
xrccal vdd_rc 0 ibias rc_start rc_done rccal
cl_done rc_done 0 5f

* replica r and c alone
vr_top r_top 0 1
vr_ramp r_ramp 0 0
xrc_r r_top r_ramp 0 rccal_rc
vc_top c_top 0 pwl(0 0 0.1u 0 1.1u 1)
vc_ramp c_ramp 0 pwl(0 0 0.1u 0 1.1u 1)
xrc_c c_top c_ramp 0 rccal_rc

.control
set num_threads=1
option method=trap

* idle current, rc_start low
op
let i_idle_na = i(vsup)*1e9
let r_ohm = -1/i(vr_top)
print i_idle_na

tran 1n 3u 0 5n

* rc_start to rc_done
meas tran t_start when v(rc_start)=0.9 rise=1
meas tran t_done when v(rc_done)=0.9 rise=1
let tau_us = (t_done - t_start)*1e6
let rc_cycles = (t_done - t_start)*50e6
print tau_us rc_cycles

* r and c of the replica at this corner
meas tran i_c avg i(vc_ramp) from=0.3u to=0.9u
let c_f = -i_c/1e6
let rc_nominal_us = op1.r_ohm*c_f*1e6
print rc_nominal_us

* supply current while counting, charge included
meas tran i_cnt avg i(vsup) from=0.55u to=2.45u
let i_count_ua = i_cnt*1e6
print i_count_ua
.endc

.end
