.subckt window vdd vss vctrl ibias wide win_hi win_lo tap_mid tap_lo tap_hi

* ladder, about 116 kohm and 15 ua; taps at 0.6767, 0.5367, 0.5237, 0.4978, 0.4719, 0.4434,
* 0.3267 of vdd, that is 0.87, 0.69, 0.6733, 0.64, 0.6067, 0.57, 0.42 of vdd in vreg terms:
* the regulator puts 9/7 of vctrl on the ring, and the top segment carries the other 2/7.
* the wide taps sit outside the narrow ones by the supply and temperature drift of the
* locked vctrl plus the ladder's own move with vdd. wide poly for matching of the trim taps
xr_top vdd wide_hi vss sky130_fd_pr__res_high_po w=1.41 l=161.23
xr_wn wide_hi narrow_hi vss sky130_fd_pr__res_high_po w=1.41 l=69.13
xr_nt narrow_hi tap_hi vss sky130_fd_pr__res_high_po w=1.41 l=5.30
xr_mid_hi tap_hi tap_mid vss sky130_fd_pr__res_high_po w=1.41 l=11.81
xr_mid_lo tap_mid tap_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.81
xr_tn tap_lo narrow_lo vss sky130_fd_pr__res_high_po w=1.41 l=13.12
xr_nw narrow_lo wide_lo vss sky130_fd_pr__res_high_po w=1.41 l=57.41
xr_bot wide_lo vss vss sky130_fd_pr__res_high_po w=1.41 l=162.92

* threshold select, narrow while wide is low
xm_wip wide_b wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_win wide_b wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg_nh vdd vss narrow_hi ref_hi wide_b wide window_tg
xtg_wh vdd vss wide_hi ref_hi wide wide_b window_tg
xtg_nl vdd vss narrow_lo ref_lo wide_b wide window_tg
xtg_wl vdd vss wide_lo ref_lo wide wide_b window_tg

* bias diode, 2 ua
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcmp_hi vdd vss vctrl ref_hi ibias win_hi window_cmp
xcmp_lo vdd vss ref_lo vctrl ibias win_lo window_cmp

* wire estimates
cw_ref_hi ref_hi vss 2f
cw_ref_lo ref_lo vss 2f
cw_wide_b wide_b vss 1f
cw_ibias ibias vss 3f

.ends window

.subckt window_cmp vdd vss inp inn nbias out

* tail, 1 ua
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, low threshold for the 0.55 v bottom of the wide window (ss), 8 um2 for about
* 2 mv of offset
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, low threshold so the pair stays saturated at the 1.28 v top of the wide window
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis, a tenth of the tail added to the winning side
xmh_src h nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh_sw d1 out h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, 1 ua sink
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

.subckt window_tg vdd vss a b g gb
xmn a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a gb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends window_tg
