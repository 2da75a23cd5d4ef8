.subckt pulsegen vdd vss ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl ibias ref_clk p pb

* reference buffer, unbiased so that ref_clk never waits for the bias block
xm1 rin_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2 rin_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm3 rbuf rin_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm4 rbuf rin_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* ref_clk driver for 30 fF
xm5 rclk_b rbuf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm6 rclk_b rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm7 ref_clk rclk_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm8 ref_clk rclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* replica regulator, vrep follows vctrl; vctrl sees one gate and nothing else
xr0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 uA tail; with the 1 pF miller capacitor vrep settles within about 200 ns of the first edge
xr1 rtail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA floor load keeps the pass device conducting when the reference stops
xr2 vrep ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair long for offset, low threshold for the bottom of the wide window as in the ring's
* regulator
xr3 rgate vctrl rtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4 rmir rfb rtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback divider, vrep = 9/7 of vctrl with the ring regulator's units and ratio
xrf1 vrep rf1 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf2 rf1 rfb vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf3 rfb rf3 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrf9 rf8 vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xr5 rmir rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr6 rgate rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass device: vrep within 0.4 % of 9/7 of vctrl with 0.23 V across it at the wide window's top at ss
xr7 vrep rgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr8 vrep rgate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* each reference edge draws about 0.5 pC from vrep within a nanosecond; 12 pF of gate holds the
* sawtooth near 30 mV, or the end detector sees less drive than the start detector
xr9 vss vrep vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* delay line of half-size replica ring stages on vrep: one finger of each ring inverter device, the
* latch nfet at half width, the drain shared with the latch as in the ring. Narrower fingers ran 5 %
* slow and drifted 2 % over corners. Stage 0 shapes the reference edge; the window runs from the
* stage 1 output to the stage 5 output, four stage delays, which is half the ring period.

* stage 0, driven by the reference buffer
xn0a la0 rbuf vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp0a la0 rbuf vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xn0b lb0 rin_b vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp0b lb0 rin_b vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xl0na la0 lb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl0pa la0 lb0 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xl0nb lb0 la0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl0pb lb0 la0 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 1
xn1a la1 la0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp1a la1 la0 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xn1b lb1 lb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp1b lb1 lb0 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xl1na la1 lb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl1pa la1 lb1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xl1nb lb1 la1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl1pb lb1 la1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 2
xn2a la2 la1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp2a la2 la1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xn2b lb2 lb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp2b lb2 lb1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xl2na la2 lb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl2pa la2 lb2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xl2nb lb2 la2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl2pb lb2 la2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 3
xn3a la3 la2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp3a la3 la2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xn3b lb3 lb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp3b lb3 lb2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xl3na la3 lb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl3pa la3 lb3 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xl3nb lb3 la3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl3pb lb3 la3 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 4
xn4a la4 la3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp4a la4 la3 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xn4b lb4 lb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp4b lb4 lb3 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xl4na la4 lb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl4pa la4 lb4 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xl4nb lb4 la4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl4pb lb4 la4 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* stage 5
xn5a la5 la4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp5a la5 la4 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xn5b lb5 lb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.4785 as=0.957 pd=3.59 ps=7.18
xp5b lb5 lb4 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=1.015 as=2.03 pd=7.29 ps=14.58
xl5na la5 lb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl5pa la5 lb5 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78
xl5nb lb5 la5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.31 l=0.18 ad=0.67 as=0.67 pd=5.2 ps=5.2
xl5pb lb5 la5 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.3045 as=0.609 pd=2.39 ps=4.78

* band banks on stages 1 to 5, half the ring's: bit 0 a half unit (half the area with the 0.15 um
* edge term at nominal), bits 1 to 3 the ring's unit
xc1a0 la1 la1_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs1a0 la1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a1 la1 la1_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs1a1 la1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a2 la1 la1_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs1a2 la1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a3 la1 la1_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs1a3 la1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b0 lb1 lb1_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs1b0 lb1_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b1 lb1 lb1_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs1b1 lb1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b2 lb1 lb1_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs1b2 lb1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b3 lb1 lb1_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs1b3 lb1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2a0 la2 la2_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs2a0 la2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2a1 la2 la2_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs2a1 la2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2a2 la2 la2_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs2a2 la2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2a3 la2 la2_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs2a3 la2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b0 lb2 lb2_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs2b0 lb2_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b1 lb2 lb2_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs2b1 lb2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b2 lb2 lb2_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs2b2 lb2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b3 lb2 lb2_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs2b3 lb2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a0 la3 la3_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs3a0 la3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a1 la3 la3_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs3a1 la3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a2 la3 la3_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs3a2 la3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a3 la3 la3_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs3a3 la3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b0 lb3 lb3_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs3b0 lb3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b1 lb3 lb3_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs3b1 lb3_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b2 lb3 lb3_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs3b2 lb3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b3 lb3 lb3_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs3b3 lb3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a0 la4 la4_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs4a0 la4_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a1 la4 la4_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs4a1 la4_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a2 la4 la4_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs4a2 la4_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a3 la4 la4_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs4a3 la4_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b0 lb4 lb4_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs4b0 lb4_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b1 lb4 lb4_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs4b1 lb4_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b2 lb4 lb4_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs4b2 lb4_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b3 lb4 lb4_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs4b3 lb4_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5a0 la5 la5_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs5a0 la5_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5a1 la5 la5_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs5a1 la5_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5a2 la5 la5_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs5a2 la5_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5a3 la5 la5_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs5a3 la5_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5b0 lb5 lb5_0 sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51
xs5b0 lb5_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5b1 lb5 lb5_1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs5b1 lb5_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5b2 lb5 lb5_2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
xs5b2 lb5_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5b3 lb5 lb5_3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4
xs5b3 lb5_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the ring's detector and receiver gates at half width on stages 1 to 5; la1 and la5 carry the
* start and end detectors in place of the dummy
xds s_b la1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq1a vrep la1 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1b vss lb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq1b vrep lb1 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2a vss la2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq2a vrep la2 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2b vss lb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq2b vrep lb2 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3a vss la3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq3a vrep la3 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3b vss lb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq3b vrep lb3 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4a vss la4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq4a vrep la4 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4b vss lb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq4b vrep lb4 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xde e_b la5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq5a vrep la5 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5b vss lb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq5b vrep lb5 vrep vrep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 5 drives the gates of a sixth stage
xn6a vss la5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.957 as=0.957 pd=7.18 ps=7.18
xp6a vrep la5 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn6b vss lb5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.18 ad=0.957 as=0.957 pd=7.18 ps=7.18
xp6b vrep lb5 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* detectors precharge while the reference is low; weak, so that they lose to the pull-down
xps s_b rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpe e_b rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the same inverter restores both detector edges
xg1 s s_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2 s s_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg3 e e_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg4 e e_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg5 e_d e vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg6 e_d e vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* tp trim, binary units of about 125 ps on the end path at tt, so that codes 0 and 7 move a 1 ns
* window by about -50 % and +35 %, and by -36 % and +25 % at ff; each switch keeps the r_on*c of
* the unit. The fixed capacitor on
* s stands for the four units of code 4, the end path's extra inverter and the extracted replica's
* wiring, which makes the delay line about 250 ps slower than four ring stages at either N.
xct0 e et0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xst0 et0 tp0 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xct1 e et1 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 m=2
xst1 et1 tp1 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 m=2 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xct2 e et2 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 m=4
xst2 et2 tp2 vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 m=4 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7

* window gate; rbuf holds p low while the detectors precharge, or s_b rising late against a
* lightly trimmed e_b would give a second window at the falling reference edge
xw1 win_b s w1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xw2 w1 e_d w2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xw3 w2 rbuf vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xw4 win_b s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xw5 win_b e_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xw6 win_b rbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* p and pb drivers; pb takes one stage more
xm22 p win_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm23 p win_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xm24 win_d win_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm25 win_d win_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xm26 pb win_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm27 pb win_d vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

.ends pulsegen
