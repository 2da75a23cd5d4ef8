# Detector bench: offset of a mismatch sample

A mismatch sample of the detector bench feeds only the phase_offset row (±50 ps at 3 sigma over 30 samples), so it measures the offset at N = 12 and nothing else. It runs the operating point, the RC timer, a short band search and one transient of nine reference windows. The corner runs are unchanged and keep every figure they print.

## Measurement

| Step | Corner run | Mismatch sample |
|---|---|---|
| band search | 24 ns runs with a 30 ps step, measured from 10 ns | 16 ns runs with a 60 ps step, measured from 10 ns, the band above counted as too slow without a run when the 12 % rule puts it more than 2 % below N*50 MHz |
| vctrl | two secant steps | one secant step |
| lag of the first window | its own 8 ns run | the first 8 ns of the offset run, at lag 0 |
| offset runs | two runs of 12 windows from the operating point, 100 ps step limit | one run of 9 windows, the lag moved after window 6, 200 ps step limit |
| breakpoint train | every window | windows 1 and 6 to 9 |

The offset run is one transient in three segments joined by `stop`, `alter` and `resume`. The ring-shaped source starts at lag 0. At 8 ns the lag of the ring crossing from the centre of p in the first window is measured, and the source is moved there. About 1 ns before the seventh p the window-6 current and lag are read, and the source is moved by the current over 0.44 nA/ps (20 to 100 ps), which lands within a few nA of the zero of the output current. The offset is the zero of the line through the window-6 and window-9 points, so the window-9 point carries most of it and the window-6 point mainly sets the slope.

The sample's band search finds vctrl 1.7 to 2.0 mV above the corner search at seeds 1 to 5. The offset moves by about 0.09 ps/mV of vctrl: seed 1 gave -12.91 ps with the corner search (vctrl 1.13807 V) and -11.72 ps with 13 ns ring runs measured from 4 ns, which read vctrl 12.8 mV high because the ring has not settled by then.

## Agreement with the 12-window runs

Every run is the schematic at tt, the deck run by hand from the run folder of a `signoff sim` run with `.option seed` set, one core each, at most two runs at once, at a load average of 5 to 10 on the 8 cores. Three samples of the form in the first row under Other forms, run by `signoff sim`, gave the same offsets to all printed digits as that deck run by hand. The full deck is the parent commit's, with its own sample path (band search, lag run and two 12-window runs at N = 12). CPU is user plus system time, and time points are the data rows of all transients.

| Seed | Full deck offset | CPU | Time points | Sample offset | CPU | Time points | Difference |
|---|---|---|---|---|---|---|---|
| 1 | -13.10 ps | 270 s | 18,098 | -13.41 ps | 96 s | 4,913 | -0.31 ps |
| 2 | -6.15 ps | 288 s | 18,122 | -5.72 ps | 106 s | 4,893 | +0.43 ps |
| 3 | -4.90 ps | 292 s | 18,117 | -3.73 ps | 96 s | 4,894 | +1.16 ps |
| 4 | -18.75 ps | 291 s | 18,084 | -17.78 ps | 92 s | 4,878 | +0.97 ps |
| 5 | 2.54 ps | 276 s | 18,036 | 2.87 ps | 72 s | 4,875 | +0.33 ps |

The differences have a mean of +0.52 ps and an rms of 0.7 ps, within the numerical error of about 1 ps that the full deck itself carries at the default reltol. A sample takes about a third of the CPU time of the former sample path, and its transients take 16,800 to 17,100 Newton iterations. The CPU time of one sample varied from 72 to 106 s with the machine's load, so the 60 s aimed at was not reached. The offset run takes about 4,000 of the 4,900 time points. With a 100 ps step limit a window took about 590 time points with the breakpoint train and 385 without, and 320 of those fell outside p, where every corner of the ring-shaped source is a breakpoint.

## Thirty samples

Seeds 1 to 30 were run by hand the same way, two at once. Every sample found band 6 and cs code 3 (rc_count 40 to 42).

| Figure | Value |
|---|---|
| mean of offset_ps | -4.30 ps |
| sigma | 6.27 ps |
| mean ± 3 sigma | -23.1 to +14.5 ps |
| CPU of one sample | 70 to 106 s, 85 s on average |
| CPU of the 30 samples | 2,546 s |

## Corner runs

The corner runs take the same steps as before, and their figures are unchanged to all printed digits. They were run with `signoff sim` at tt, ss and ff one after another on one core (2,644 s of CPU for the three, 886, 919 and 1,038 s of elapsed time), from a commit whose corner path differs from the present one only in the names of control-section values. A tt run of a later commit printed the same figures.

| Corner | offset_ps | k over the 32 rd codes | kpd_v_per_rad | tp_ns | rc_count, cs_code |
|---|---|---|---|---|---|
| tt | -2.530 | 0.38792 to 0.43214 | 0.117060 | 0.8398 | 41, 3 |
| ss | -10.146 | 0.35271 to 0.42624 | 0.110330 | 0.8257 | 55, 1 |
| ff | -1.272 | 0.37791 to 0.42559 | 0.120348 | 0.8552 | 31, 6 |

## Other forms

All at tt. The first four rows ran seeds 1 to 5, the others seed 1 (and seed 2 where given).

| Form | Offset difference from the full deck | CPU |
|---|---|---|
| ring runs 13 ns from 4 ns with a 60 ps step | +1.38, -1.48, +0.52, +0.04, +0.07 ps | 79 to 86 s |
| ring runs 13 ns from 4 ns with a 30 ps step | +0.49, -0.97, +1.41, -0.10, +0.21 ps | 85 to 97 s |
| the same with a 100 ps step limit | +0.56, -0.73, +1.96, +0.80, -0.13 ps | 93 to 101 s |
| the same with 6 + 2 windows, train in windows 1 and 6 to 8 | +1.81, -0.29, +2.36, +1.58, +0.45 ps | 85 to 89 s |
| train in windows 1 and 6 to 14, offset at window 9 of a 6 + 8 window run | +0.36 ps (+0.33 to +0.98 ps at windows 8 to 14) | 173 s |
| 5 + 4 windows, train only in windows 1, 5 and 9 | -6.6 ps | 97 s |
| train only in windows 1, 6 and 9, each window read from 10 ns after one p to 10 ns after the next | -7.1 ps, seed 2 -12.8 ps | 84 s |
| the same with a 200 ps step limit | -7.0 ps | 90 s |
| the same with a 100 ps step limit and the source swinging for four ring periods around each p, resting at mid-swing between | -2.6 ps | 81 s |
| the same with a 250 ps step limit | -5.3 ps | 71 s |

A window simulated without the breakpoint train samples a charge that leaves the output current a few nA off in the next windows, because the detector remembers it with R_D·C_S (about 0.61 a window). The windows ahead of a measured one must therefore have the train as well. The gated source was tried only with the train in the measured windows, so its own share of the miss was not separated. Two windows after the step leave part of the lag step's tail in the current and bias the offset by about +1 ps over the five seeds, so the third segment keeps three windows for about 10 % more CPU time.

## Operating point

The band search starts from mid-window, 0.64 of vdd (the window ladder's tap_mid), and the ring-shaped source swings from 0 to vctrl. Both assume that the regulator gives vreg = vctrl. With vreg = alpha*vctrl and the windows moved down by alpha, the factor 0.64 in `let vmid = 0.64*vddv` must become the new tap_mid fraction, and the source's swing `vnow` must become the ring's supply vreg, not vctrl. The band and vctrl themselves are still found by the bench's own ring runs.

## Later runs

On the present circuits the samples' window centre still moves by 13 to 26 ps between windows 6 and 9, and reading windows 6 and 9 put the offset 2.1 and 4.1 ps above windows 10 and 13 at seeds 1 and 4. The samples now read windows 8 and 11 and the corner runs windows 10 and 13 of the same run (detector sample cost and corner offset notes).
