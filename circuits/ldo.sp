.subckt ldo vdd vss en vctrl vreg ibias

* enable inverter, minimum size
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias diode and 4x tail, long for matching, wide for headroom under the pair
xmbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, low threshold and wide: vctrl reaches down to 0.61 v at ff and -40 c
xm1 gate vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback divider, vreg = 9/7 of vctrl: two units over seven of one size, wide for matching.
* the replica regulator in pulsegen has the same ratio. 10 kohm a unit, 17 ua at the top
xrf1 vreg f1 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf2 f1 fb vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf3 fb f3 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf9 f8 vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2

* the divider's own pole would sit inside the loop: capacitors in the same 7 to 2 share,
* the bottom one counting the input gate, keep its ratio flat to high frequency
xcf1 vreg fb sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=7
xcf2 fb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* mirror load, low threshold so its diode sits near the pass gate voltage
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device, 1.9 ma at 0.22 v drop with its gate at 0.85 v: band 0 at the top of the wide
* window at ss
xmp vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=48 ad=1.45 as=1.45 pd=10.58 ps=10.58

* miller compensation, twice the area of the unity-gain regulator's for the wider pair's gm,
* and output decoupling
xcc vreg gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcl vreg vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* disable: tail off, pass gate high, vreg low
xmbo ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdis vreg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_gate gate vss 5f
cw_mirror mirror vss 2f
cw_tail tail vss 2f
cw_fb fb vss 2f
cw_vreg vreg vss 20f
.ends ldo
