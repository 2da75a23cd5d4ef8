# Detector bench CPU time

The detector bench took 1,317 s of CPU at tt (signoff sim, one core, on a shared machine), and one mismatch sample (tt, seed 1, the deck run by hand with MC_MM_SWITCH = 1) took 514 s. Loading the deck is not the cost: subckt and parameter expansion takes 1.6 s and parsing 0.6 s, also with mismatch. Each time point costs about 16 ms, three quarters of it in the device loads of about 650 transistors, so the cost follows the number of time points.

| Part of a sample (before) | Runs | Time points | CPU |
|---|---|---|---|
| operating point for i_t and i_t*R_D | 1 | | 2 s |
| RC timer, 1.3 us | 1 | 2,214 | 36 s |
| band search and vctrl at N = 12 | 6 | 5,082 | 134 s |
| lag run at N = 12 | 1 | 889 | 19 s |
| gain and offset runs, 12 windows each | 2 | 14,193 | 320 s |

At tt the nominal run also has the band searches at N = 10 and 14 (nine more ring runs), two lag runs and four 9-window runs, and the 32 decay runs of the k sweep (6 to 7 s each at tt and ss).

## Changes

- The idle reference and the idle breakpoint source were pulses of zero amplitude, which still set a breakpoint at every corner, and each breakpoint cuts the step to a tenth. Both now wait 1 s while idle, so the RC timer run needs 326 time points instead of 2,214, and the band-search runs no longer carry the reference's corners.
- Every operating point of the deck failed the direct Newton attempt (58 of 58 at tt) and was found by gmin stepping. With noopiter the attempt is skipped and the operating point is the same.
- KLU solves the matrix. The sample gave the same time points, iterations and figures to all ten printed digits.
- Only the vectors that the measures read are saved, which took the sample from 0.95 GB to 0.46 GB of memory.
- The k decay runs allow a 1 ns step instead of 200 ps, because the truncation error sets the step in a 45 ns decay. Over the 32 codes k moved by at most 9e-5 of its value at ss and by 0.1 to 0.2 % at tt, where the 32 runs took 152 s instead of 209 s. The tt shift is within the measurement's own scatter: with a 500 ps limit k reads up to 0.4 % above the 200 ps result, so the result does not converge monotonically with the step.

Two candidates were measured and rejected. Device bypass (bypass = 1) cut a band-search run from 23 s to 13 s, but it moved the sample's offset from -12.7 ps to +30.6 ps. The V/I converter's output current, averaged over a window, is a few nA, and the bypassed device currents disturb it. A 200 ps step limit in the gain and offset runs saved 6 % of their time points, but it moved the sample's offset by 0.4 ps and K_PD by 0.9 %.

## Results

| Run | CPU before | CPU after |
|---|---|---|
| detector bench, tt (signoff sim) | 1,317 s | 984 s |
| detector bench, ss (signoff sim) | not run | 999 s |
| one mismatch sample, tt, seed 1 | 514 s | 345 s |

The machine was shared with other simulations, and the same run varied by about 15 % in CPU time. The sample was run by hand with the tt header of a signoff run and MC_MM_SWITCH = 1.

| Figure (detector bench) | tt before | tt after | sample before | sample after |
|---|---|---|---|---|
| rc_count, cs_code | 41, 3 | 41, 3 | 41, 3 | 41, 3 |
| i_tail_ua | 24.754 | 24.754 | 25.210 | 25.210 |
| itrd_v | 4.7515 | 4.7515 | 4.8311 | 4.8311 |
| vctrl at N = 12 (V) | 1.14397 | 1.14398 | 1.14649 | 1.14649 |
| offset_ps | -4.874 | -4.875 | -12.680 | -12.680 |
| kpd_n12 (V/rad) | 0.11513 | 0.11518 | 0.11913 | 0.11913 |
| kpd_n10 (V/rad) | 0.13584 | 0.14090 | | |
| kpd_n14 (V/rad) | 0.10299 | 0.10299 | | |
| tp_ns at N = 10, 12, 14 | 1.0015, 0.8379, 0.7074 | 1.0017, 0.8379, 0.7074 | 0.8277 at N = 12 | 0.8277 at N = 12 |
| i_pulsegen_ua, i_cspd_ua, i_vi_ua | 91.664, 31.199, 6.947 | 91.664, 31.199, 6.947 | | |
| k over the 32 rd codes | 0.3875 to 0.4313 | 0.3878 to 0.4319 | | |
| tau_d_ns at code 12 | 44.85 | 44.80 | | |

K_PD at N = 10 is the one figure that moved by more than 0.1 %. Its three window differences shrink by a ratio near 1 (1.07 before, 0.70 after), so the geometric correction switches on or off with a 0.2 mV change in the window averages, and the change of 20 uV in vctrl that the band search now finds is enough for that.

At the ss corner the figures after the change were offset_ps -9.91, kpd_n12 0.1105 and k 0.3526 to 0.4264. The k sweep at ss was compared before and after on its own (T_DIS held at 20 ns, cs = 1 from the RC timer run at ss), and agreed within 9e-5.

Most of the remaining time goes to the gain and offset runs (225 s of a sample, about 560 s of a corner). About 250 of the 590 time points in each 20 ns period fall in the 2.2 ns breakpoint train around the window. The band search takes another 95 s of a sample. Shorter ring runs would not give the same band and vctrl, because the regulated ring's period still moves by 0.1 to 0.3 % until 15 to 25 ns after start-up.

## Second attempt

The figures below come from the present circuits (the ring, pulse generator and V/I converter changed since the first attempt), so they do not match the tables above. Samples were run by hand with the tt sample header of a signoff run, MC_MM_SWITCH = 1 and the seed set in it.

Two changes cut the time points and leave every printed figure unchanged to all printed digits:

- The band search measures the band its guess names and stops once both bands on either side of the N·50 MHz boundary are measured. The guess takes the period at mid-window as growing by 12 % of band 0's per code, from the last band measured. It starts at band 6 for N = 12 and at the N = 12 band for N = 10 and 14. The band found is the same as the binary search's, because the frequency falls with the code. A sample needs 2 ring runs instead of 4 before the secant, and the tt corner run needs 6 instead of 8.
- The lag run reads only the first window, so it stops at 8 ns instead of 24 ns. Its first nanoseconds have the same time points, and tpr, tpf and tx were equal to all digits.

| Mismatch sample, tt | Seed 1 | Seed 2 | Seed 3 |
|---|---|---|---|
| time points, before | 20,236 | 20,253 | 20,201 |
| time points, after | 18,066 | 18,093 | 18,038 |
| CPU before | 291 s | 272 s | 209 s |
| CPU after | 223 s | 255 s | 202 s |
| band and vctrl at N = 12 (V) | 6, 1.1398 | 6, 1.12986 | 6, 1.13606 |
| rc_count, cs_code | 41, 3 | 41, 3 | 42, 3 |
| i_tail_ua, itrd_v | 24.845, 4.7628 | 24.772, 4.7478 | 24.888, 4.7853 |
| offset_ps | -4.5576 | -2.5238 | 5.2150 |
| kpd_v_per_rad, tp_ns | 0.116773, 0.8415 | 0.117218, 0.8406 | 0.116466, 0.8433 |

The figures were the same before and after in every seed. The CPU times in this table were taken one run after another while the load average moved between 4 and 9, and they follow the load more than the deck. Seed 1 was run again with the two decks side by side, and ngspice's own accounting split its time:

| Part of a sample, seed 1 | CPU before | CPU after |
|---|---|---|
| operating point and RC timer | 6 s | 6 s |
| band search and vctrl (ring runs) | 88 s (6) | 61 s (4) |
| lag run | 15 s | 6 s |
| gain and offset runs | 208 s | 191 s |
| whole run, with loading | 326 s | 273 s |

The two gain and offset runs do the same work in both decks, so their 17 s difference is the noise of the machine. The detector bench at tt (signoff sim) went from 53,196 to 50,082 time points and gave the same figures, k included. Its CPU time was 923 s before and 657 s after, under different loads. At ss the two decks ran side by side: 51,114 and 49,667 time points, 991 s and 939 s, and the same figures (offset_ps -10.146, kpd_n12 0.11033, k 0.3527 to 0.4262). The band search at ss needs 12 ring runs in both decks.

The two 12-window gain and offset runs are 14,070 of a sample's 18,050 time points and about 190 s of its CPU time, so a sample cannot reach 150 s while they stay. Taking the offset from fewer windows was measured and rejected. The offset computed from each window of the two runs (the two runs paired at the same window) does not approach its end geometrically before window 8, and fits of A + B·q^n to windows 4 to 10 missed the 12-window figure by 1 to 18 ps across the three seeds. The pulse generator's replica regulator settles for about 200 ns after the first reference edge, and the centre of p moves by about 55 ps over the first 8 windows. Even the 12-window figure is not settled to a fraction of a ps. From window 9 to 12 the paired offset scatters by 0.5 ps in seed 1 and still rises by 0.1 to 0.4 ps a window in seeds 2 and 3 (seed 3 reads 4.25, 4.58, 5.00 and 5.22 ps).

The operating points have little to give. Loading the sample deck and six operating points took 14.4 s with dynamic gmin stepping, 17.4 s with source stepping and 21.0 s with spice3 gmin stepping (which failed and fell back), and 12.5 s with the direct Newton attempt restored, a difference within the machine's noise. Each operating point costs about 1.2 s.

## Third attempt

Four changes were measured against the present deck on one mismatch sample (tt, seed 1), each on its own, and none kept the printed figures within 0.2 ps (offset_ps) and 0.2 % (kpd_v_per_rad, tp_ns). The deck is unchanged, so the figures of seeds 2 and 3 and of the nominal tt and ss runs are those of the second attempt. Samples were run by hand as there, and the time points are ngspice's count after the gain and offset runs.

| Change, sample at tt, seed 1 | Time points | offset_ps | kpd_v_per_rad | tp_ns |
|---|---|---|---|---|
| present deck | 18,152 | -4.5576 | 0.116773 | 0.8415 |
| time-step marks in the last 4 of the 12 windows of each gain and offset run | 15,082 | -5.2241 | 0.115309 | 0.8408 |
| time-step marks in the last 8 of the 12 windows | 16,582 | -4.6025 | 0.117429 | 0.8416 |
| device bypass in the ring runs only | 18,114 | -4.6113 | 0.116251 | 0.8416 |
| both lags in one transient, the second read 12 windows after the switch | 18,065 | -3.5500 | 0.115479 | 0.8398 |

Without the marks, the pulse generator's edges in the early windows are integrated with longer steps, and its replica regulator, which is still settling at window 12, carries the difference into the measured windows. With four marked windows p's width moved by 0.7 ps and the offset by 0.67 ps. K_PD is a difference of about 29 mV between the two runs' window averages, divided by the lag step that the first run's current sets, and every change that altered the gain runs' time points moved it by 0.45 to 1.25 %. The marks over 8 windows kept the offset within 0.05 ps and still moved K_PD by 0.56 %, for 8.6 % fewer time points.

Device bypass was switched on for the band search and off again before the lag run. The band search then found vctrl = 1.13953 V instead of 1.13980 V, and the 0.27 mV moved K_PD by 0.45 %.

For the single transient the second lag's stimulus was set with stop and resume just after window 12, so the first lag's windows, currents and crossings were those of the present first run to every printed digit. The present figures are read at window 12, while the circuit is still settling, so a second lag read later is measured in a different state. At window 24 p was 0.8398 ns wide against 0.8415 ns at window 12, and the second lag's output current still wandered between -3.11 and -3.30 nA over the last five windows (it was -3.12 nA at window 12 of the present second run). The offset moved by 1.0 ps and K_PD by 1.1 %. The saving would have come from reading the second lag after fewer windows, and six windows after the switch its current was -3.34 nA, further from the present run's.

The machine's load sets the CPU time as much as the deck does. The present sample took 290 s with the load average near 10 (another sample running beside it) and 218 s with the load average between 0.2 and 3, the same 18,152 time points at 16.0 and 12.0 ms each. A sample of 180 s therefore needs about 15,000 time points at the lighter load and 11,000 at the heavier one.

The gain and offset runs take 14,070 of the sample's time points, and every way found to shorten them changes what the figures measure by more than the tolerance. A cheaper sample would need figures read after the pulse generator has settled, and in seed 1 those differ from the present ones by about 1 ps and 1 %.
