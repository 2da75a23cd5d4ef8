.subckt ring vreg vss band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3 params: wire=1

* nfets at l = 0.18 with 3.3 um fingers: the gate area of 3 um at 0.2, so about the same flicker
* noise, and 4 % more speed in the fast band at ss. the pfets stay at the lvt minimum of 0.35 with
* 7 um fingers
* latch nfet at 0.7 and latch pfet at 0.3 of the inverter: with a weaker latch nfet the latched
* common-mode state (ph = phb, alternating along the ring) holds at ss. the latch pfet at 0.3
* instead of 0.5 gives the fast band 8 % at ss, and the ring still leaves that state within 20 ns
* two-finger devices share the drain, so each finger carries half the drain junction

* stage 0, inputs crossed from stage 3
xmn0a ph0 phb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp0a ph0 phb3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xmn0b phb0 ph3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp0b phb0 ph3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xln0a ph0 phb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp0a ph0 phb0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xln0b phb0 ph0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp0b phb0 ph0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 1
xmn1a ph1 ph0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp1a ph1 ph0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xmn1b phb1 phb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp1b phb1 phb0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xln1a ph1 phb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp1a ph1 phb1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xln1b phb1 ph1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp1b phb1 ph1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 2
xmn2a ph2 ph1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp2a ph2 ph1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xmn2b phb2 phb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp2b phb2 phb1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xln2a ph2 phb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp2a ph2 phb2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xln2b phb2 ph2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp2b phb2 ph2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 3
xmn3a ph3 ph2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp3a ph3 ph2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xmn3b phb3 phb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 m=2 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xmp3b phb3 phb2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=1.015 as=2.03 pd=7.29 ps=14.58
xln3a ph3 phb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp3a ph3 phb3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xln3b phb3 ph3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.62 l=0.18 ad=1.34 as=1.34 pd=9.82 ps=9.82
xlp3b phb3 ph3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 m=2 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* band banks, binary unit caps with switches scaled alike; the 2.2 um unit puts band 15 at
* 457 mhz at the narrow window bottom at ff (cap low) with the floorplan wiring, and minimum switches
* keep band 0 light
xcph0_0 ph0 ph0_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsph0_0 ph0_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph0_1 ph0 ph0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsph0_1 ph0_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph0_2 ph0 ph0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsph0_2 ph0_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph0_3 ph0 ph0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsph0_3 ph0_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb0_0 phb0 phb0_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsphb0_0 phb0_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb0_1 phb0 phb0_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsphb0_1 phb0_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb0_2 phb0 phb0_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsphb0_2 phb0_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb0_3 phb0 phb0_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsphb0_3 phb0_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph1_0 ph1 ph1_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsph1_0 ph1_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph1_1 ph1 ph1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsph1_1 ph1_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph1_2 ph1 ph1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsph1_2 ph1_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph1_3 ph1 ph1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsph1_3 ph1_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb1_0 phb1 phb1_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsphb1_0 phb1_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb1_1 phb1 phb1_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsphb1_1 phb1_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb1_2 phb1 phb1_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsphb1_2 phb1_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb1_3 phb1 phb1_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsphb1_3 phb1_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph2_0 ph2 ph2_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsph2_0 ph2_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph2_1 ph2 ph2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsph2_1 ph2_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph2_2 ph2 ph2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsph2_2 ph2_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph2_3 ph2 ph2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsph2_3 ph2_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb2_0 phb2 phb2_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsphb2_0 phb2_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb2_1 phb2 phb2_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsphb2_1 phb2_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb2_2 phb2 phb2_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsphb2_2 phb2_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb2_3 phb2 phb2_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsphb2_3 phb2_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph3_0 ph3 ph3_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsph3_0 ph3_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph3_1 ph3 ph3_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsph3_1 ph3_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph3_2 ph3 ph3_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsph3_2 ph3_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcph3_3 ph3 ph3_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsph3_3 ph3_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb3_0 phb3 phb3_bit0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
xsphb3_0 phb3_bit0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb3_1 phb3 phb3_bit1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xsphb3_1 phb3_bit1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb3_2 phb3 phb3_bit2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xsphb3_2 phb3_bit2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcphb3_3 phb3 phb3_bit3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=8
xsphb3_3 phb3_bit3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy detector gates
xddph0 vss ph0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddphb0 vss phb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddph2 vss ph2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddphb2 vss phb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddph3 vss ph3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddphb3 vss phb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy receiver gates; the ring has no vdd, so the pfet channel sits on vreg
xdnph0 vss ph0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpph0 vreg ph0 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnphb0 vss phb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpphb0 vreg phb0 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnph1 vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpph1 vreg ph1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnphb1 vss phb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpphb1 vreg phb1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnph2 vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpph2 vreg ph2 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnphb2 vss phb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdpphb2 vreg phb2 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates from the floorplan of one stage and its band banks, stages stacked in the order
* 0, 3, 1, 2 (ring floorplan note); wire scales them all for the crossing runs

* routes over two stage tiles, stage 0 to 1 and stage 2 to 3
cw_ph0 ph0 vss {wire*8.7e-15}
cw_phb0 phb0 vss {wire*8.7e-15}
cw_ph2 ph2 vss {wire*8.7e-15}
cw_phb2 phb2 vss {wire*8.7e-15}

* routes to the next tile, stage 1 to 2 and stage 3 back to 0
cw_ph1 ph1 vss {wire*6.5e-15}
cw_phb1 phb1 vss {wire*6.5e-15}
cw_ph3 ph3 vss {wire*6.5e-15}
cw_phb3 phb3 vss {wire*6.5e-15}

* met3 bottom plate of each bit to the substrate; in series with the bank while its switch is off
cw_ph0_bit0 ph0_bit0 vss {wire*0.48e-15}
cw_ph0_bit1 ph0_bit1 vss {wire*0.83e-15}
cw_ph0_bit2 ph0_bit2 vss {wire*1.51e-15}
cw_ph0_bit3 ph0_bit3 vss {wire*2.2e-15}
cw_phb0_bit0 phb0_bit0 vss {wire*0.48e-15}
cw_phb0_bit1 phb0_bit1 vss {wire*0.83e-15}
cw_phb0_bit2 phb0_bit2 vss {wire*1.51e-15}
cw_phb0_bit3 phb0_bit3 vss {wire*2.2e-15}
cw_ph1_bit0 ph1_bit0 vss {wire*0.48e-15}
cw_ph1_bit1 ph1_bit1 vss {wire*0.83e-15}
cw_ph1_bit2 ph1_bit2 vss {wire*1.51e-15}
cw_ph1_bit3 ph1_bit3 vss {wire*2.2e-15}
cw_phb1_bit0 phb1_bit0 vss {wire*0.48e-15}
cw_phb1_bit1 phb1_bit1 vss {wire*0.83e-15}
cw_phb1_bit2 phb1_bit2 vss {wire*1.51e-15}
cw_phb1_bit3 phb1_bit3 vss {wire*2.2e-15}
cw_ph2_bit0 ph2_bit0 vss {wire*0.48e-15}
cw_ph2_bit1 ph2_bit1 vss {wire*0.83e-15}
cw_ph2_bit2 ph2_bit2 vss {wire*1.51e-15}
cw_ph2_bit3 ph2_bit3 vss {wire*2.2e-15}
cw_phb2_bit0 phb2_bit0 vss {wire*0.48e-15}
cw_phb2_bit1 phb2_bit1 vss {wire*0.83e-15}
cw_phb2_bit2 phb2_bit2 vss {wire*1.51e-15}
cw_phb2_bit3 phb2_bit3 vss {wire*2.2e-15}
cw_ph3_bit0 ph3_bit0 vss {wire*0.48e-15}
cw_ph3_bit1 ph3_bit1 vss {wire*0.83e-15}
cw_ph3_bit2 ph3_bit2 vss {wire*1.51e-15}
cw_ph3_bit3 ph3_bit3 vss {wire*2.2e-15}
cw_phb3_bit0 phb3_bit0 vss {wire*0.48e-15}
cw_phb3_bit1 phb3_bit1 vss {wire*0.83e-15}
cw_phb3_bit2 phb3_bit2 vss {wire*1.51e-15}
cw_phb3_bit3 phb3_bit3 vss {wire*2.2e-15}
.ends ring
