# Detector bench: cost and reproducibility of its figures

The detector bench is the longest item of the sign-off run ahead of the loop bench, because the phase_offset row runs 30 mismatch samples of it. The corner runs of the deck are unchanged. Every cheaper form found moved offset_ps by more than 0.3 ps or K_PD by more than 1 %, and a mere shift of the time steps does the same, so a deck that steps differently cannot hold that tolerance against the present one.

## Present cost

The nominal runs were made with signoff sim on one core. The samples were run by hand from the tt deck of such a run with MC_MM_SWITCH = 1 and the seed set in it. The load average of the machine stayed between 8 and 11 throughout.

| Run | CPU | Time points |
|---|---|---|
| detector bench, tt | 956 s | 50,082 |
| detector bench, ss | 911 s | 49,667 |
| detector bench, ff | 1,065 s | 50,812 |
| sample, tt, seed 1 | 301 s | 18,098 |
| sample, tt, seed 2 | 311 s | 18,122 |

| Part of a sample (tt, seed 1) | Runs | Time points |
|---|---|---|
| operating point and RC timer | 2 | 318 |
| band search and vctrl at N = 12 | 4 | 3,304 |
| lag run | 1 | 374 |
| gain and offset runs, 12 windows each | 2 | 14,101 |

The matrix load takes three quarters of the CPU time, and a time point takes 3.2 Newton iterations on average (seed 2: 58,664 iterations). Two runs of one deck with the same number of iterations took 276 and 227 s, so the time points and iterations are the better measure of a change.

In a gain run at N = 12 each 20 ns reference period takes about 590 time points. About 265 of them fall between 1.5 and 4.5 ns of the period, where the breakpoint train holds the step between 5 and 20 ps. The remaining 17 ns take about 320 points at a mean step of 55 ps. That step is set by the corners of the ring-shaped source, four in every ring period, because ngspice cuts the step after each breakpoint to a tenth of the one before it.

A sample of 120 s would need 7,000 to 10,000 time points, depending on the load. The breakpoint train alone gives about 190 points a period, and the 100 ps step limit another 180 over the rest of the period, so the two gain runs cannot fall below about 8,900 points while the window keeps its 10 ps step, and the four ring runs add 3,300 at the 30 ps step needed for the frequency.

## Changes measured

The ring-shaped source was rebuilt as a behavioural source that gives the same trapezoid (checked against the pulse source to 2 nV) without setting breakpoints, and it was then combined with a larger step limit and with the pulse source restored for the last four windows. A run with the breakpoint train shifted by 1 ps, which changes the time steps but not their density, shows what the step sequence alone does. All rows are samples at tt.

| Deck, sample | Gain-run time points | Transient iterations | offset_ps | kpd_v_per_rad | tp_ns |
|---|---|---|---|---|---|
| present, seed 1 | 7,014 + 7,087 | not recorded | -13.099 | 0.118699 | 0.8319 |
| behavioural ring source, seed 1 | 5,011 + 5,005 | 49,771 | -13.493 | 0.117947 | 0.8333 |
| behavioural ring source, 70 ps step limit, seed 1 | 5,824 + 5,823 | 53,219 | -13.845 | 0.118175 | 0.8326 |
| ring corners as breakpoints in the last 4 windows only, seed 1 | 5,691 + 5,697 | 52,991 | -12.871 | 0.118681 | 0.8322 |
| breakpoint train shifted by 1 ps, seed 1 | 7,036 + 7,109 | 59,075 | -13.242 | 0.117351 | 0.8336 |
| present, seed 2 | 7,063 + 7,068 | 58,664 | -6.147 | 0.117942 | 0.8366 |
| ring corners as breakpoints in the last 4 windows only, seed 2 | 5,667 + 5,694 | 52,637 | -5.981 | 0.116318 | 0.8362 |
| behavioural ring source, seed 2 | 4,996 + 4,982 | 49,484 | -5.848 | 0.116466 | 0.8363 |

Without the ring source's breakpoints a gain run takes 29 % fewer time points, but the longer steps need more Newton iterations and are rejected more often (482 rejected points against 62 in seed 2), so the iterations of a whole sample fall by only 15 %. The CPU time fell from 301 to 276 s in seed 1 and from 311 to 227 s in seed 2, a spread that comes from the machine's load.

The behavioural ring source was also run at the nominal tt and ss corners (the signoff sim deck with the source replaced, run by hand). The band search, the RC timer and the k sweep take as many time steps as in the present deck and find the same band and vctrl, so the saving comes from the lag, gain and offset runs.

| Figure | tt, present | tt, behavioural | ss, present | ss, behavioural |
|---|---|---|---|---|
| CPU | 956 s | 858 s | 911 s | 801 s |
| time points | 50,082 | 41,989 | 49,667 | 41,317 |
| rc_count, cs_code | 41, 3 | 41, 3 | 55, 1 | 55, 1 |
| i_tail_ua, itrd_v | 24.754, 4.7515 | 24.754, 4.7515 | 19.686, 4.4743 | 19.686, 4.4743 |
| offset_ps | -2.530 | -2.793 | -10.146 | -10.068 |
| kpd_v_per_rad | 0.117060 | 0.118833 | 0.110330 | 0.110339 |
| tp_ns | 0.8398 | 0.8386 | 0.8257 | 0.8256 |
| kpd_n10, kpd_n14 | 0.13886, 0.10477 | 0.13978, 0.10160 | 0.13050, 0.09838 | 0.13006, 0.09776 |
| k over the 32 rd codes | 0.38792 to 0.43214 | 0.38794 to 0.43216 | 0.35271 to 0.42624 | 0.35271 to 0.42624 |

K_PD at N = 12 moved by 1.5 % at tt and by 0.01 % at ss, and kpd_n14 by 3.0 % at tt. The ff corner was run with the present deck only (1,065 s, offset_ps -1.272, kpd_v_per_rad 0.120348, tp_ns 0.8552).

## Reproducibility

The 1 ps shift of the breakpoint train moved K_PD by 1.1 % and the offset by 0.14 ps, with 0.3 % more time points. The same samples were run again with reltol = 1e-4 as a reference, once with each form of the ring source, and seed 2 also with reltol = 1e-5.

| Sample (reltol = 1e-4 unless given) | CPU | offset_ps | kpd_v_per_rad | tp_ns |
|---|---|---|---|---|
| present ring source, seed 1 | 432 s | -13.647 | 0.118851 | 0.8304 |
| behavioural ring source, seed 1 | 435 s | -13.922 | 0.117982 | 0.8306 |
| present ring source, seed 2 | 467 s | -6.955 | 0.117140 | 0.8367 |
| behavioural ring source, seed 2 | 399 s | -6.860 | 0.117530 | 0.8368 |
| present ring source, seed 2, reltol = 1e-5 | 925 s | -7.128 | 0.117961 | 0.8384 |
| behavioural ring source, seed 2, reltol = 1e-5 | 972 s | -7.108 | 0.117995 | 0.8385 |

The present figures lie 0.55 and 0.81 ps in offset from the run with the tenfold tighter reltol. At reltol = 1e-4 the two forms of one waveform still differ by 0.27 and 0.10 ps in offset and by 0.7 and 0.3 % in K_PD, and at reltol = 1e-5 they agree within 0.02 ps and 0.03 %. The present deck's seed 2 figures lie 0.98 ps, 0.02 % and 0.2 % from the reltol = 1e-5 run (offset_ps, K_PD and tp_ns), and those of the behavioural ring source 1.28 ps, 1.3 % and 0.3 %. At reltol = 1e-5 the band search also finds vctrl 0.86 mV lower (1.13612 V against 1.13698 V), so part of the difference may come from the band search rather than the gain runs. K_PD comes from a difference of about 33 mV between the two lags' last window averages, so a change of 0.3 mV in one average moves it by 1 %. That is a fifth of the default reltol on vs_p and vs_n, which sit about 0.1 V below vdd. The figures can therefore be held within 0.3 ps and 1 % of the present deck only by a deck that takes the same time steps in its gain runs, and every saving above changes those steps.

The present deck's offset carries a numerical error of about 1 ps, and a cheaper deck can only be judged against a reference of tighter reltol, with a tolerance no tighter than that error. The behavioural ring source gives the same figures as the present source once both are converged, and at the default reltol it saves 15 % of the iterations of a sample and 10 to 12 % of the CPU time of a nominal run, at an accuracy close to but not better than the present deck's. Reaching 120 s a sample needs a different measurement of the offset, since the time points of the two 12-window gain runs alone exceed that budget.

## Fewer windows in a sample

A sample with 8 windows at N = 12 in place of 12 took about 245 s of CPU against about 300 s. Its offset was 1.9, 1.4 and 0.9 ps more negative than the 12-window deck's at seeds 1, 2 and 3 (-15.00, -7.58 and -5.78 ps against -13.10, -6.15 and -4.90 ps), and tp_ns 0.01 ns shorter, because the pulse generator's replica regulator is still settling the window over the first 150 ns. The shift is systematic and larger than the deck's numerical error, so the samples keep 12 windows.

## A cheaper second lag

Two ways of measuring the second lag of a sample were tried, both with every device simulated, the same integration settings and the 10 ps step in the window. The samples were run by hand at tt, seeds 1 to 5, from the tt deck of a signoff sim run with MC_MM_SWITCH = 1, one core each and at most three at once. The load average stayed near 2, so every run took about two thirds of the CPU time given above, and the comparison below is between runs made under the same load.

In the continued run, the 12-window run at the first lag is stopped with `stop when time` just before the 13th sample, at a point where the ring-shaped source is flat at both lags. The two pulse sources are then given the second lag with `alter` and the run is continued with `resume` for a few more windows. The ngspice 45 installed here stops exactly on the requested time. The altered source takes effect at once, and its breakpoints follow the new delay, because the source computes its next corner from its present parameters once the pending breakpoint is passed. The first run is untouched, and its window-12 current matched the present deck's to all seven printed digits (seeds 4 and 5). The offset was then taken from the current in the last continued window.

In the short second run, the second lag is simulated from the operating point for three windows only, as a run of its own. The offset is then taken from the difference between the two runs' window currents, averaged over windows 2 and 3, and from the lag difference measured in window 3.

| Seed | Present deck | Continued, 5 windows | Short second run, 3 windows |
|---|---|---|---|
| 1 | 209 s, 18,097 points, -13.099 ps | 183 s, 13,923 points, -11.555 ps | 143 s, 12,810 points, -10.512 ps |
| 2 | 200 s, 18,121 points, -6.147 ps | 193 s, 13,995 points, -5.292 ps | 140 s, 12,855 points, -5.355 ps |
| 3 | 197 s, 18,116 points, -4.898 ps | 185 s, 13,950 points, -4.136 ps | 124 s, 12,851 points, -3.317 ps |
| 4 | 208 s, 18,083 points, -18.752 ps | 184 s, 13,948 points, -17.385 ps | 126 s, 12,839 points, -16.578 ps |
| 5 | 194 s, 18,035 points, 2.542 ps | 187 s, 13,936 points, 4.296 ps | 126 s, 12,818 points, 4.891 ps |

The present deck's column comes from the same deck with the average of every window printed, which leaves the time steps unchanged. Its offsets equal the unmodified deck's at all five seeds. The short runs at seeds 3 to 5 ran alone and the others beside two more runs, which accounts for their lower CPU time. A continued window costs about 590 time points, and a run with 4 continued windows took 166 and 163 s at seeds 1 and 2. The offset after each continued window can be read from the 5-window runs, since the continued windows do not depend on where the run stops (seeds 1 and 2 gave the same offset at 4 windows both ways).

| Continued windows | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 |
|---|---|---|---|---|---|
| 1 | -16.13 | -11.25 | -7.63 | -23.79 | -0.73 |
| 2 | -8.84 | -2.93 | -1.25 | -14.91 | 5.71 |
| 3 | -9.96 | -3.56 | -2.28 | -15.49 | 4.93 |
| 4 | -10.88 | -4.29 | -3.22 | -16.98 | 4.29 |
| 5 | -11.55 | -5.29 | -4.14 | -17.38 | 4.30 |
| present deck | -13.099 | -6.147 | -4.898 | -18.752 | 2.542 |

Neither form holds the offset within 0.5 ps. The first run ends 50 to 75 ps from the zero crossing, so the offset rests almost wholly on the second current, and an error of 0.45 nA in it moves the offset by 1 ps. After a lag step the V/I output current overshoots in the second window and then returns by about 0.6 nA a window, still moving after five windows. The two present runs show the same response. The difference between their window currents reaches its level by window 2, but it then wanders by up to 3 nA up to window 12 (at seed 1 -34.3 nA in window 2, -35.9 nA in window 3, -32.5 nA in window 9 and -33.5 nA in window 12). The present figure is the window-12 value of that slow response, as the shift found with 8 windows also shows.

Taking the difference at window M alone in place of window 12 moved the offset by up to 4.5 ps at M = 3 to 5 and still by up to 2.1 ps at M = 8 to 10. Three corrections of the continued currents were computed from the printed window figures, with the lag difference taken as the step. Geometric extrapolation of the last three continued currents left the offset 0.7 to 2.0 ps off after five windows at seeds 1, 2, 4 and 5, and gave no usable limit at seed 3. Subtracting the first lag's own drift, extrapolated from its window currents 10 to 12, left 0.2 to 1.4 ps after five windows and 2.5 to 4.2 ps after two. A fit of the window current to the window average of vs_p - vs_n and to its change over the window (seeds 3 to 5) left 2.4 to 5.8 ps after five windows.

A sample of two thirds of the present cost leaves room for about two continued windows or a three-window second run. Two continued windows miss by 3.2 to 4.3 ps and the three-window second run by 0.8 to 2.6 ps. Against that tolerance the samples kept the two 12-window runs. The phase_offset limit of ±50 ps asks for a few ps only, and the samples now measure the offset in one run with the lag moved after window 6 (see "Detector bench: offset of a mismatch sample"), at about a third of the CPU time and within 1.2 ps of the 12-window runs at seeds 1 to 5.
