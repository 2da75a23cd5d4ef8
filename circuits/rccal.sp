.subckt rccal vdd vss ibias rc_start rc_done

* start buffer
xmi1p sb rc_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n sb rc_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2p s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2n s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* header shared by the timer and its threshold, so its drop cancels in the ratio
xmhead top sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica timer, about 400 kohm and 2 pf
xtimer top ramp vss rccal_rc
* discharge while idle
xmdis ramp sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold at 12/19 of top, within 0.1 % of 1 - 1/e
xrd1 top d1 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd7 d6 vth vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xrd8 vth vss vss rccal_r12

* bias diode, 1 ua, and a 4 ua comparator while counting
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt tail_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt_sw tail s tail_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xm1 o1b ramp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 o1 vth tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 o1b o1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 o1 o1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds o1 low while idle so rc_done cannot glitch at the start
xmclr o1 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis once tripped
xmh_src h ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh_sw o1b rc_done h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, 4 ua sink while counting
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 o2_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6_sw o2 s o2_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
xm7 rc_done o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 rc_done o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_top top vss 5f
cw_ramp ramp vss 5f
cw_vth vth vss 3f
cw_o1 o1 vss 1f
cw_o2 o2 vss 1f

.ends rccal

.subckt rccal_rc top ramp vss
* 17 units of the threshold divider's resistor, at the detector's r_d width
xr1 top n1 vss rccal_r12
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr6 n5 ramp vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xc ramp vss sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3
.ends rccal_rc

.subckt rccal_r12 a b vss
xr1 a n1 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr10 n9 n10 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr11 n10 n11 vss sky130_fd_pr__res_high_po w=0.69 l=48.6
xr12 n11 b vss sky130_fd_pr__res_high_po w=0.69 l=48.6
.ends rccal_r12
