.subckt cspd vdd vss p pb vin_p vin_n vs_p vs_n ibias rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2

* transconductor pair, size fixed by the ring's dummy loads
xm1 dp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 dn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gates ac coupled from the ring, biased at 3/4 of vdd through 500 kohm
xc1 vin_p gp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xc2 vin_n gn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xr1 gp vg vss sky130_fd_pr__res_high_po w=0.35 l=500
xr2 gn vg vss sky130_fd_pr__res_high_po w=0.35 l=500

* The tail node follows the higher gate, so it falls before each crossing and rises after it,
* and its charge moves from the side that leads to the side that follows (about 50 ps of
* offset at tt). These lvt gate-drain capacitors, off at every corner, pull the same charge
* the other way.
xm3 dp gp dp vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm4 dn gn dn vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* The drains are steered to vs_p and vs_n during the window and to vdd between windows, so
* the tail current never stops and no tail charge crosses a window edge.
xm5 dp pb vs_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 dn pb vs_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 dp p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 dn p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail source, i_t = v_t/r_t with r_t of 2.5 r_d units; short and narrow for a small tail node
xm9 tail nt st vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt st vss vss cspd_rt

* reference taps at 5/24 (v_t) and 18/24 (gate bias) of vdd. Since v_t is a ratio of vdd and
* r_t is made of R_D units, i_t*R_D moves with vdd alone (+-5 %), not with process or temperature.
xdiv vdd vg vt vss cspd_div
xc3 vg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 vt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* amplifier bias, 2.5 uA from the 5 uA pin
xm10 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 ta pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier holding st at vt; pmos input for the 0.36 V input, area for offset
xm14 da vt ta vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm15 nt st ta vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm16 da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 nt da vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole
xc5 nt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* c_s step decode
xm18 csb0 cs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 csb0 cs0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm20 csb1 cs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm21 csb1 cs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm22 csb2 cs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm23 csb2 cs2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* R_D is a chain of 6 kohm units: a base of 20 and bypassed segments of 16, 8, 4, 2 and 1
* (rd4 to rd0 high puts a segment in), the small segments next to vdd where their wide
* switches load the slow mode least. Each segment carries its own C_S, so the chain keeps
* close to one pole at every code. The segment time constants are graded (43 ns for the base,
* 25 to 28 ns for the others) against the fixed load on vs_p and vs_n and on the resistors'
* own nodes, whose share of the pole grows with R_D. Each C_S is a base of 0.54 and steps of
* 0.153, 0.306 and 0.612 switched by cs0, cs1 and cs2: against that same fixed load the pole then
* moves by the multiplier 0.64 + 0.12*cs at code 12. Bypass switches are sized for
* r_on*C near 1 ns and step switches for 0.7 ns or less.

* load of vs_p
xrpb vs_p np1 vss cspd_r20
xrp4 np1 np2 vss cspd_r16
xrp3 np2 np3 vss cspd_r8
xrp2 np3 np4 vss cspd_r4
xrp1 np4 np5 vss cspd_r2
xrp0 np5 vdd vss cspd_r1
xcpb vs_p np1 sky130_fd_pr__cap_mim_m3_1 w=9.70 l=9.70
xcpb0 vs_p cpb0 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09
xcpb1 vs_p cpb1 sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26
xcpb2 vs_p cpb2 sky130_fd_pr__cap_mim_m3_1 w=10.33 l=10.33
xmpb0 cpb0 csb0 np1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb1 cpb1 csb1 np1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpb2 cpb2 csb2 np1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4 np1 np2 sky130_fd_pr__cap_mim_m3_1 w=8.68 l=8.68
xcp40 np1 cp40 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xcp41 np1 cp41 sky130_fd_pr__cap_mim_m3_1 w=6.50 l=6.50
xcp42 np1 cp42 sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25
xmp40 cp40 csb0 np2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp41 cp41 csb1 np2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp42 cp42 csb2 np2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp4 np1 rd4 np2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp3 np2 np3 sky130_fd_pr__cap_mim_m3_1 w=12.09 l=12.09
xcp30 np2 cp30 sky130_fd_pr__cap_mim_m3_1 w=6.37 l=6.37
xcp31 np2 cp31 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xcp32 np2 cp32 sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xmp30 cp30 csb0 np3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp31 cp31 csb1 np3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp32 cp32 csb2 np3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp3 np2 rd3 np3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 np3 np4 sky130_fd_pr__cap_mim_m3_1 w=16.49 l=16.49
xcp20 np3 cp20 sky130_fd_pr__cap_mim_m3_1 w=8.71 l=8.71
xcp21 np3 cp21 sky130_fd_pr__cap_mim_m3_1 w=12.38 l=12.38
xcp22 np3 cp22 sky130_fd_pr__cap_mim_m3_1 w=17.57 l=17.57
xmp20 cp20 csb0 np4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp21 cp21 csb1 np4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp22 cp22 csb2 np4 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp2 np3 rd2 np4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp1 np4 np5 sky130_fd_pr__cap_mim_m3_1 w=23.62 l=23.62
xcp10 np4 cp10 sky130_fd_pr__cap_mim_m3_1 w=12.51 l=12.51
xcp11 np4 cp11 sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75
xcp12 np4 cp12 sky130_fd_pr__cap_mim_m3_1 w=25.16 l=25.16
xmp10 cp10 csb0 np5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp11 cp11 csb1 np5 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp12 cp12 csb2 np5 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmp1 np4 rd1 np5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcp0 np5 vdd sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
xcp00 np5 cp00 sky130_fd_pr__cap_mim_m3_1 w=17.70 l=17.70
xcp01 np5 cp01 sky130_fd_pr__cap_mim_m3_1 w=25.10 l=25.10
xcp02 np5 cp02 sky130_fd_pr__cap_mim_m3_1 w=35.56 l=35.56
xmp00 cp00 csb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp01 cp01 csb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmp02 cp02 csb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xmp0 np5 rd0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* load of vs_n, a copy of vs_p
xrnb vs_n nn1 vss cspd_r20
xrn4 nn1 nn2 vss cspd_r16
xrn3 nn2 nn3 vss cspd_r8
xrn2 nn3 nn4 vss cspd_r4
xrn1 nn4 nn5 vss cspd_r2
xrn0 nn5 vdd vss cspd_r1
xcnb vs_n nn1 sky130_fd_pr__cap_mim_m3_1 w=9.70 l=9.70
xcnb0 vs_n cnb0 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09
xcnb1 vs_n cnb1 sky130_fd_pr__cap_mim_m3_1 w=7.26 l=7.26
xcnb2 vs_n cnb2 sky130_fd_pr__cap_mim_m3_1 w=10.33 l=10.33
xmnb0 cnb0 csb0 nn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb1 cnb1 csb1 nn1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb2 cnb2 csb2 nn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn4 nn1 nn2 sky130_fd_pr__cap_mim_m3_1 w=8.68 l=8.68
xcn40 nn1 cn40 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xcn41 nn1 cn41 sky130_fd_pr__cap_mim_m3_1 w=6.50 l=6.50
xcn42 nn1 cn42 sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25
xmn40 cn40 csb0 nn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn41 cn41 csb1 nn2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn42 cn42 csb2 nn2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn4 nn1 rd4 nn2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn3 nn2 nn3 sky130_fd_pr__cap_mim_m3_1 w=12.09 l=12.09
xcn30 nn2 cn30 sky130_fd_pr__cap_mim_m3_1 w=6.37 l=6.37
xcn31 nn2 cn31 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xcn32 nn2 cn32 sky130_fd_pr__cap_mim_m3_1 w=12.88 l=12.88
xmn30 cn30 csb0 nn3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn31 cn31 csb1 nn3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn32 cn32 csb2 nn3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn3 nn2 rd3 nn3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 nn3 nn4 sky130_fd_pr__cap_mim_m3_1 w=16.49 l=16.49
xcn20 nn3 cn20 sky130_fd_pr__cap_mim_m3_1 w=8.71 l=8.71
xcn21 nn3 cn21 sky130_fd_pr__cap_mim_m3_1 w=12.38 l=12.38
xcn22 nn3 cn22 sky130_fd_pr__cap_mim_m3_1 w=17.57 l=17.57
xmn20 cn20 csb0 nn4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn21 cn21 csb1 nn4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn22 cn22 csb2 nn4 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn2 nn3 rd2 nn4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn1 nn4 nn5 sky130_fd_pr__cap_mim_m3_1 w=23.62 l=23.62
xcn10 nn4 cn10 sky130_fd_pr__cap_mim_m3_1 w=12.51 l=12.51
xcn11 nn4 cn11 sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75
xcn12 nn4 cn12 sky130_fd_pr__cap_mim_m3_1 w=25.16 l=25.16
xmn10 cn10 csb0 nn5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn11 cn11 csb1 nn5 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn12 cn12 csb2 nn5 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmn1 nn4 rd1 nn5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcn0 nn5 vdd sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
xcn00 nn5 cn00 sky130_fd_pr__cap_mim_m3_1 w=17.70 l=17.70
xcn01 nn5 cn01 sky130_fd_pr__cap_mim_m3_1 w=25.10 l=25.10
xcn02 nn5 cn02 sky130_fd_pr__cap_mim_m3_1 w=35.56 l=35.56
xmn00 cn00 csb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn01 cn01 csb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmn02 cn02 csb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xmn0 nn5 rd0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* wire estimates
cw_vs_p vs_p vss 5f
cw_vs_n vs_n vss 5f
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_tail tail vss 2f
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_st st vss 2f
cw_nt nt vss 2f

.ends cspd

* R_D unit, the rc timer's width
.subckt cspd_r1 a b vss
xr a b vss sky130_fd_pr__res_high_po w=0.69 l=11.62
.ends cspd_r1

.subckt cspd_r2 a b vss
xr1 a m vss cspd_r1
xr2 m b vss cspd_r1
.ends cspd_r2

.subckt cspd_r4 a b vss
xr1 a m vss cspd_r2
xr2 m b vss cspd_r2
.ends cspd_r4

.subckt cspd_r8 a b vss
xr1 a m vss cspd_r4
xr2 m b vss cspd_r4
.ends cspd_r8

.subckt cspd_r16 a b vss
xr1 a m vss cspd_r8
xr2 m b vss cspd_r8
.ends cspd_r16

.subckt cspd_r20 a b vss
xr1 a m vss cspd_r16
xr2 m b vss cspd_r4
.ends cspd_r20

* r_t, two strings of five units in parallel
.subckt cspd_rt a b vss
xr1 a m1 vss cspd_r4
xr2 m1 b vss cspd_r1
xr3 a m2 vss cspd_r4
xr4 m2 b vss cspd_r1
.ends cspd_rt

* 24 equal units, 1.2 Mohm
.subckt cspd_div top g t vss
xr1 top n1 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr6 n5 g vss sky130_fd_pr__res_high_po w=0.35 l=47
xr7 g n7 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr18 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr19 n18 t vss sky130_fd_pr__res_high_po w=0.35 l=47
xr20 t n20 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr21 n20 n21 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr22 n21 n22 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr23 n22 n23 vss sky130_fd_pr__res_high_po w=0.35 l=47
xr24 n23 vss vss sky130_fd_pr__res_high_po w=0.35 l=47
.ends cspd_div
