clkbuf duty, delay and power from a ring-like differential source
.include circuits/clkbuf.sp

.param fin=600e6 vreg=1.15
.param period={1/fin} t_edge={0.15/fin}
.param r_ring=3k c_ring=40f

vdd vdd 0 {vdd}

* ring stage 3: trapezoid behind the stage's output resistance and node capacitance
* in_n starts high so that the input difference never rests at zero before the first edge;
* a flat zero made the crossing count slip in some mismatch samples
vsp sp 0 pulse(0 {vreg} {period/4} {t_edge} {t_edge} {period/2-t_edge} {period})
vsn sn 0 pulse({vreg} 0 {period/4} {t_edge} {t_edge} {period/2-t_edge} {period})
rsp sp in_p {r_ring}
rsn sn in_n {r_ring}
csp in_p 0 {c_ring}
csn in_n 0 {c_ring}

xbuf vdd 0 in_p in_n 0 clk_out clk_div clkbuf

* clock tree and divider input
cload clk_out 0 200f
cdiv clk_div 0 10f

.tran 1p {18/fin} 0 2p

.control
set num_threads=1
option method=trap
run

* ten cycles after five to settle; measures are silenced so that only the figures print
let v_half = v(vdd)[0]/2
let v_in = v(in_p) - v(in_n)
let cycles = 10
let high_sum = 0
let delay_sum = 0
let k = 6
while k < 6 + cycles
  meas tran t_rise when v(clk_out)=$&v_half rise=$&k > /dev/null
  meas tran t_fall when v(clk_out)=$&v_half fall=1 from=$&t_rise > /dev/null
  meas tran t_in when v_in=0 rise=$&k > /dev/null
  meas tran t_out when v(clk_out)=$&v_half rise=1 from=$&t_in > /dev/null
  let high_sum = high_sum + t_fall - t_rise
  let delay_sum = delay_sum + t_out - t_in
  let k = k + 1
end
meas tran t_first when v(clk_out)=$&v_half rise=6 > /dev/null
meas tran t_last when v(clk_out)=$&v_half rise=$&k > /dev/null
let cycle_time = (t_last - t_first)/cycles
meas tran i_avg avg i(vdd) from=$&t_first to=$&t_last > /dev/null

let duty_pct = 100*high_sum/cycles/cycle_time
let delay_ps = 1e12*delay_sum/cycles
let power_mw = -1e3*i_avg*v(vdd)[0]
let f_mhz = 1e-6/cycle_time
print duty_pct delay_ps power_mw f_mhz
.endc

.end
