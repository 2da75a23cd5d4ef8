* each state is a node voltage on 1 F, so dx/dt = (target - x)/tau is
* written as the current (target - x)/tau into the node

* the reference ref and the detector window win, which opens at each rising
* reference edge, are written with the parameters

* bias and regulator start after en
bready 0 ready i = (v(en) - v(ready))/tau_start
cready ready 0 1

* v/i converter start-up: the error current is held until vi_start after en and then
* decays with the converter's own time constant; en low restarts it
bvi_age 0 vi_age i = v(en) - (1 - v(en))*v(vi_age)/1n
cvi_age vi_age 0 1
bvi_error vi_error 0 v = vi_error_a*exp(-max(v(vi_age) - vi_start, 0)/vi_tau)

* hand-over charge: track_lag follows track with tau_kick, so the positive part of
* (track - track_lag)/tau_kick carries exactly one charge q_handover per rising edge
bkick 0 track_lag i = (v(track) - v(track_lag))/tau_kick
ckick track_lag 0 1

* regulator, one pole from vctrl to the ring's supply
breg 0 vring i = (v(ready)*v(vctrl) - v(vring))/tau_reg
creg vring 0 1

* ring; the sources of scale, fine, shift_lo, shift_hi, force and force_v are written with the parameters
bband band 0 v = v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3)
nring vring band win div_en scale fine phase sine clock ring_fit

* codes
brd r_d 0 v = r_0*(1 + (v(rd0) + 2*v(rd1) + 4*v(rd2) + 8*v(rd3) + 16*v(rd4))/20)
bcs m_cs 0 v = (0.64 + 0.12*(v(cs0) + 2*v(cs1) + 4*v(cs2)))/m_measured

* charge-sampling detector: during p the pair steers i_t by the ring stage's
* steering fraction steer, which runs from a sine (shape large) to a square
* (shape small);
* each side holds C_S dx/dt = i - x/R_D with x the drop from vdd, and
* R_D*C_S scales with the cs corner step and the rd range
bsteer steer 0 v = tanh(v(sine)/shape)/tanh(1/shape)
btaud taud 0 v = tau_d*v(m_cs)*(1 + kd16*v(rd4) + kd24*v(rd4)*v(rd3))
bxp 0 xp i = (v(r_d)*v(win)*0.5*i_t*(1 + v(steer)) - v(xp))/v(taud)
cxp xp 0 1
bxn 0 xn i = (v(r_d)*v(win)*0.5*i_t*(1 - v(steer)) - v(xn))/v(taud)
cxn xn 0 1
bvsp vs_p 0 v = vdd - v(xp)
bvsn vs_n 0 v = vdd - v(xn)

* v/i converter: first pole, lead zero on the detector pole (same cs step and
* rd4, rd3 steps), then the other poles from viz to vi_out, written with the parameters
bvi1 0 vi1 i = (v(vs_p) - v(vs_n) - v(vi1))/tau_vi1
cvi1 vi1 0 1
bviz viz 0 v = v(vi1) + tau_z*v(m_cs)*(1 + kz16*v(rd4) + kz24*v(rd4)*v(rd3))*(v(vs_p) - v(vs_n) - v(vi1))/tau_vi1

* detector current and start-up error while tracking, steering currents otherwise
bout 0 vctrl i = v(track)*(g_vi*v(vi_out) + v(vi_error)) + (1 - v(track))*(v(steer_up)*i_up - v(steer_dn)*i_dn)
bhandover 0 vctrl i = q_handover*max(v(track) - v(track_lag), 0)/tau_kick

* loop filter
rf vctrl c1 {r_f}
cf1 c1 0 {c_1}
cf2 vctrl 0 {c_2}

* preset buffer: vctrl and C1 each pulled to the selected tap with one time constant
btap tap 0 v = (1 - v(preset1))*tap_mid + v(preset1)*((1 - v(preset0))*tap_lo + v(preset0)*tap_hi)
bpon pon 0 v = 1 - (1 - v(preset0))*(1 - v(preset1))
bpv vctrl 0 i = v(pon)*(v(vctrl) - v(tap))*c_2/tau_preset
bp1 c1 0 i = v(pon)*(v(c1) - v(tap))*c_1/tau_preset

* vctrl and C1 held at force_v while force is high
bfv vctrl 0 i = v(force)*(v(vctrl) - v(force_v))*10m
bf1 c1 0 i = v(force)*(v(c1) - v(force_v))*10m

* window comparators, narrow or wide taps, each side moved by its shift
bwhi win_hi_v 0 v = 0.5 + 0.5*tanh((v(vctrl) - narrow_hi - v(shift_hi) - v(wide)*(wide_hi - narrow_hi))/1m)
bwlo win_lo_v 0 v = 0.5 + 0.5*tanh((narrow_lo + v(shift_lo) + v(wide)*(wide_lo - narrow_lo) - v(vctrl))/1m)

* rc timer: ramp to 1 in tau_rc after rc_start, fast reset while it is low
brc 0 rc i = v(rc_start)/tau_rc - (1 - v(rc_start))*v(rc)/1n
crc rc 0 1
