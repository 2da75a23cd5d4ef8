.subckt lpf vdd vss vctrl ibias preset0 preset1 tap_mid tap_lo tap_hi

* filter, 9.7 kohm, 150 pf, 0.4 pf. r is the loop's 12.5 kohm divided by the regulator's gain
* of 9/7, so the loop gain and the trim's rd codes stay where they were
xr vctrl c1 vss sky130_fd_pr__res_high_po w=1.41 l=40.96
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8 m=83
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* preset decode, l = 0.25 to cut its leakage hot; the mid tap stays selected while off
* so the buffer starts from it
xm_i0p p0b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_i0n p0b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_i1p p1b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_i1n p1b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_i2p mid p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_i2n mid p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_lo vdd vss preset1 p0b lo lo_b lpf_nand
xsel_hi vdd vss preset1 preset0 hi hi_b lpf_nand
xsel_on vdd vss p0b p1b on_b on lpf_nand

* output switch driver, and a copy of the enable some 5 ns late for the bias, so that the
* switch opens before the buffer's currents collapse; otherwise the mirror, slow to let go
* of its 8 pf gate, dumps about 1 pc into c1 at turn-off
xm_sdp sw_b on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sdn sw_b on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_l1p late1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_l1n late1 on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_l2p late late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_l2n late late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_l3p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_l3n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference select, gate load only
xtg_mid vdd vss tap_mid ref p1b mid lpf_tg w=2
xtg_lo vdd vss tap_lo ref lo lo_b lpf_tg w=2
xtg_hi vdd vss tap_hi ref hi hi_b lpf_tg w=2

* bias chain, 2 ua in, 20 ua, then 360 ua of tail, in two steps of ten so that each gate
* charges within a few ns at turn-on; every gate is clamped while off and the input
* switch leaves the bias output open, so the buffer draws no current
xm_sw ibias late nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_c1 nd1 late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_m1 pd2 nd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d2 pd2 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_c2 pd2 late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_m2 nd3 pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_d3 nd3 nd3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_c3 nd3 late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tail tail nd3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer: c1 is both the load and the inverting input, so c1 itself compensates the loop.
* w/l = 200 gives about 2 ms at 160 ua, a time constant of 60 to 90 ns on c1
xm_in_p d1 ref tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_in_n d2 c1 tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascodes, gate held a replica gate-source voltage plus 0.2 v (40 ua, 5 kohm) above the
* tail so the input pair keeps 0.2 v across it at every tap and corner. 40 ua charges the
* cascode gates before the tail pulls the pair's gate charge out of the ladder
xm_cas_p x casg d1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_cas_n o casg d2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_cb casg pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cr casg casg cm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_cr cm tail vss sky130_fd_pr__res_high_po w=0.69 l=10
xm_cas_off casg late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror load, l = 3 for gain and w = 240 for headroom at the high tap and 1.71 v, under a
* shared header (about 20 mv drop) that stops its subthreshold current while off
xm_hd sp late_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_ld x x sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_lo o x sp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output switch inside the loop, so its resistance only adds a far pole; low threshold
* because a standard pfet barely conducts at the 0.8 v low tap slow and cold. while off, o floats at
* c1 and the switch carries only junction leakage: a follower from the selected tap holds
* the tail near its working level, which keeps the cascodes hard off. c1 takes the four
* shared inner strips of the eight fingers
xm_out o sw_b c1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 m=8 ad=2.175 as=1.74 pd=15.36 ps=12.29
* the taps now sit as low as 0.8 v, where the pfet alone passes only a few ua slow and cold:
* an nfet beside it carries the low taps. short and narrow, so its channel charge at release
* stays under 10 fc
xm_out_n o on c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hold_sw hold late_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_hold hold ref tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* r bypass, so vctrl follows c1 while presetting
xtg_r vdd vss c1 vctrl on on_b lpf_tg w=1

* wire estimates
cw_ref ref vss 5f
cw_casg casg vss 5f
cw_x x vss 10f
cw_sp sp vss 5f
cw_tail tail vss 10f
cw_hold hold vss 1f
cw_o o vss 10f
cw_c1 c1 vss 20f
cw_on on vss 3f
cw_on_b on_b vss 3f
cw_sw_b sw_b vss 5f
cw_late1 late1 vss 5f
cw_late late vss 5f
cw_late_b late_b vss 5f

.ends lpf

.subckt lpf_nand vdd vss a b y yb
xmpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna yb a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmip y yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lpf_nand

.subckt lpf_tg vdd vss a b g gb w=2
* equal widths so the gate overlaps cancel
xmn a g b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xmp a gb b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends lpf_tg
