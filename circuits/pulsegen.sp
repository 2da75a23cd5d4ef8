.subckt pulsegen vdd vss ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl ibias ref_clk p pb

* input buffer
xm1 rin_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2 rin_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm3 rbuf rin_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm4 rbuf rin_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* ref_clk driver for 30 fF
xm5 rclk_b rbuf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm6 rclk_b rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm7 ref_clk rclk_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm8 ref_clk rclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* delay line, first stage loaded by the tp bank
xm9 dl1 rbuf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm10 dl1 rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* fixed load sets code 0
xc1 dl1 vss sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
* binary bank, about 0.1 ns a step; an open switch leaves its capacitor floating, and it
* settles clear of the junction within a few windows after a code change
xc2 dl1 ta0 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
xc3 dl1 ta1 sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
xc4 dl1 ta2 sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24
xm11 ta0 tp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12 ta1 tp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm13 ta2 tp2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm14 dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm15 dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm16 dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm17 dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* window gate: low while rbuf is high and the delayed edge has not arrived
xm18 win_b rbuf mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm19 mid dl3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm20 win_b rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm21 win_b dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* p and pb drivers; pb takes one stage more
xm22 p win_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm23 p win_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xm24 win_d win_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm25 win_d win_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xm26 pb win_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm27 pb win_d vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* wire estimates
cw_rbuf rbuf vss 3f
cw_dl1 dl1 vss 2f
cw_win_b win_b vss 2f
cw_p p vss 5f
cw_pb pb vss 5f
cw_ref_clk ref_clk vss 10f

.ends pulsegen
