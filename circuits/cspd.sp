.subckt cspd vdd vss p pb vin_p vin_n vs_p vs_n ibias rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2

* transconductor pair, size fixed by the ring's dummy loads
xm1 vs_p gp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 vs_n gn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The ring crosses at about 0.58 V, too low for the pair to carry the tail current, so the tail
* collapsed at every crossing and repaid the charge to one side. The gates are ac coupled and
* sit on the ibias pin, about 0.95 V; 500 kohm with 40 fF keeps the phase lead near 3 ps.
xc1 vin_p gp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xc2 vin_n gn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xr1 gp ibias vss sky130_fd_pr__res_high_po w=0.35 l=500
xr2 gn ibias vss sky130_fd_pr__res_high_po w=0.35 l=500

* tail switch, about 15 mV drop at 75 uA
xm3 tail p sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy takes back the switch's channel charge; oversized, it also offsets the tail's charge at the edges
xm4 tail pb tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate bias: the mirror diode plus 0.24 V keeps the tail off the floor at a crossing
xr3 ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=47
xc3 ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail mirror 15:1 from the 5 uA diode, short for headroom
xm5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15 mult=15
* holds the mirror gate through the tail's switching kick
xc4 nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* c_s corner step decode
xm7 csb0 cs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 csb0 cs0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm9 csb1 cs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 csb1 cs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Each r_d segment carries its own c_s across it, so the series chain stays close to a single
* pole at every rd code. Segments are 6 kohm units: 10, 1, 2, 4, 8. The switched segments run
* at 32 ns against 46 ns for the base, which holds k flat across codes against the load that
* vi and the wiring put on vs_p and vs_n.

* load of vs_p
xr4 vs_p np1 vss sky130_fd_pr__res_high_po w=0.69 l=126.27
xr5 np1 np2 vss sky130_fd_pr__res_high_po w=0.69 l=11.62
xr6 np2 np3 vss sky130_fd_pr__res_high_po w=0.69 l=24.36
xr7 np3 np4 vss sky130_fd_pr__res_high_po w=0.69 l=49.84
xr8 np4 vdd vss sky130_fd_pr__res_high_po w=0.69 l=100.8
xc5 vs_p np1 sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86
xc6 np1 np2 sky130_fd_pr__cap_mim_m3_1 w=47.68 l=47.68
xc7 np2 np3 sky130_fd_pr__cap_mim_m3_1 w=33.67 l=33.67
xc8 np3 np4 sky130_fd_pr__cap_mim_m3_1 w=23.77 l=23.77
xc9 np4 vdd sky130_fd_pr__cap_mim_m3_1 w=16.76 l=16.76

* segment bypass, sized for ron*c near 1 ns so a bypassed segment settles early in the cycle
xm11 np1 rd0 np2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm12 np2 rd1 np3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm13 np3 rd2 np4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm14 np4 rd3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* corner step, 15 % and 30 % of each segment
xc10 vs_p pa0 sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42
xc11 vs_p pb0 sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
xc12 np1 pa1 sky130_fd_pr__cap_mim_m3_1 w=19.94 l=19.94
xc13 np1 pb1 sky130_fd_pr__cap_mim_m3_1 w=28.27 l=28.27
xc14 np2 pa2 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06
xc15 np2 pb2 sky130_fd_pr__cap_mim_m3_1 w=19.94 l=19.94
xc16 np3 pa3 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc17 np3 pb3 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06
xc18 np4 pa4 sky130_fd_pr__cap_mim_m3_1 w=6.95 l=6.95
xc19 np4 pb4 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xm15 pa0 csb0 np1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 pb0 csb1 np1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 pa1 csb0 np2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 pb1 csb1 np2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 pa2 csb0 np3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 pb2 csb1 np3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm21 pa3 csb0 np4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm22 pb3 csb1 np4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm23 pa4 csb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24 pb4 csb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load of vs_n, a copy of vs_p
xr9 vs_n nn1 vss sky130_fd_pr__res_high_po w=0.69 l=126.27
xr10 nn1 nn2 vss sky130_fd_pr__res_high_po w=0.69 l=11.62
xr11 nn2 nn3 vss sky130_fd_pr__res_high_po w=0.69 l=24.36
xr12 nn3 nn4 vss sky130_fd_pr__res_high_po w=0.69 l=49.84
xr13 nn4 vdd vss sky130_fd_pr__res_high_po w=0.69 l=100.8
xc20 vs_n nn1 sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86
xc21 nn1 nn2 sky130_fd_pr__cap_mim_m3_1 w=47.68 l=47.68
xc22 nn2 nn3 sky130_fd_pr__cap_mim_m3_1 w=33.67 l=33.67
xc23 nn3 nn4 sky130_fd_pr__cap_mim_m3_1 w=23.77 l=23.77
xc24 nn4 vdd sky130_fd_pr__cap_mim_m3_1 w=16.76 l=16.76
xm25 nn1 rd0 nn2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm26 nn2 rd1 nn3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm27 nn3 rd2 nn4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm28 nn4 rd3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc25 vs_n na0 sky130_fd_pr__cap_mim_m3_1 w=7.42 l=7.42
xc26 vs_n nb0 sky130_fd_pr__cap_mim_m3_1 w=10.55 l=10.55
xc27 nn1 na1 sky130_fd_pr__cap_mim_m3_1 w=19.94 l=19.94
xc28 nn1 nb1 sky130_fd_pr__cap_mim_m3_1 w=28.27 l=28.27
xc29 nn2 na2 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06
xc30 nn2 nb2 sky130_fd_pr__cap_mim_m3_1 w=19.94 l=19.94
xc31 nn3 na3 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xc32 nn3 nb3 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06
xc33 nn4 na4 sky130_fd_pr__cap_mim_m3_1 w=6.95 l=6.95
xc34 nn4 nb4 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xm29 na0 csb0 nn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm30 nb0 csb1 nn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31 na1 csb0 nn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32 nb1 csb1 nn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm33 na2 csb0 nn3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm34 nb2 csb1 nn3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm35 na3 csb0 nn4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm36 nb3 csb1 nn4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm37 na4 csb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm38 nb4 csb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_vs_p vs_p vss 5f
cw_vs_n vs_n vss 5f
cw_tail tail vss 2f
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_sink sink vss 2f
cw_ibias ibias vss 3f

.ends cspd
