# Detector bench: settling of the output current after a lag change

After a change of the ring's lag, the V/I output current overshoots in the second window and returns with the detector's own R_D·C_S decay, 41 to 43 ns (0.61 to 0.63 a 20 ns window) at tt. The only nodes that carry this mode are the detector's differential output (vs_p - vs_n, its R_D chain and the floating plates of the switched C_S) and the V/I converter's sources and lead-zero plates, which follow it. The tail current, the detector's common mode, the pulse generator's replica regulator, the V/I converter's bias and cascode nodes and the bias lines move by no more than the second table shows, and none of them with a mode that reaches the output current. In the first window after the step the output current is within 6 % of its final level while vs_p - vs_n has reached a third of its own, because the lead zero puts a zero on the detector's pole. The overshoot of 1.8 nA on a 28.9 nA step (6 %) means that, in this deck, the zero sits a few percent above the pole. The zero itself was not measured here.

## Runs

Apart from the sample in its own section below, every run is the nominal tt schematic deck of the detector bench (signoff sim, no mismatch), with its control section cut to the RC timer (rc_count 41, cs = 3), rd = 12, the band search at N = 12 (band 6, vctrl 1.13526 V) and the first-window lag run (crossing at the centre of p for a ring-source delay of 396 ps). Each then runs 24 windows (482 ns) in one of three ways:

| Run | Ring source |
|---|---|
| hold | the first-window lag throughout |
| step | the same, moved 65 ps later at 242.75 ns, just before the 13th window, by `stop when time`, `alter` and `resume` |
| late | 65 ps later than hold from the operating point, as the second run of the bench |

Each was run at the bench's own tolerances and again with reltol = 1e-4 for the 24-window transient (6 runs, 176 s and 232 s of elapsed time each). Per window the deck saves T_P and the centre of p, the lag of the ring crossing from that centre, vs_p - vs_n and the common-mode drop vdd - (vs_p + vs_n)/2 sampled 50 ps before p rises, and averages from 2 ns to 22 ns of each reference period of i(vout) and of 52 internal nodes of the detector, the V/I converter, the pulse generator and the bias lines. The step response is the step run minus the hold run, and a time constant is taken from a least-squares fit of A + B·q^n over windows 14 to 24.

## Response to a lag step

Step minus hold, reltol = 1e-4. Window 13 is the first one after the step, and the lag difference stays at -65.1 to -65.3 ps in every window.

| Quantity | Window 13 | 14 | 16 | 18 | 24 | q per window | τ |
|---|---|---|---|---|---|---|---|
| vs_p - vs_n before the window (mV) | 0 | 8.64 | 17.66 | 21.18 | 23.42 | 0.629 | 43.1 ns |
| vs_p - vs_n, window average (mV) | 10.07 | 17.17 | 24.34 | 27.17 | 28.96 | 0.631 | 43.4 ns |
| i(vout), window average (nA) | 27.32 | 30.74 | 29.60 | 29.19 | 28.95 | 0.613 | 40.9 ns |
| V/I source s1 (mV) | 3.50 | 6.44 | 9.44 | 10.62 | 11.36 | 0.630 | 43.3 ns |
| detector C_S floating plate cpb2 (mV) | 5.15 | 8.56 | 12.00 | 13.35 | 14.20 | 0.630 | 43.3 ns |
| V/I cascode bias vcasp (µV) | 16 | 41 | 27 | 18 | 5 | 0.81 | 96 ns |

The excess of i(vout) over its limit of 28.93 nA is 1.79, 1.14, 0.65, 0.39, 0.24 and 0.14 nA in windows 14 to 19, so it falls by 0.65 nA in the first window after the overshoot and by 0.1 nA a window after five windows. At the settled 0.444 nA/ps that is 2.6 ps of offset after two continued windows and 0.5 ps after five. The V/I converter's t1 and t2 and the floating plates xc1 and xc2 follow s1 and s2 with the same 43 ns. The vcasp disturbance comes from the 1.7 mV step of f1 and decays with about 96 ns, but at 42 µV it has no visible effect on out.

| Does not move after the step (window averages, reltol = 1e-4) | Largest change |
|---|---|
| T_P, window centre | -0.65 ps, -0.30 ps |
| common-mode drop before the window, window average | +0.19 mV, +0.24 mV of 77 and 97 mV |
| detector tail source st, regulator nt, references vt and vg | 6 µV |
| detector tail node | 0.13 mV, no trend |
| replica regulator vrep, rgate | 36 µV, 69 µV |
| V/I mid and lead-zero switch nodes xa1, xa2 | 0.23 mV, settling with the common-mode drop |
| V/I f1, f2 | a step of -1.7 and +1.8 to 2.05 mV in window 13 and 14, then flat within 0.15 mV |
| V/I pf, pr, vcasn, n2d, f1a | 5 µV |
| bias lines i_cspd, i_vi, i_pg and vctrl | 0.3 µV |

## Start-up from the operating point

The hold run shows what moves when the bench starts from the operating point, independent of the lag:

| Quantity | Behaviour (hold, reltol = 1e-4) |
|---|---|
| T_P | 930, 991, 992, 931 ps in windows 1 to 4, 833 ps in window 8, 839.7 ± 0.5 ps from window 11 |
| window centre | +70 ps in windows 2 and 3 and -61 ps in window 8 from its place in window 1, within 0.5 ps of its end value from window 11 |
| vrep | 1048 to 1138 mV in windows 2 to 7, 1133.2 mV within 0.4 mV from window 12, q = 0.61 |
| tail source st (I_T·R_T) | 375.54 mV falling to 371.29 mV (-1.1 %) with q = 0.80 (88 ns), 0.44 mV above its limit at window 12 |
| common-mode drop, window average | 45.7 mV rising to 99.2 mV in window 5, 96.8 mV at window 12, then falling by about 10 µV a window |
| V/I t1, t2, n2d, vcasn, pr | rising by 3 to 5 µV a window with no settling visible in 480 ns |
| i(vout) | -66.9 nA in window 1, 29.0 nA in window 8, 25.6 nA at window 12, then rising by about 0.02 nA a window |

The late run minus the hold run, the comparison the bench makes, gives 29.26 nA in window 2, an overshoot to 30.17 nA in window 3, 28.97 nA in window 12 and 28.89 to 28.99 nA over windows 13 to 24 (reltol = 1e-4). Its excess over the end level is 0.3, 1.2, 0.9, 0.5, 0.3, 0.4, 0.3 and 0.2 nA in windows 2 to 9, against 1.8, 1.1, 0.7, 0.4, 0.2, 0.1 and 0.1 nA after the step, because both lags start from a detector output at vdd and because the window centre and the lag difference differ between the two runs by up to 0.45 and 0.5 ps in windows 4 to 8, while the pulse generator settles. The two lags' difference is settled to about 0.05 nA by window 12 at tt without mismatch. The tail current's start-up, the common-mode creep and the V/I converter's bias creep are common to both lags and cancel in the difference to within 0.05 nA.

## Numerical scatter

At the bench's own tolerances, the same differences scatter by about ±0.3 nA from window to window (rms 0.17 nA about the fit, against 0.02 nA at reltol = 1e-4). The step response then reads 30.59, 29.47, 29.13, 28.77, 28.97 and 28.66 nA in windows 14 to 19, and the late-minus-hold difference runs from 29.74 nA in window 4 to 28.35 nA in window 11 and 28.95 nA in window 12. A wander of 1 to 1.5 nA between windows 2 and 12 at tt is thus mostly the 41 ns tail plus this scatter, which is worth about ±0.7 ps of offset in a single window.

## In the closed loop

The tail is a property of the detector and V/I converter together, so it acts after every phase change in the closed loop as it does in the bench. It is a pole-zero pair near 3.7 MHz, above the 1.45 MHz unity-gain frequency, with a residue of about 6 % of the step. The loop model carries the detector pole and the V/I converter's lead zero as two separate measured figures, so it contains this pair only as far as those two figures differ by the same amount. The model's figures at tt were not compared with these runs. The start-up modes (the pulse generator over the first 10 windows, the tail source with 88 ns and the slower common-mode and V/I bias creep) belong to the bench's start from the operating point and are absent once the loop is running.

## Mismatch sample, seed 1

The hold and late runs were repeated at tt with MC_MM_SWITCH = 1 and seed 1 (band 6, vctrl 1.13807 V, ring-source delay 389 ps), at both tolerances. With reltol = 1e-4 the difference reads 29.62 nA in window 2, 30.86 nA in window 3, 29.84 nA in window 9, 29.61 nA in window 12 and 29.54 to 29.61 nA over windows 13 to 24, so it again overshoots and returns, but its excess falls more slowly after window 4 (0.50, 0.34, 0.35, 0.30, 0.26, 0.15 and 0.07 nA in windows 5 to 11) than without mismatch. The lag difference stays within 0.4 ps of -65.3 ps. At the bench's tolerances the lag difference wanders from -63.8 to -66.1 ps over windows 2 to 12, and the current follows it at about 0.44 nA/ps, with 30.27 nA in window 3, 29.07 nA in window 5, 30.21 nA in window 8 and 29.03 nA in window 12. That window-12 figure lies 0.55 nA (about 1.2 ps) from the settled value of the tighter run. Part of the wander in the bench's own differences is therefore a numerical wander of the measured lag while the pulse generator settles, and not a mode of the circuit.

## Not run

The sample with seed 1 was run with a 65 ps step, not with the bench's own second lag, and its 3 nA wander between windows 2 and 12 was not reproduced (1.3 nA at the bench's tolerances). Other seeds, the ss and ff corners, N = 10 and 14, other rd and cs codes and the closed loop were not run. The cause of the slower return at seed 1 (mismatch between the two sides' R_D·C_S or lead-zero capacitors) was not traced. The lead zero's own time constant was not measured, so the split of the 6 % residue between a zero above the pole and the sampled window was not made.
