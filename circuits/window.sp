.subckt window vdd vss vctrl ibias wide win_hi win_lo tap_mid tap_lo tap_hi

* ladder, about 90 kohm and 20 ua
* wide poly for matching of the trim taps
xr_top vdd ref_hi vss sky130_fd_pr__res_high_po w=1.41 l=99.04
xr_hi ref_hi tap_hi vss sky130_fd_pr__res_high_po w=1.41 l=29.51
xr_mid_hi tap_hi tap_mid vss sky130_fd_pr__res_high_po w=1.41 l=12.13
xr_mid_lo tap_mid tap_lo vss sky130_fd_pr__res_high_po w=1.41 l=12.13
xr_lo tap_lo ref_lo vss sky130_fd_pr__res_high_po w=1.41 l=29.51
xr_bot ref_lo vss vss sky130_fd_pr__res_high_po w=1.41 l=211.35

* bias diode, 2 ua
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcmp_hi vdd vss vctrl ref_hi ibias win_hi window_cmp
xcmp_lo vdd vss ref_lo vctrl ibias win_lo window_cmp

* wire estimates
cw_ref_hi ref_hi vss 2f
cw_ref_lo ref_lo vss 2f
cw_ibias ibias vss 3f

.ends window

.subckt window_cmp vdd vss inp inn nbias out

* tail, 1 ua
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, sized for a few mv of offset
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 o1 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis, a quarter of the tail added to the winning side
xmh_src h nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh_sw d1 out h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, 1 ua sink
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 o2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
xm7 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw_tail tail vss 1f
cw_d1 d1 vss 1f
cw_o1 o1 vss 1f
cw_o2 o2 vss 1f
cw_out out vss 3f

.ends window_cmp
