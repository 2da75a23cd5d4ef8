# Where the loop bench spends its time

With the 5-bit R_D chain, the replica pulse generator, the new V/I converter and the preset buffer, the whole cspll deck holds 1002 MOSFETs and 6051 circuit equations. `rusage all` on a 30 ns run at tt showed 31 s of loading, 24 s of it subcircuit and parameter expansion, and 18 s of transient for 959 time points, three quarters of that in device evaluation. Loading grows faster than the device count: the deck without the divider's 306 MOSFETs expanded in 15 s. Each of the nine separate runs of the first bench paid the 31 s again.

The bench now drives ngspice as a shared library. The band search and the two trim taps run in one load, with the codes and the preset changed by `alter` between runs and vctrl held at each tap by the preset buffer, as the logic holds it. The band search is one transient whose band pins change at pauses, and each tap starts from the operating point (ring run length note). The alignment run and the lock run share a second load, since the lock starts from the same initial state. A new load is made only when the preset has to be corrected. The lock run closes the loop at the operating point for eight reference edges, steps the reference, pauses at every reference period from 0.6 µs after the step on, and stops once the output edge has moved by no more than 5 ps over the last 0.5 µs, a quarter of the phase row, with 2.5 µs as the limit. Checking every period instead of every 0.1 µs ends the run up to 80 ns sooner on the same rule. The model's blocks are measured on a second core beside it.

Device bypass (`option bypass=1`) cut the transient time by a third and moved the ring frequency of an open-loop run by only 0.1 %, but in the closed loop the locked phase wandered by about 100 ps peak to peak for 2 µs. Bypass holds a device's last evaluation while its terminals move by less than the tolerance, about 1 mV here, which is the scale of the detector's sampled signal. It is not used. A larger time step controlled only by the truncation error put the ring 1 % slow at the default trtol, so the step stays at 1/50 of the VCO period.

## Cost by part

CPU seconds of run A's loop benches against those of this version (loop bench, schematic, signoff sim on one core each, one corner at a time while other engineers' runs shared the machine):

| Part | tt, run A | tt | ss, run A | ss | ff, run A | ff |
|---|---|---|---|---|---|---|
| first load | 35 | 34 | 35 | 36 | 35 | 32 |
| band search | 186 | 82 | 159 | 81 | 277 | 104 |
| trim taps | 102 | 84 | 86 | 87 | 128 | 111 |
| second load and alignment | 132 | 124 | 127 | 113 | 130 | 92 |
| lock run | 1033 | 880 | 917 | 864 | 1964 | 1909 |
| lock length | 1.164 µs | 1.024 µs | 1.063 µs | 1.023 µs | 2.062 µs | 1.922 µs |
| transistor thread | 1488 | 1203 | 1324 | 1182 | 2534 | 2248 |
| model thread | 106 | 118 | 112 | 122 | 119 | 114 |
| bench | 1594 | 1321 | 1436 | 1304 | 2653 | 2362 |

A repeat of the tt run gave every figure to the last printed digit and 1,315 s of CPU (band search 94 s, taps 105 s, lock 858 s), which shows how far the machine's load moves these numbers. The lock run takes 840 to 990 s of CPU per simulated µs, with the time step fixed by the clk_out edge (lock time step note), and it cannot end sooner than the pre-roll (0.17 µs), the settling of the step and the 0.5 µs window of the settled check. At tt and ss that is 1.02 µs, so the bench cannot fall below about 1,300 s while its step, pre-roll, step size and settled check stay as they are. At ff the filter zero's tail keeps the run to 1.9 µs (step tail note).

Since the settled check now runs every reference period, the run stops at the first period that meets it, and freq_error_ppm and phase_drift_ps read the part of the tail that the 5 ps check lets through, up to about 10 ppm and 5 ps. In these runs they were 1.6, 10.0 and 4.4 ppm and 1.6, 3.9 and 2.3 ps at tt, ss and ff, against 0.09, 7.8 and 0.85 ppm and 0.65, 2.5 and 3.6 ps in run A, whose coarser checks stopped later.
