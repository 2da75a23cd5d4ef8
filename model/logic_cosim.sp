* logic and divider through d_cosim; the reference, en and the register port
* come from a d_source file, ctrl_lib and stimulus are defined with the parameters

astim [ref_clk en_d we_d a3_d a2_d a1_d a0_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] stimulus

* analog to logic
aclk [clock win_hi_v win_lo_v] [ring_clk win_hi win_lo] adc_half
arc [rc] [rc_done] adc_one
.model adc_half adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model adc_one adc_bridge(in_low=1 in_high=1 rise_delay=1p fall_delay=1p)

* input vector msb first: ref_clk rst_n ring_clk win_hi win_lo rc_done we addr[3:0] wdata[7:0]
* output vector msb first: band[3:0] rd[4:0] cs[2:0] div_en track steer_up steer_dn
* preset[1:0] rc_start wide locked fail reg_rdata[7:0]
actrl [ref_clk en_d ring_clk win_hi win_lo rc_done we_d a3_d a2_d a1_d a0_d
+ w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [band3_d band2_d band1_d band0_d rd4_d rd3_d rd2_d rd1_d rd0_d cs2_d cs1_d cs0_d
+ div_en_d track_d steer_up_d steer_dn_d preset1_d preset0_d rc_start_d wide_d locked_d fail_d
+ q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] ctrl_lib

* logic to analog
aout [en_d band3_d band2_d band1_d band0_d rd4_d rd3_d rd2_d rd1_d rd0_d cs2_d cs1_d cs0_d
+ div_en_d track_d steer_up_d steer_dn_d preset1_d preset0_d rc_start_d wide_d locked_d fail_d
+ q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [en band3 band2 band1 band0 rd4 rd3 rd2 rd1 rd0 cs2 cs1 cs0
+ div_en track steer_up steer_dn preset1 preset0 rc_start wide locked fail
+ q7 q6 q5 q4 q3 q2 q1 q0] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

* register read data as a number
brdata reg_rdata 0 v = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5) + 64*v(q6) + 128*v(q7)
