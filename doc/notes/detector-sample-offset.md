# Detector bench: offset of a mismatch sample

A mismatch sample of the detector bench feeds only the phase_offset row (±50 ps at 3 sigma over 30 samples), so it measures the offset at N = 12 and nothing else. It runs the operating point, the RC timer, a short band search and one transient of nine reference windows. The corner runs are unchanged and keep every figure they print.

## Measurement

| Step | Corner run | Mismatch sample |
|---|---|---|
| band search | 24 ns runs measured from 10 ns | 13 ns runs measured from 4 ns, the band above counted as too slow without a run when the 12 % rule puts it more than 2 % below N*50 MHz |
| vctrl | two secant steps | one secant step |
| lag of the first window | its own 8 ns run | the first 8 ns of the offset run, at lag 0 |
| offset runs | two runs of 12 windows from the operating point | one run, the lag moved after window 6 |
| breakpoint train | every window | windows 1 and 6 to 9 |

The offset run is one transient in three segments joined by `stop`, `alter` and `resume`. The ring-shaped source starts at lag 0. At 8 ns the lag of the ring crossing from the centre of p in the first window is measured, and the source is moved there. At 1 ns before the seventh p the window-6 current and lag are read, and the source is moved by the current over 0.44 nA/ps (20 to 100 ps), which lands within a few nA of the zero of the output current. The offset is the zero of the line through the window-6 and window-9 points, so the window-9 point carries most of it and the window-6 point only sets the slope.

The short band search reads vctrl 4 to 11 mV higher than the corner search (1.137 to 1.148 V against 1.129 to 1.138 V for seeds 1 to 5). A 2.1 mV change of vctrl in the same sample (seed 1) moved the offset by 0.03 ps.

## Agreement with the 12-window runs

Every run is the schematic at tt, the deck run by hand from the run folder of a `signoff sim` run with `.option seed` set, one core each, at most two runs at once, at a load average of 7 to 10 on the 8 cores. The full deck is the parent commit's, with its own sample path (band search, lag run and two 12-window runs at N = 12). Time points are the data rows of all transients.

| Seed | Full deck offset | CPU | Time points | Sample offset | CPU | Time points | Difference |
|---|---|---|---|---|---|---|---|
| 1 | -13.10 ps | 269 s | 18,098 | -12.54 ps | 98 s | 5,731 | +0.56 ps |
| 2 | -6.15 ps | 287 s | 18,122 | -6.88 ps | 100 s | 5,717 | -0.73 ps |
| 3 | -4.90 ps | 291 s | 18,117 | -2.94 ps | 94 s | 5,705 | +1.96 ps |
| 4 | -18.75 ps | 290 s | 18,084 | -17.95 ps | 93 s | 5,704 | +0.80 ps |
| 5 | 2.54 ps | 275 s | 18,036 | 2.41 ps | 92 s | 5,743 | -0.13 ps |

The differences have a mean of +0.49 ps and an rms of 1.0 ps, against a numerical error of about 1 ps in the full deck itself at the default reltol. A sample takes a third of the CPU time of the present sample path under the same load. The 60 s aimed at was not reached. The nine windows take about 4,500 time points, about 590 in a window with the breakpoint train and 385 without, and 320 of those fall outside p, where every corner of the ring-shaped source is a breakpoint.

## Forms that missed

All at tt, seed 1 unless given, against -13.10 ps for seed 1 and the full deck's figures above for the others.

| Form | Offset | CPU |
|---|---|---|
| train in windows 1, 6 to 14, offset at window 9 of a 6 + 8 window run | -12.74 ps (-12.12 to -12.77 ps at windows 8 to 14) | 173 s |
| 6 + 2 windows, train in windows 1 and 6 to 8 | -11.29 ps (+1.81), seeds 2 to 5 +2.36, -0.29, +1.58 and +0.45 ps off | 84 to 88 s |
| 5 + 4 windows, train only in windows 1, 5 and 9 | -19.70 ps | 97 s |
| train only in windows 1, 6 and 9, each window read from 10 ns after one p to 10 ns after the next | -20.22 ps, seed 2 -18.98 ps | 84 s |
| the same with a 200 ps step limit | -20.11 ps | 90 s |
| the same with a 100 ps step limit and the source swinging for four ring periods around each p, resting at mid-swing between | -15.71 ps | 81 s |
| the same with a 250 ps step limit | -18.43 ps | 71 s |

A window simulated without the breakpoint train samples a charge that leaves the output current a few nA off in the next windows, because the detector remembers it with R_D·C_S (about 0.61 a window). The windows that precede a measured one must therefore have the train as well. The gated source was tried only with the train in the measured windows, so its own share of the miss was not separated. Two windows after the step leave the lag step's tail in the current (the detector's R_D·C_S decay against the lead zero) and bias the offset by about +1 ps over the five seeds, so the third segment keeps three windows for 10 % more CPU time.

## Operating point

The band search starts from mid-window, 0.64 of vdd (the window ladder's tap_mid), and the ring-shaped source swings from 0 to vctrl. Both assume that the regulator gives vreg = vctrl. With vreg = alpha*vctrl and the windows moved down by alpha, the factor 0.64 in `let vmid = 0.64*vddv` must become the new tap_mid fraction, and the source's swing `vnow` must become the ring's supply vreg, not vctrl. The band and vctrl themselves are still found by the bench's own ring runs.
