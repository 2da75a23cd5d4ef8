.subckt cspll vdd vss ref_in en clk_out ref_clk div_out ds0 ds1 ds2 ds3 ds4 ds5 win_hi win_lo rc_done
+ band0 band1 band2 band3 rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 tp0 tp1 tp2 n0 n1 n2 n3
+ div_en track steer_up steer_dn preset0 preset1 rc_start wide

* bias and reference path
xbias vdd vss en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre bias
xpulse vdd vss ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl i_pg ref_clk p pb pulsegen

* detector, v/i and filter
xcspd vdd vss p pb ph1 phb1 vs_p vs_n i_cspd rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 cspd
xvi vdd vss vs_p vs_n vctrl i_vi track steer_up steer_dn cs0 cs1 cs2 rd3 rd4 vi
xlpf vdd vss vctrl i_pre preset0 preset1 tap_mid tap_lo tap_hi lpf

* regulated ring
xldo vdd vss en vctrl vreg i_ldo ldo
xring vreg vss band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 ring

* output and acquisition
xbuf vdd vss ph3 phb3 div_en clk_out clk_div clkbuf
xdiv vdd vss clk_div div_en n0 n1 n2 n3 ref_clk div_out ds0 ds1 ds2 ds3 ds4 ds5 divider
xwin vdd vss vctrl i_win wide win_hi win_lo tap_mid tap_lo tap_hi window
xrc vdd vss i_rc rc_start rc_done rccal

* wire estimates between blocks
cw_ph1 ph1 vss 3f
cw_phb1 phb1 vss 3f
cw_ph3 ph3 vss 3f
cw_phb3 phb3 vss 3f
cw_vs_p vs_p vss 4f
cw_vs_n vs_n vss 4f
cw_p p vss 5f
cw_pb pb vss 5f
cw_vctrl vctrl vss 10f
cw_vreg vreg vss 20f
cw_clk_div clk_div vss 5f
cw_ref_clk ref_clk vss 10f
cw_taps tap_mid vss 5f
.ends cspll
