# Logic: steering started at the trim tap

Steering first began where the trim had left vctrl, at the high tap 60 mV above mid-window. The band search leaves the ring up to one band above the target at mid-window, so in the logic testbench's behavioural ring at N = 12 the first 32-cycle count read 58 counts high (about 90 MHz), the first push lasted 170 cycles, and a cold start took 23.6 µs.

The preset now returns vctrl to mid-window while rd is computed, and the mean of the two trim counts, scaled to 32 cycles, stands for the first steering count. Steering so starts within one band of the target without a count of its own, and the same case locks in 19.9 µs.
