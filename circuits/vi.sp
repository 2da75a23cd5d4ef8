.subckt vi vdd vss vs_p vs_n out ibias track steer_up steer_dn cs0 cs1 cs2 rd3 rd4

* ibias diode, 2 uA, alone on its node so that it settles with the bias block
xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 ad=0.78 as=0.78 pd=6 ps=6

* ng, the gate line of every nmos unit (about 25 pf), follows ibias through a unity-gain
* buffer. The units copy ng, not the diode, so the buffer's offset moves them all alike and
* leaves out balanced.
* lvt pair, for tail headroom at ff
xa1 oa ibias ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 ng ng ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide mirror, low systematic offset
xa3 oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4 ng oa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, 9 uA
xat ot ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* slew boost while su is high
xab ob ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xas ot su ob vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up timer. tc starts at vdd through xct and a copy of the bias pulls it down, so su
* is high for about 1.5 us after the bias arrives. Every boost it enables has a device gated
* by ibias in series, so that nothing flows while en is low; xtp then recharges tc.
* bias copy, 0.3 uA
xtn tc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
* weak with the bias on
xtp tc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct vdd tc sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* long first inverter for the slow ramp
xi1n tcb tc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p tcb tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n su tcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p su tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Input pair, 1 uA a side, gm*r_s about 12. l = 0.5 keeps cgs near 35 ff against the
* 115 ff lead capacitor; 16 um2 gives about 1 nA of output offset.
xm1 f1 vs_p s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xm2 f2 vs_n s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* Degeneration, 400 kohm a side to the common point mid, which carries no dc current and is
* an ac ground for the differential signal. Minimum width keeps the poly's own capacitance
* small against the lead capacitor.
xrs1 s1 mid vss sky130_fd_pr__res_high_po w=0.35 l=400
xrs2 s2 mid vss sky130_fd_pr__res_high_po w=0.35 l=400

* Lead zero: r_s*c_z = 45.5 ns * m(cs)/m(3), m = 0.64 + 0.12*cs, on the detector's r_d*c_s.
* Per side, a fixed part (mim, the node's own 10 ff and the idle zero steps' 3 ff below), and
* 15, 29 and 57 ff switched by cs0, cs1 and cs2. The switches sit on mid so that their
* junctions do not load s1 and s2; lvt devices stay on at mid, 1.1 v, in the ss corner.
xcf1 s1 mid sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38
xcf2 s2 mid sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38
xca1 s1 xa1 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xca2 s2 xa2 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xcb1 s1 xb1 sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67
xcb2 s2 xb2 sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67
xcc1 s1 xc1 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xcc2 s2 xc2 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
xga1 xa1 cs0 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xga2 xa2 cs0 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xgb1 xb1 cs1 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb2 xb2 cs1 mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc1 xc1 cs2 mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc2 xc2 cs2 mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Zero steps on the rd code. The detector's r_d*c_s grows by 7 to 21 % from its lowest to its
* highest value over the rd codes, most at the top codes, because its fixed load takes a
* larger share of the pole as r_d grows. The lead capacitor therefore steps up by about 5 % at
* rd4 (codes 16 to 31) and by as much again at rd4 and rd3 together (codes 24 to 31). Each of
* the four parts has its own steps, so that a step is the same fraction at every cs code. They
* are built of 0.78 ff vpp units, because the smallest is well below the smallest mim. An idle
* step still loads s1 through its floating plate's own 0.4 to 0.6 ff, which takes 0.26 to 0.53
* ff off the step. The unit counts (6, 1, 2 and 4) allow for it, and the fixed mim part above
* is smaller by the 3.2 ff that the idle steps put on it.
xz4f1 z4f1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xz4f2 z4f2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xz4a1 z4a1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=1
xz4a2 z4a2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=1
xz4b1 z4b1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=2
xz4b2 z4b2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=2
xz4c1 z4c1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=4
xz4c2 z4c2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=4
xz34f1 z34f1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xz34f2 z34f2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xz34a1 z34a1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=1
xz34a2 z34a2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=1
xz34b1 z34b1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=2
xz34b2 z34b2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=2
xz34c1 z34c1 s1 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=4
xz34c2 z34c2 s2 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=4
* Every step has its own minimum lvt switch to mid, gated by the rd bits and its part's cs
* bit, so that an idle plate floats alone. Hung on a cs part's switched node instead, each
* idle step loaded s1 by about 0.6 ff more while that part was off, because an idle switch
* between two floating nodes near vss still conducts. On, a switch has 4 to 93 kohm (ff to
* ss) against 10 mohm and more for a step at the zero. Its junction on mid leaks some 12 pa
* at ss, 125 c, whatever its state; half of the current drawn from mid reaches out, so the
* sixteen switches add about 0.1 na to the output error there.
xw4f1 z4f1 rd4 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4f2 z4f2 rd4 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4a1 z4a1 g4a mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4a2 z4a2 g4a mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4b1 z4b1 g4b mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4b2 z4b2 g4b mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4c1 z4c1 g4c mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw4c2 z4c2 g4c mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34f1 z34f1 rd34 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34f2 z34f2 rd34 mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34a1 z34a1 g34a mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34a2 z34a2 g34a mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34b1 z34b1 g34b mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34b2 z34b2 g34b mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34c1 z34c1 g34c mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw34c2 z34c2 g34c mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* step gates
xg34 vdd vss rd4 rd3 rd34 vi_and
xg4a vdd vss rd4 cs0 g4a vi_and
xg4b vdd vss rd4 cs1 g4b vi_and
xg4c vdd vss rd4 cs2 g4c vi_and
xg34a vdd vss rd34 cs0 g34a vi_and
xg34b vdd vss rd34 cs1 g34b vi_and
xg34c vdd vss rd34 cs2 g34c vi_and

* Output fold. Only side 2 reaches out, so no mirror carries the signal; side 1 dumps its
* current to vss through the same cascode so that f1 sits at f2.
* f2 source, 6 pmos units, 1.5 uA
xf2a f2 pf vdd vi_pu
xf2b f2 pf vdd vi_pu
xf2c f2 pf vdd vi_pu
xf2d f2 pf vdd vi_pu
xf2e f2 pf vdd vi_pu
xf2f f2 pf vdd vi_pu
* f1 source, the same current from one device; its error only moves f1
xf1t f1 pf f1a vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6
xf1 f1a pf vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=20 ad=3.19 as=3.19 pd=22.6 ps=22.6
* Cascodes, 0.5 uA. Weak inversion for headroom: f2 sits 0.47 v below vdd and out at
* mid-window leaves them 0.14 v in the ss corner. Their gm sets the f2 pole and, against the input
* pair's drain conductance, the part of the signal lost between the zero and the pole.
xc1 vss vcasp f1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2
xc2 out gcas f2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=2 mult=2

* pmos reference: 6 nmos units into 6 pmos units like the f2 source. The diode is closed
* through the follower xh, so pf (about 20 pf) is held at low impedance and settles with
* this loop, not with the units' gm against their own gates. The loop crosses near 250 khz,
* where the long units' own lag already costs some 25 degrees. The nmos units sit under a
* cascode like the tails, so every nmos unit sees the same drain voltage.
xp0a p0 ng vss vi_nu
xp0b p0 ng vss vi_nu
xp0c p0 ng vss vi_nu
xp0d p0 ng vss vi_nu
xp0e p0 ng vss vi_nu
xp0f p0 ng vss vi_nu
* like the tail cascodes
xp0k pfd vcasn p0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
xpka fk pf vdd vi_pu
xpkb fk pf vdd vi_pu
xpkc fk pf vdd vi_pu
xpkd fk pf vdd vi_pu
xpke fk pf vdd vi_pu
xpkf fk pf vdd vi_pu
xcpk pfd vcasq fk vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=6 mult=6
* lvt follower, so that pfd stays below fk at ss
xh vdd pfd pf vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* its 10 uA load, which places the follower's pole
xhs pf ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While su is high, an lvt diode pulls pf down from vdd and lets go near its working level.
xhb pf pf pb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhw pb su pc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhl pc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Compensation, 4.4 pf for 60 degrees of margin. Its lower plate on ng lifts pfd with ng as
* the bias arrives, so the follower holds pf near its level from the start.
xcc pfd ng sky130_fd_pr__cap_mim_m3_1 w=47 l=47

* nmos cascode gate from a replica of pf: pr carries one unit's current like pf, since xrpb
* returns its current through xbn, and the cascoded units' drains sit at pr. Taken from pf
* itself, the gate closed a second path around the reference loop through xp0k, and ngspice
* needed gmin stepping for every operating point. While su is high, xpr ties pr to pf,
* which it would otherwise reach only with 0.5 uA against two units' gates.
xrpa pr pr vdd vi_pu
xrna pr ng vss vi_nu
xrnb pr ng vss vi_nu
xrpb vcasn pr vdd vi_pu
xbn vcasn vcasn pr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr pr su pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails, 4 units a side
xs1a t1 ng vss vi_nu
xs1b t1 ng vss vi_nu
xs1c t1 ng vss vi_nu
xs1d t1 ng vss vi_nu
xs1k s1 vcasn t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xs2a t2 ng vss vi_nu
xs2b t2 ng vss vi_nu
xs2c t2 ng vss vi_nu
xs2d t2 ng vss vi_nu
xs2k s2 vcasn t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* output sink, 2 units
xn2a n2d ng vss vi_nu
xn2b n2d ng vss vi_nu
xn2k out gcasn n2d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* pmos cascode gate: the diode matches the cascodes' density, so f2 sits one resistor drop,
* about 0.47 v, below vdd
xba1 vdd ba1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=260
xba2 vcasp vcasp ba1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6
xba3 vcasp ng vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.13 as=0.13 pd=1.48 ps=1.48
* 0.2 pf in place of the reference cascode's gate, which moved to vcasq, to hold vcasp
* when gcas is switched onto it
xcv vdd vcasp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* pulled down while su is high, so that the cascodes conduct before pf settles
xbb vb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbw vcasp su vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The same gate for the reference cascode on its own line. The charge of gcas, switched
* onto vcasp at hand-over, reached pfd and the follower and held out up to 20 na off a
* microsecond after the edge.
xbq1 vdd bq1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=260
xbq2 vcasq vcasq bq1 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.6 ps=14.6
xbq3 vcasq ng vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.13 as=0.13 pd=1.48 ps=1.48
xbqw vcasq su vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track low parks both output cascode gates at the rails, which cuts the path from out, and
* opens a dump cascode beside each, so that f2 and n2d keep their working levels. Without
* the dumps f2 rose to vdd and n2d fell to vss while out was cut; the long units and the pf
* and ng nodes then took over 10 us to come back, and out carried a current decaying
* from 115 na at hand-over (ss, 125 c), which the loop followed as a slow phase drift.
xt1 gcas track vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2 gcas track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3 gcasn track vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4 gcasn trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt5 trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt6 trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt7 gcasd trackb vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt8 gcasd trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt9 gcasnd trackb vcasn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt10 gcasnd track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pmos dump a quarter of xc2, so that its junction costs the f2 pole only about 1 %; it
* holds f2 31 mv above its level in track (ss, 125 c), with the f2 units still saturated.
* The nmos dump is like xn2k: n2d carries no signal.
xc2d vss gcasd f2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2kd vdd gcasnd n2d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* steering enables, only while track is low
xe1 upb steer_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe2 upb steer_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe3 dnb steer_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe4 dnb steer_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe5 up_en upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe6 up_en track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe7 up_en upb nu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe8 nu track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe9 dn_en dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe10 dn_en track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe11 dn_en dnb nd2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe12 nd2 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xe13 dn_enb dn_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xe14 dn_enb dn_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steer up: 1 uA switched branch into a pmos diode, 4:1 into out
xu1 sbias ng us vss sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.42 as=0.42 pd=3.8 ps=3.8
xu2 us up_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3 sbias sbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 sbias up_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu5 out sbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* steer down: 2:1 from ng, gate parked at vss when off
xd1 gdn dn_en ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 gdn dn_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3 out gdn vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 ad=0.78 as=0.78 pd=6 ps=6 m=2 mult=2

* wire estimates
cw_vs_p vs_p vss 3f
cw_vs_n vs_n vss 3f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_mid mid vss 2f
cw_f1 f1 vss 2f
cw_f2 f2 vss 2f
cw_out out vss 5f
cw_pf pf vss 10f
cw_ibias ibias vss 3f
cw_ng ng vss 10f
cw_pfd pfd vss 3f

.ends vi

* nmos unit, 0.25 uA: l = 108 um in six segments for about 0.1 % matching at 0.25 v
* overdrive
.subckt vi_nu d g s
xa d g a s sky130_fd_pr__nfet_01v8 w=2.4 l=18 ad=0.7 as=0.7 pd=5.4 ps=5.4
xb a g b s sky130_fd_pr__nfet_01v8 w=2.4 l=18 ad=0.7 as=0.7 pd=5.4 ps=5.4
xc b g c s sky130_fd_pr__nfet_01v8 w=2.4 l=18 ad=0.7 as=0.7 pd=5.4 ps=5.4
xd c g e s sky130_fd_pr__nfet_01v8 w=2.4 l=18 ad=0.7 as=0.7 pd=5.4 ps=5.4
xe e g f s sky130_fd_pr__nfet_01v8 w=2.4 l=18 ad=0.7 as=0.7 pd=5.4 ps=5.4
xf f g s s sky130_fd_pr__nfet_01v8 w=2.4 l=18 ad=0.7 as=0.7 pd=5.4 ps=5.4
.ends vi_nu

* pmos unit, 0.25 uA: l = 62 um at w = 4.8 saturates within the 0.47 v above f2 in the ss
* corner. The short top segment keeps the long segments' capacitance off the drain.
.subckt vi_pu d g s
xt d g a s sky130_fd_pr__pfet_01v8 w=4.8 l=2 ad=1.39 as=1.39 pd=10.2 ps=10.2
xa a g b s sky130_fd_pr__pfet_01v8 w=4.8 l=20 ad=1.39 as=1.39 pd=10.2 ps=10.2
xb b g c s sky130_fd_pr__pfet_01v8 w=4.8 l=20 ad=1.39 as=1.39 pd=10.2 ps=10.2
xc c g s s sky130_fd_pr__pfet_01v8 w=4.8 l=20 ad=1.39 as=1.39 pd=10.2 ps=10.2
.ends vi_pu

* and gate for the zero steps, minimum size
.subckt vi_and vdd vss a b y
xna yb a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends vi_and
