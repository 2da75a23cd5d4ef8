.subckt lpf vdd vss vctrl ibias preset0 preset1 tap_mid tap_lo tap_hi

* filter, 12.5 kohm, 150 pf, 0.4 pf
xr vctrl c1 vss sky130_fd_pr__res_high_po w=1.41 l=53
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8 m=83
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* preset decode, minimum size
xm_i0p p0b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_i0n p0b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_i1p p1b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_i1n p1b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_mid vdd vss p1b preset0 mid mid_b lpf_nand
xsel_lo vdd vss preset1 p0b lo lo_b lpf_nand
xsel_hi vdd vss preset1 preset0 hi hi_b lpf_nand
xsel_on vdd vss p0b p1b on_b on lpf_nand

* tap select onto the preset bus
xtg_mid vdd vss tap_mid bus mid mid_b lpf_tg w=8
xtg_lo vdd vss tap_lo bus lo lo_b lpf_tg w=8
xtg_hi vdd vss tap_hi bus hi hi_b lpf_tg w=8

* bus to the filter nodes
xtg_vctrl vdd vss bus vctrl on on_b lpf_tg w=2
xtg_c1 vdd vss bus c1 on on_b lpf_tg w=8

* wire estimates
cw_bus bus vss 5f
cw_on on vss 2f
cw_on_b on_b vss 2f
cw_c1 c1 vss 5f

.ends lpf

.subckt lpf_nand vdd vss a b y yb
xmpa yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna yb a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmip y yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lpf_nand

.subckt lpf_tg vdd vss a b g gb w=2
* equal widths so the gate overlaps cancel
xmn a g b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xmp a gb b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends lpf_tg
