# Model bench: CPU time of the block runs

The model bench's block runs took 820 to 980 s of CPU a corner, and the detector's gain runs at N = 10, 12 and 14 with their window probe 553 s of it at tt. Every figure of the parameter file is still measured, with the same meaning, and each run is now sized by the accuracy of what it feeds.

## Detector

A gain run cost about 0.75 s of CPU for each simulated nanosecond, two thirds of it in the V/I converter (43 ns of the gain deck at tt: 32.3 s with the V/I converter, 10.0 s without it, 5.6 s for the pulse generator alone). The V/I converter now stays out of the gain runs (design note on K_PD as the period mean) and is only in the pole run, whose smooth decay needs about 100 time points.

The gain runs keep the 20 ps step limit. With 50 ps, K_PD at N = 10 moved by 3.4 % and the common-mode drop by 1.3 %; with 50 ps and a 20 ps breakpoint train over each window, T_P moved by 5 ps and the measured lag step by 4 ps. The settling run that starts them only has to leave the pulse generator close to its settled state, and with a 50 ps limit over seven windows instead of 20 ps over eight, K_PD at N = 10 moved by 0.1 % (0.13652 against 0.13637 V/rad) for half the CPU time.

From a settled start, the limit of the lag difference from four period means lay within 0.15 % of that from five, and from three within 0.3 % (tt, N = 10, 12 and 14), so a gain run holds four windows. The two quarter-period runs, whose ratio to the small-lag pair holds period by period, hold two.

## Ring

At tt the ring's period settles within 0.05 % about 25 ns after the start whatever the band, since vreg and vctrl settle against the ring's current (0.1 to 0.18 % at 22 to 24 ns, 0.01 % at 27 ns in band 0). The runs lasted 24 periods of the band's expected period, which in the slow bands was 89 ns, and are now 25 ns plus eight periods of the slowest expected period, with the last eight periods measured. The halves of the measured span must still agree within 0.2 %, or the run is repeated at twice its length, and that vctrl point then starts at twice the length in the later bands.

The time step is 1/50 of the fastest expected period instead of 1/80. In band 8 at tt the frequency was 397.72, 397.22 and 396.75 MHz with 80, 50 and 40 steps a period, about -0.08, -0.21 and -0.32 % from the extrapolated limit of 398.04 MHz. The table is therefore about 0.2 % slow throughout, which moves a lock voltage by about 1 mV and K_VCO by about 0.2 %.

## Other runs

The divider now captures three reference edges instead of four, which is still one count of ring cycles at each ratio. The start-up runs (bias start-up inside the bias run, V/I start-up and hand-over) add about 9 s.

## CPU by block run

CPU seconds of the model bench's ngspice runs on the schematic, before (previous version, `signoff sim signoff/cspll.toml model --corner CORNER --samples 0 -j 1`) and after (this version: ff from the same command, tt and ss from the same block runs called from a Python driver on the same netlists), with other engineers' runs sharing the machine. "Detector window or settling" is the window probe before and the three settling runs after. The same deck's CPU time moves by 10 to 15 % with the machine's load: the `signoff sim` run at tt of the version just before the last ring change printed 317 s for the same runs as the 356 s below.

| run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bias | 1 | 1 | 0 | 1 | 1 | 1 |
| rccal | 1 | 1 | 1 | 1 | 1 | 1 |
| window | 3 | 6 | 3 | 7 | 3 | 4 |
| ring, 16 bands | 215 | 146 | 195 | 202 | 295 | 194 |
| detector window or settling | 38 | 42 | 43 | 52 | 50 | 51 |
| detector_10 | 112 | 27 | 129 | 34 | 151 | 36 |
| detector_12 | 262 | 46 | 256 | 62 | 283 | 56 |
| detector_14 | 141 | 28 | 149 | 36 | 131 | 38 |
| detector_pole |  | 4 |  | 5 |  | 3 |
| rd | 1 | 2 | 1 | 1 | 2 | 2 |
| vi | 2 | 9 | 3 | 10 | 3 | 5 |
| regulator | 0 | 0 | 0 | 0 | 0 | 0 |
| filter | 1 | 1 | 1 | 1 | 1 | 1 |
| preset | 3 | 3 | 3 | 5 | 3 | 5 |
| vi_start |  | 4 |  | 5 |  | 4 |
| handover |  | 4 |  | 3 |  | 3 |
| divider | 44 | 31 | 36 | 34 | 55 | 52 |
| total | 824 | 356 | 820 | 459 | 980 | 457 |

The block runs now take 356 to 459 s a corner against 820 to 980 s, still above the 300 s aimed at. The detector's runs fell from 553 to 615 s to 147 to 189 s. The ring did not get cheaper at ss, where the lowest vctrl point settles only 37 to 44 ns after the start (0.05 %) and needs the run of twice the length in every band, while at tt and ff it fell by about a third. The divider's two runs at the highest searched frequency (31 to 52 s) and the ring's 64 runs are now most of the cost; neither was shortened further, since a larger step in the TSPC divider or a shorter ring run trades the accuracy these runs are there for.
