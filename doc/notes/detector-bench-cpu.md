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
