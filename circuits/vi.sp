.subckt vi vdd vss vs_p vs_n out ibias track steer_up steer_dn cs0 cs1 cs2

* bias diode, 2 uA in
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* input pair, area for offset
xm2 f1 vs_p s1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 f2 vs_n s2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration sets g_vi
xr1 s1 tail vss sky130_fd_pr__res_high_po w=0.35 l=700
xr2 s2 tail vss sky130_fd_pr__res_high_po w=0.35 l=700
* tail 0.5 uA
xm4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold sources 0.5 uA, long for matching
xm5 f1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xm6 f2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xm7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xm8 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* cascodes, weak inversion for headroom
xm9 c1 vcas f1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 out gcas f2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 vcas ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* output mirror 0.25 uA
xm13 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 om gmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode holds om near c1 so the mirror sees equal drain voltages
xm15 out vbc om vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 vbc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 vbc vbc nb vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track low parks the cascode and mirror gates at the rails, which cuts the path from out
xm19 gcas track vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm20 gcas track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm21 gmir track c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm22 gmir trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering enables, only while track is low
xm23 trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm24 trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm25 upb steer_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm26 upb steer_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm27 dnb steer_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm28 dnb steer_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm29 up_en upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm30 up_en track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm31 up_en upb nu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm32 nu track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm33 dn_en dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm34 dn_en track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm35 dn_en dnb nd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm36 nd track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm37 dn_enb dn_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm38 dn_enb dn_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* steer up, 1 uA branch switched with the enable, 4:1 source
xm39 sbias ibias ns vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm40 ns up_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm41 sbias sbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm42 sbias up_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm43 out sbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* steer down, 2:1 sink
xm44 gdn dn_en ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm45 gdn dn_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm46 out gdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* wire estimates
cw_vs_p vs_p vss 3f
cw_vs_n vs_n vss 3f
cw_out out vss 5f
cw_f1 f1 vss 2f
cw_f2 f2 vss 2f
cw_c1 c1 vss 2f
cw_gmir gmir vss 2f

.ends vi
