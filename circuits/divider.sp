* gates near minimum, series pmos widened
.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_nand2 a b y vdd vss wn=0.64 wp=0.84
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_nand3 a b c y vdd vss wn=0.84 wp=0.84
xmn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn3 mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_nor2 a b y vdd vss wn=0.42 wp=1.26
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_nor3 a b c y vdd vss wn=0.42 wp=1.68
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp3 y c mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* y = !(a*b + c)
.subckt divider_aoi21 a b c y vdd vss wn=0.64 wp=1.26
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp3 y c top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* y = !(a*b + c*d)
.subckt divider_aoi22 a b c d y vdd vss wn=0.64 wp=1.26
xmn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn2 mid1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn3 y c mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmn4 mid2 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp3 y c top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmp4 y d top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* rising-edge tspc, y = !d; output held low while disabled
* stage two wider than stage three so that the output dip at the clock edge
* stays above 1.4 v; reset devices minimum, off in operation
.subckt divider_tspc_y0 d y clk enb vdd vss
xmp1 top d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 a clk top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn2 b a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn3 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn4 y clk low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn5 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmr y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cw_a a vss 1f
cw_b b vss 1f
.ends

* rising-edge tspc, y = !d; output held high while disabled
.subckt divider_tspc_y1 d y clk en vdd vss
xmp1 top d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 a clk top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn2 b a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn3 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn4 y clk low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn5 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmr y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cw_a a vss 1f
cw_b b vss 1f
.ends

* tspc on the inverted clock, whose idle level is high: with d high while
* disabled only b floats, so b is held high and y sits low
.subckt divider_tspc_b1 d y clk en vdd vss
xmp1 top d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 a clk top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn2 b a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn3 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn4 y clk low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn5 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmr b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cw_a a vss 1f
cw_b b vss 1f
.ends

* tspc on the inverted clock: with d low while disabled only a floats, so a
* is held high, b discharges and y sits high
.subckt divider_tspc_a1 d y clk en vdd vss
xmp1 top d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp2 a clk top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn2 b a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn3 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp4 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmn4 y clk low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn5 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmr a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimates
cw_a a vss 1f
cw_b b vss 1f
.ends

* static capture latch, s = !d while open; the feedback nand forces s low
* while disabled; minimum devices, s drives only logic inputs
.subckt divider_latch d s open open_b en vdd vss
xmn d open m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp d open_b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout m s vdd vss divider_inv wn=0.42 wp=0.84
xmf1 hold s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf2 hold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf3 m open hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf4 m open_b sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf5 sink1 s sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf6 sink2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire estimate
cw_m m vss 1f
.ends

.subckt divider vdd vss clk en n0 n1 n2 n3 ref_clk div_out s0 s1 s2 s3 s4 s5

* enable
xenb en enb vdd vss divider_inv
xenl enb en_late vdd vss divider_inv

* clock gate
* the gate latch takes en one inverter later than the nand so that an enable
* arriving in the high phase cannot open it before the next low phase
xck1 clk en clk_low vdd vss divider_nand2
xck2 clk_low clk_high vdd vss divider_inv
* latch minimum, static hold only
xmg1 latch_top en_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmg2 gate_closed clk_high latch_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmg3 gate_closed clk_low latch_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmg4 latch_bottom en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgo gate_closed gate_open vdd vss divider_inv
xmk1 keeper_top gate_open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk2 gate_closed clk_low keeper_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk3 gate_closed clk_high keeper_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmk4 keeper_bottom gate_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* buffer sized for about 50 ff of clock gates and wire
xck3 clk_low gate_closed clk_nor vdd vss divider_nor2 wn=0.64 wp=2
xck4 clk_nor ckb vdd vss divider_inv wn=1 wp=2
xck5 ckb ck vdd vss divider_inv wn=2 wp=4

* counter, q3..q0 counts n down to 1; reset to 1 so the first edge loads n
xq0 next0_b q0 ck en vdd vss divider_tspc_y1
xq1 next1_b q1 ck enb vdd vss divider_tspc_y0
xq2 next2_b q2 ck enb vdd vss divider_tspc_y0
xq3 next3_b q3 ck enb vdd vss divider_tspc_y0
xq0b q0 q0b vdd vss divider_inv
xq1b q1 q1b vdd vss divider_inv
xq2b q2 q2b vdd vss divider_inv
xq3b q3 q3b vdd vss divider_inv

* terminal count at 1
xtc1 q0b q1 tc_low_bits vdd vss divider_nor2
xtc2 q2 q3 tc_high_bits vdd vss divider_nor2
xtc3 tc_low_bits tc_high_bits tcb vdd vss divider_nand2
* tc fans out to six gates
xtc4 tcb tc vdd vss divider_inv wn=0.84 wp=1.68

* decrement, or load n at terminal count
xd0 tc n0 q0b next0_b vdd vss divider_aoi21
xd1a q1 q0b q1b q0 dec1 vdd vss divider_aoi22
xd1 tc n1 dec1 next1_b vdd vss divider_aoi21
xd2a q0 q1 borrow2 vdd vss divider_nor2
xd2b borrow2 borrow2_b vdd vss divider_inv
xd2c q2 borrow2 q2b borrow2_b dec2 vdd vss divider_aoi22
xd2 tc n2 dec2 next2_b vdd vss divider_aoi21
xd3a q0 q1 q2 borrow3 vdd vss divider_nor3
xd3b borrow3 borrow3_b vdd vss divider_inv
xd3c q3 borrow3 q3b borrow3_b dec3 vdd vss divider_aoi22
xd3 tc n3 dec3 next3_b vdd vss divider_aoi21

* gray wrap count, advances on each load
xw0n tc w1b tcb w0 wrap0_b vdd vss divider_aoi22
xw1n tc w0 tcb w1 wrap1_b vdd vss divider_aoi22
xw0 wrap0_b w0 ck enb vdd vss divider_tspc_y0
xw1 wrap1_b w1 ck enb vdd vss divider_tspc_y0
xw0b w0 w0b vdd vss divider_inv
xw1b w1 w1b vdd vss divider_inv

* reference synchroniser
xrg ref_clk en ref_b vdd vss divider_nand2
xs1 ref_b sync1 ck enb vdd vss divider_tspc_y0
xs2 sync1 sync2 ck en vdd vss divider_tspc_y1

* edge detect on the falling clock
xs3 sync2 sync3 ckb en vdd vss divider_tspc_b1
xs4 sync3 sync4 ckb en vdd vss divider_tspc_a1

* capture window, the high phase after a synchronised rising edge
xcap1 ck sync3 sync4 capture_b vdd vss divider_nand3
* drives twelve latch gates
xcap2 capture_b capture vdd vss divider_inv wn=0.84 wp=1.68

* capture register: s3..s0 the count in binary (n down to 1), s5 s4 the
* gray wrap count (00 01 11 10)
xl0 q0b s0 capture capture_b en vdd vss divider_latch
xl1 q1b s1 capture capture_b en vdd vss divider_latch
xl2 q2b s2 capture capture_b en vdd vss divider_latch
xl3 q3b s3 capture capture_b en vdd vss divider_latch
xl4 w0b s4 capture capture_b en vdd vss divider_latch
xl5 w1b s5 capture capture_b en vdd vss divider_latch

* divided output, high for counts 8 and above
xdo q3b div_out vdd vss divider_inv wn=0.64 wp=1.26

* wire estimates
cw_clk_low clk_low vss 2f
cw_ckb ckb vss 5f
cw_ck ck vss 10f
cw_tc tc vss 3f
cw_capture capture vss 5f
cw_capture_b capture_b vss 5f

cw_q0 q0 vss 2f
cw_q1 q1 vss 2f
cw_q2 q2 vss 2f
cw_q3 q3 vss 2f
cw_w0 w0 vss 1f
cw_w1 w1 vss 1f
cw_sync2 sync2 vss 2f
cw_sync3 sync3 vss 2f
cw_sync4 sync4 vss 2f
.ends
