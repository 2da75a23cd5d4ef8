divider bench: count, capture, reset and random start

.include circuits/divider.sp

.subckt divider_bench_inverter a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.param fclk=600e6 start_high=0 t_off=150n
.option method=trap

vdd vdd 0 {vdd}
vsense vdd vdd_divider 0

* clock, 50 ps edges through an inverter pair
vclk clk_source 0 pulse(0 {vdd} 0.3n 50p 50p {0.5/fclk-50p} {1/fclk})
xclk1 clk_source clk_mid vdd 0 divider_bench_inverter wn=1 wp=2
xclk2 clk_mid clk vdd 0 divider_bench_inverter wn=2 wp=4

* reference, 50 MHz with no edge in common with the clock
vref ref_source 0 pulse(0 {vdd} 3.37n 100p 100p 9.9n 20n)
xref1 ref_source ref_mid vdd 0 divider_bench_inverter
xref2 ref_mid ref_clk vdd 0 divider_bench_inverter

* enable
ven en_source 0 pwl(0 {start_high*vdd} 20n {start_high*vdd} 20.1n {vdd} {t_off} {vdd} {t_off+100p} 0)
xen1 en_source en_mid vdd 0 divider_bench_inverter
xen2 en_mid en vdd 0 divider_bench_inverter

* n = 12
vn0 n0_source 0 0
vn1 n1_source 0 0
vn2 n2_source 0 {vdd}
vn3 n3_source 0 {vdd}
rn0 n0_source n0 1k
rn1 n1_source n1 1k
rn2 n2_source n2 1k
rn3 n3_source n3 1k

xdut vdd_divider 0 clk en n0 n1 n2 n3 ref_clk div_out s0 s1 s2 s3 s4 s5 divider

* logic inputs as loads
xload0 div_out div_out_load vdd 0 divider_bench_inverter
xload1 s0 s0_load vdd 0 divider_bench_inverter
xload2 s1 s1_load vdd 0 divider_bench_inverter
xload3 s2 s2_load vdd 0 divider_bench_inverter
xload4 s3 s3_load vdd 0 divider_bench_inverter
xload5 s4 s4_load vdd 0 divider_bench_inverter
xload6 s5 s5_load vdd 0 divider_bench_inverter
cw_div_out div_out 0 5f
cw_s0 s0 0 5f
cw_s1 s1 0 5f
cw_s2 s2 0 5f
cw_s3 s3 0 5f
cw_s4 s4 0 5f
cw_s5 s5 0 5f

* random storage levels, uniform, drawn with seed 3; they decide the random start
* and are overridden by the reset in the runs that start disabled
.ic v(xdut.xq0.a)={0.24*vdd} v(xdut.xq0.b)={0.54*vdd} v(xdut.q0)={0.37*vdd}
+ v(xdut.xq1.a)={0.6*vdd} v(xdut.xq1.b)={0.63*vdd} v(xdut.q1)={0.07*vdd}
+ v(xdut.xq2.a)={0.01*vdd} v(xdut.xq2.b)={0.84*vdd} v(xdut.q2)={0.26*vdd}
+ v(xdut.xq3.a)={0.23*vdd} v(xdut.xq3.b)={1.0*vdd} v(xdut.q3)={0.47*vdd}
+ v(xdut.xw0.a)={0.84*vdd} v(xdut.xw0.b)={0.48*vdd} v(xdut.w0)={0.64*vdd}
+ v(xdut.xw1.a)={0.15*vdd} v(xdut.xw1.b)={0.63*vdd} v(xdut.w1)={0.87*vdd}
+ v(xdut.xs1.a)={0.52*vdd} v(xdut.xs1.b)={0.74*vdd} v(xdut.sync1)={0.67*vdd}
+ v(xdut.xs2.a)={0.06*vdd} v(xdut.xs2.b)={0.76*vdd} v(xdut.sync2)={0.59*vdd}
+ v(xdut.xs3.a)={0.3*vdd} v(xdut.xs3.b)={0.03*vdd} v(xdut.sync3)={0.87*vdd}
+ v(xdut.xs4.a)={0.47*vdd} v(xdut.xs4.b)={0.72*vdd} v(xdut.sync4)={0.88*vdd}
+ v(xdut.xl0.m)={0.71*vdd} v(xdut.xl1.m)={0.92*vdd} v(xdut.xl2.m)={0.39*vdd}
+ v(xdut.xl3.m)={0.8*vdd} v(xdut.xl4.m)={0.44*vdd} v(xdut.xl5.m)={0.94*vdd}
+ v(xdut.gate_closed)={0.88*vdd}

.control
set num_threads=1

* leakage while disabled, from the operating point with en and clk low
op
let i_off_na = i(vsense)*1e9
echo "i_off_na = $&i_off_na"

* run 1: enable at 20 ns, disable at 150 ns, clock running throughout
tran 10p 360n 0 40p
let vsup = mean(v(vdd))
let half = vsup/2
let ratio = 12
let span = 4*ratio

let clk_period = -1
let div_period = -1
meas tran clk_period trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=70 > /dev/null
meas tran div_period trig v(div_out) val=$&half rise=2 targ v(div_out) val=$&half rise=7 > /dev/null
if clk_period gt 0 and div_period gt 0
  let div_ratio = (div_period/5)/(clk_period/60)
  echo "div_ratio = $&div_ratio"
else
  echo "error: division not measured"
end

* supply current over 60 clock periods
let i_run = 0
meas tran i_run avg i(vsense) from=40n to=140n > /dev/null
let i_run_ua = i_run*1e6
echo "i_run_ua = $&i_run_ua"

* captured state 1 ns before each reference edge; the position within the
* four wraps is wrap*n + (n - count), the wrap decoded from gray
let k = 2
let previous = -1
while k le 7
  let when = 3.37e-9 + 20e-9*k - 1e-9
  let state = 0
  let weight = 1
  foreach bit s0 s1 s2 s3 s4 s5
    let level = -1
    meas tran level find v($bit) at=$&when > /dev/null
    let state = state + weight*(level gt half)
    let weight = 2*weight
  end
  let count = state - 16*floor(state/16)
  let gray1 = floor(state/32)
  let gray0 = floor(state/16) - 2*gray1
  let position = (2*gray1 + gray1 + gray0 - 2*gray1*gray0)*ratio + ratio - count
  let index = k - 1
  echo "state_$&index = $&state"
  if previous ge 0
    let cycles = position - previous - span*floor((position - previous - 1)/span)
    let index = k - 2
    echo "ring_cycles_$&index = $&cycles"
  end
  let previous = position
  let k = k + 1
end

* static reset, 205 ns after enable falls
let reset_ok = 1
foreach node div_out s0 s1 s2 s3 s4 s5 xdut.ck xdut.capture xdut.q1 xdut.q2 xdut.q3 xdut.w0 xdut.w1 xdut.sync1 xdut.sync3 xdut.xq0.a xdut.xq1.a xdut.xw1.a xdut.xs1.a xdut.xs3.a xdut.xs4.b
  let level = vsup
  meas tran level find v($node) at=355n > /dev/null
  let reset_ok = reset_ok*(level lt 0.1*vsup)
end
foreach node xdut.ckb xdut.gate_closed xdut.q0 xdut.sync2 xdut.sync4 xdut.xq2.a xdut.xq3.a xdut.xw0.a xdut.xs2.a xdut.xs4.a xdut.xq0.b xdut.xq1.b xdut.xq2.b xdut.xq3.b xdut.xw0.b xdut.xw1.b xdut.xs1.b xdut.xs2.b xdut.xs3.b xdut.xl0.m xdut.xl1.m xdut.xl2.m xdut.xl3.m xdut.xl4.m xdut.xl5.m
  let level = 0
  meas tran level find v($node) at=355n > /dev/null
  let reset_ok = reset_ok*(level gt 0.9*vsup)
end
echo "reset_ok = $&reset_ok"

* run 2: enabled from the random levels at time zero
alterparam start_high=1
alterparam t_off=1u
reset
tran 10p 130n 0 40p
let vsup = mean(v(vdd))
let half = vsup/2
let ratio = 12
let span = 4*ratio

let clk_period = -1
let div_period = -1
meas tran clk_period trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=70 > /dev/null
meas tran div_period trig v(div_out) val=$&half rise=3 targ v(div_out) val=$&half rise=5 > /dev/null
let random_start_ok = abs(60*div_period/clk_period - 2*ratio) lt 0.5
let k = 3
let previous = -1
while k le 6
  let when = 3.37e-9 + 20e-9*k - 1e-9
  let state = 0
  let weight = 1
  foreach bit s0 s1 s2 s3 s4 s5
    let level = -1
    meas tran level find v($bit) at=$&when > /dev/null
    let state = state + weight*(level gt half)
    let weight = 2*weight
  end
  let count = state - 16*floor(state/16)
  let gray1 = floor(state/32)
  let gray0 = floor(state/16) - 2*gray1
  let position = (2*gray1 + gray1 + gray0 - 2*gray1*gray0)*ratio + ratio - count
  if previous ge 0
    let cycles = position - previous - span*floor((position - previous - 1)/span)
    let random_start_ok = random_start_ok*(cycles eq ratio)
  end
  let previous = position
  let k = k + 1
end
echo "random_start_ok = $&random_start_ok"

* run 3: 750 MHz, the top of the band search
alterparam fclk=750e6
alterparam start_high=0
reset
tran 10p 130n 0 40p
let vsup = mean(v(vdd))
let half = vsup/2
let ratio = 12
let span = 4*ratio

let clk_period = -1
let div_period = -1
meas tran clk_period trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=70 > /dev/null
meas tran div_period trig v(div_out) val=$&half rise=2 targ v(div_out) val=$&half rise=6 > /dev/null
if clk_period gt 0 and div_period gt 0
  let div_ratio_750 = (div_period/4)/(clk_period/60)
  echo "div_ratio_750 = $&div_ratio_750"
else
  echo "error: division at 750 MHz not measured"
end
let k = 2
let previous = -1
while k le 6
  let when = 3.37e-9 + 20e-9*k - 1e-9
  let state = 0
  let weight = 1
  foreach bit s0 s1 s2 s3 s4 s5
    let level = -1
    meas tran level find v($bit) at=$&when > /dev/null
    let state = state + weight*(level gt half)
    let weight = 2*weight
  end
  let count = state - 16*floor(state/16)
  let gray1 = floor(state/32)
  let gray0 = floor(state/16) - 2*gray1
  let position = (2*gray1 + gray1 + gray0 - 2*gray1*gray0)*ratio + ratio - count
  if previous ge 0
    let cycles = position - previous - span*floor((position - previous - 1)/span)
    let index = k - 2
    echo "ring_cycles_750_$&index = $&cycles"
  end
  let previous = position
  let k = k + 1
end
.endc

.end
