.subckt bias vdd vss en i_cspd i_vi i_ldo i_win i_rc i_pg i_pre

* enable inverter, minimum size
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier core, k = 8, 2 ua a branch
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* core resistor, about 46 kohm
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=45

* start-up, released once nb rises
* the sense has 4x the core's w/l so that it beats the weak pull-up at every corner.
* the pull-up stops at l = 15: at w = 0.42 the ss model rejects l = 20.
xmst_p st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst_n st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmst_c st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disable clamps, minimum size
xmoff_n nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_p pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate bias, 1 ua
xmcb_n pc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode leaves the mirror drains about 0.2 v below vdd
xmcb_p pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded output mirrors, long channel, 1 ua a unit
xmo_cspd d_cspd pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_cspd i_cspd pc d_cspd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_vi d_vi pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_vi i_vi pc d_vi vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_ldo d_ldo pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_ldo i_ldo pc d_ldo vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_win d_win pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_win i_win pc d_win vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_rc d_rc pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_rc i_rc pc d_rc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_pg d_pg pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_pg i_pg pc d_pg vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_pre d_pre pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc_pre i_pre pc d_pre vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_nb nb vss 3f
cw_pb pb vss 10f
cw_pc pc vss 8f
cw_st st vss 1f

.ends bias
