vi_start: v/i converter from power-up, time until the current error at out settles

.include circuits/vi.sp

* vdd rises over 1 us, then the bias block's 2 uA over 0.5 us, as en starts the bias
vdd vdd 0 pwl(0 0 1u {vdd})
vbias vb 0 pwl(0 0 1u {vdd})
iib vb ib pwl(0 0 1u 0 1.5u 2u)

* inputs at the detector's common mode through its output resistance
vp ep 0 pwl(0 0 1u {vdd-0.15})
vn en 0 pwl(0 0 1u {vdd-0.15})
rp ep vs_p 100k
rn en vs_n 100k

vout out 0 pwl(0 0 1u {0.643*vdd})
vtrack track 0 pwl(0 0 1u {vdd})
xvi vdd 0 vs_p vs_n out ib track 0 0 vdd vdd 0 vi

.option method=trap
.control
set num_threads=1
tran 20n 40u 0 20n

* last time the error crosses 3 nA, counted from the moment ibias reaches 2 uA
let ierr = abs(i(vout))
meas tran settle_t_s when ierr=3e-9 cross=last
meas tran i_error_20us_a find i(vout) at=20u
meas tran i_error_40us_a find i(vout) at=39.9u
let settle_us = (settle_t_s - 1.5e-6)*1e6
let i_error_20us_na = i_error_20us_a*1e9
let i_error_40us_na = i_error_40us_a*1e9
print settle_us i_error_20us_na i_error_40us_na
.endc
.end
