acquisition count: ring cycles counted by the divider between reference edges at n = 10 and 14

* fsrc (the count frequency, a whole multiple of 50 mhz) and swing (vreg of the fastest band)
* come from the ring run
.param nb0=0 nb1=1 nb2=0 nb3=1

.subckt acq_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

vdd vdd 0 {vdd}

* ring-like source for the count: swing of vreg, 30 % edges, through the stage's
* output resistance into the buffer
vsrc_p src_p 0 pulse(0 {swing} 0.37n {0.3/fsrc} {0.3/fsrc} {0.2/fsrc} {1/fsrc})
vsrc_n src_n 0 pulse({swing} 0 0.37n {0.3/fsrc} {0.3/fsrc} {0.2/fsrc} {1/fsrc})
rsrc_p src_p in_p 1k
rsrc_n src_n in_n 1k
cw_in_p in_p 0 3f
cw_in_n in_n 0 3f
xbuf vdd 0 in_p in_n div_en clk_out clk_div clkbuf
cload clk_out 0 200f
cw_clk_div clk_div 0 5f

* divider enabled ahead of the source's first edge, reference at 50 mhz with no edge in common
* with the source
vdiv_en div_en_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
xde1 div_en_src div_en_mid vdd 0 acq_inv
xde2 div_en_mid div_en vdd 0 acq_inv
vref ref_src 0 pulse(0 {vdd} 3.37n 100p 100p 9.9n 20n)
xref1 ref_src ref_mid vdd 0 acq_inv
xref2 ref_mid ref_clk vdd 0 acq_inv wn=1 wp=2
cw_ref_clk ref_clk 0 10f
vn0 n0_src 0 {nb0*vdd}
vn1 n1_src 0 {nb1*vdd}
vn2 n2_src 0 {nb2*vdd}
vn3 n3_src 0 {nb3*vdd}
rn0 n0_src n0 1k
rn1 n1_src n1 1k
rn2 n2_src n2 1k
rn3 n3_src n3 1k
xdiv vdd 0 clk_div div_en n0 n1 n2 n3 ref_clk div_out s0 s1 s2 s3 s4 s5 divider
xl_div div_out div_out_load vdd 0 acq_inv
xl_s0 s0 s0_load vdd 0 acq_inv
xl_s1 s1 s1_load vdd 0 acq_inv
xl_s2 s2 s2_load vdd 0 acq_inv
xl_s3 s3 s3_load vdd 0 acq_inv
xl_s4 s4 s4_load vdd 0 acq_inv
xl_s5 s5 s5_load vdd 0 acq_inv
cw_s0 s0 0 5f
cw_s1 s1 0 5f
cw_s2 s2 0 5f
cw_s3 s3 0 5f
cw_s4 s4 0 5f
cw_s5 s5 0 5f

.control
set num_threads=1
option method=trap klu
save v(vdd) v(ref_clk) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)

* loop scalars live in the constant plot
let half = 0
let nnow = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let edge = 0
let state = 0
let weight = 0

* n = 10 and n = 14, the state {s5..s0} read at ref_clk rising edges 2 to 7; a read returns the
* capture of the edge before, so the first is 3.2 ns after the enable. The script turns the states
* into ring cycles
foreach ratio 10 14
  let nnow = $ratio
  let bit3 = floor(nnow/8)
  let bit2 = floor(nnow/4) - 2*floor(nnow/8)
  let bit1 = floor(nnow/2) - 2*floor(nnow/4)
  let bit0 = nnow - 2*floor(nnow/2)
  alterparam nb0 = $&bit0
  alterparam nb1 = $&bit1
  alterparam nb2 = $&bit2
  alterparam nb3 = $&bit3
  reset
  tran 10p 125n 0 40p
  let half = v(vdd)[0]/2
  let edge = 2
  while edge le 7
    let t_edge = 0
    meas tran t_edge when v(ref_clk)=$&half rise=$&edge > /dev/null
    let state = 0
    let weight = 1
    foreach bit s0 s1 s2 s3 s4 s5
      let level = -1
      meas tran level find v($bit) at=$&t_edge > /dev/null
      let state = state + weight*(level gt half)
      let weight = 2*weight
    end
    echo "capture n $&nnow edge $&edge state $&state"
    let edge = edge + 1
  end
end
.endc

.end
