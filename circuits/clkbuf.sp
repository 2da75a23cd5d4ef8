.subckt clkbuf vdd vss in_p in_n div_en clk_out clk_div
* receiver, one nfet w=1 and one pfet w=2 per input as the ring's dummy loads
xm1 a1 in_p tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 b1 in_n tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input nmos speed both edges, and their opposite duty trends with vreg largely cancel
xm3 a1 in_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 b1 in_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail source, gate at vss
xm5 tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror load, 2:1 with a long narrow diode
* The diode holds the output device on after in_n rises, so the input pfet must overcome it
* and the clk_out fall comes late at cold. This cancels the late clk_out rise of the inverters at -40 C.
xm6 b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm7 a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* restoring stage, pmos width trims duty
xm8 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38

* taper into the clock tree
xm10 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm11 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xm12 clk_out a3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm13 clk_out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58

* divider tap, gated low by div_en
xm14 divb a2 mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm15 mid div_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm16 divb a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm17 divb div_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 clk_div divb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm19 clk_div divb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* wire estimates
cw_a1 a1 vss 2f
cw_b1 b1 vss 2f
cw_tail tail vss 1f
cw_a2 a2 vss 2f
cw_a3 a3 vss 3f
cw_divb divb vss 1f
.ends
