# Cold start cost

A cold start with the logic at N = 12 (tt parameter file of the clean-clone sign-off, model) simulated 29.0 µs in 62 s of CPU time: 282 331 accepted time points and 1.27 million Newton iterations. A profile of that run (perf, on the stripped ngspice binary) put 34 % of the time in the recursive expression evaluator that the B-sources use and 43 % elsewhere in ngspice, 1.1 % in the XSPICE digital models, 0.3 % in the Verilog-A ring and 0.3 % in the Verilator logic. The cost therefore follows the number of time points and the Newton iterations at each, not the Verilog-A or Verilator code.

The time points came from three places:

| source | points |
|---|---|
| div_en high from 0.81 µs to lock at 25.01 µs, with the ring's step bound at 1/10 of its period | 179 175 |
| detector windows (1.2 µs of the run), bounded at 1/40 of a period, plus the recovery after each pulse corner | 69 816 |
| the rest, at the 0.2 ns step limit | 33 338 |

Each corner of a pulse source is a breakpoint, after which ngspice cuts the step to a tenth of the shorter of the previous step and the distance to the next breakpoint. A pair of corners 10 ps apart therefore costs about 11 points, and the reference and window pulses had three such pairs in every reference cycle. ngspice also lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present, which shortens every step that the truncation error limits. Each edge of the ring clock that reaches the logic while the divider counts adds about two Newton iterations (between 2 and 6 µs, 4.8 iterations a point with the clock connected and 2.8 with it held low).

## Choices

The choices apply to runs with the logic only. The track-mode step of the loop bench keeps its own bounds, and the bandwidth and phase margin do not come from a transient, so neither changes.

| setting | before | now | accuracy needed |
|---|---|---|---|
| trtol (`set xtrtol`) | 1, forced by XSPICE | 7, the ngspice default | settling of the edge offset to 10 ps |
| reltol | 1e-5 | 1e-4 | settling of the edge offset to 10 ps |
| step limit between windows | 0.2 ns | 1 ns | settling of the edge offset to 10 ps |
| step inside the window | 1/40 of a ring period | 1/20 | settling of the edge offset to 10 ps |
| step while the divider counts | 1/10 of a ring period | 1/10, and 1/12 for the 1 ns before each reference edge | every ring edge seen, and the order of a ring edge and a reference edge resolved to 0.1 cycle |
| reference to the logic | pulse source through an ADC bridge | d_source events at the edge mid-points | none, the edge times are exact |
| sine output of the ring outside the window | sin(2π·phase) | held at zero | none, the detector reads it only inside the window |
| run after lock (model bench) | 4 µs | 1 µs | 20 reference cycles after lock for the final edge offset |

The lock time is judged to 30 µs, the phase error to a quarter cycle (417 ps at 600 MHz) and the hand-over to 0.8 MHz, so the tightest need is the lock time's own definition, which waits until the edge offset stays within 10 ps of its final value. The step and tolerances were chosen so that the numerical scatter of the edge offset stays at a tenth of that band.

The divider needs every edge of the ring clock. A step of a third of a period was tried first and missed edges (design note on the miscount at a third of a period), so the step while it counts stays at a tenth. The count it captures does depend on the order of a ring edge and a reference edge that lie close together, and the hand-over cases of the logic bench open their shaped count 0.1 cycle after a ring edge. The ring therefore takes steps of 1/12 of a period for 1 ns before each reference edge (`fine`, a pulse whose rising corner is a breakpoint), so that a ring edge 0.1 cycle or more before a reference edge is seen before it. The 1 ns is 0.29 cycle at the slowest ring the divider counts (about 290 MHz in `outside_bands`). Without it, a ring edge could be seen up to 0.1 cycle late. The fine interval must begin on a breakpoint (design note on the divider count in rejected steps).

The reference reaches the logic as events of the stimulus file at the mid-points of its edges, the times that the analysis takes as the reference edges, so only the window and fine pulses have corners.

## Measured error

On the same parameter file at N = 12, the run with these settings and the run with the earlier ones gave the same lock time (24.9905 µs) and the same codes (band 6, rd 8, cs 3, tp 4). After the hand-over the edge offsets of the two runs differed by 0.05 ps on average and by at most 2.2 ps from that, and the final offset moved by 1.1 ps (421.4 to 422.5 ps). In the microsecond after lock the offset scattered by up to 0.6 ps, against 0.02 ps with the earlier settings. With reltol = 1e-3 the scatter exceeded 10 ps, so the phase never settled and the same cold start reported 57.2 µs.

Holding the sine at zero outside the window moved the phase of a 4 µs track-mode step run by at most 1.6e-4 cycle (0.27 ps).

In all 15 cold starts of the clean-clone sign-off's model bench (tt, ss and ff, N = 10 to 14), locked was asserted after the edge offset had settled, and the lock time equalled the time of locked to within 0.5 ns. A run therefore needs only the 20 reference cycles after lock that fix the final offset, and 1 µs gives 50. A loop that has not settled by then is still run again to the full 64 µs.

## Cost

| run | accepted points | Newton iterations | CPU (s) |
|---|---|---|---|
| N = 12, earlier settings, ended 4 µs after lock | 282 331 | 1 273 661 | 62 |
| N = 12, these settings with a third of a period while counting, ended 1 µs after lock | 110 784 | 521 933 | 20 to 30 |

CPU times are on the shared machine, whose load moved the same run by up to half. In the model bench of this version (model, N = 10 to 14) the cold starts took 17 to 28 s each at tt and 19 to 26 s at ff, against 41 to 60 s and 52 to 59 s in the clean-clone sign-off, with the same lock times, codes, bandwidths and phase margins to the last printed digit.

A step that lands just after each clock edge instead (a bound set by the ring's phase) was tried, and ngspice rejected every step that ended short of an edge, because it rejects a point whose new step bound is below 0.9 of the step just taken. It cost more than a fixed third of a period.

With the step at a third of a period while counting, `drift_tt_cold_to_hot` locked at 27.33 µs on the earlier parameter files, a run that was not examined again, and at 32.9 µs on this version's, from a count that read about twelve slow after the first push (design note on the miscount at a third of a period). With a tenth it hands over at 17.2 µs and locks at 21.8 µs. The drift cases now run for at least 4376 reference cycles from the start of the ramp, the longest time from a change in lock to the end of the confirming count that sees it, and fail without a confirming count in the drift.
