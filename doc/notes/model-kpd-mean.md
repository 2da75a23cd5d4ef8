# Model bench: K_PD as the period mean of the detector output

The V/I converter passes the detector's differential output at dc, that is its mean over whole reference periods, and the model sets its steered current so that the mean differential output per radian equals K_PD. The model bench took vs_p - vs_n 0.5 ns before each window instead, the low point of the R_D·C_S decay. It now takes the mean of vs_p - vs_n over each reference period, ending 0.5 ns before a window, and the settled level of the two lags' difference of those means comes from the same geometric fit as before.

## The window had not settled

The old gain runs started from the operating point, and the pulse generator's replica regulator was still settling through all seven windows. At N = 12 (tt) the window was 992 ps wide at the second window and 834 ps at the seventh, and the ring's crossing, placed 30 ps either side of the centre of the second window, lay 159 and 99 ps after the centre of the last. K_PD was therefore the slope of the characteristic about 130 ps off its centre, read while T_P moved by 16 %.

The bench now runs each N once through seven windows at a 50 ps step limit and starts every gain run from the node voltages of the pulse generator and the detector at the end of that run, except the pair's gates, which hang on capacitors from the ring and take the operating point. The window then moves by less than 1 ps and T_P by about 0.5 % over the four windows of a gain run, and the crossings lie 24 ps after and 36 ps before the window centre (tt, N = 12). The V/I converter is not in the gain runs: it draws no dc current from vs_p and vs_n, its load moves their mean difference by about 1.5 % (see below), and it took two thirds of every time step. The detector's pole comes from a separate run with the V/I converter on vs_p and vs_n, the window shut and the common mode held at its drop in operation by two sinks. A differential step there decays with 48.4 ns between 10 and 30 ns after it (3.29 MHz), against 3.34 MHz from the old runs.

| Figure, tt, rd 12 | old model bench | new model bench |
|---|---|---|
| K_PD at N = 10, 12, 14 (V/rad) | 0.12065, 0.10140, 0.08799 | 0.13638, 0.11431, 0.09925 |
| T_P at N = 10, 12, 14 (ns) | 1.0051, 0.8344, 0.7122 | 1.0096, 0.8384, 0.7166 |
| quarter-period ratio, shape | 1.2246, 0.523 | 1.4397, 0.186 |
| detector pole (MHz), k | 3.341, 0.4023 | 3.286, 0.3956 |
| common-mode drop at N = 12 (mV) | 79.8 (sampled) | 94.7 (mean) |

The old figures are from `signoff sim` of the model bench at the previous version, the new ones from the same command at this version (`--out build/sim-model-tt`), both on the schematic. K_PD rose by 1.127 to 1.130 at N = 10 to 14. In the settled runs the mean lies 1.254 to 1.260 times above the pre-window sample (without the V/I converter's load the decay is faster than in the loop, so this ratio is not the loop's), and in the old, unsettled runs 1.195 times. The rest of the difference is the slope of the old runs' off-centre, still widening window.

The linear loop now gives a bandwidth of 2.09 to 2.19 MHz and a phase margin of 71.5 to 71.9° at tt, and 2.22 to 2.32 MHz and 69.6 to 70.0° at ss (model bench, schematic, `--out build/sim-model-ss`), against 1.78 to 1.86 and 1.87 to 1.95 MHz before.

## Shape

The shape ratio is the detector's output a quarter period either side of its zero over its slope there, so both must be taken alike. In a development run at tt with five-window gain runs and three-window quarter runs the ratio of period means was 1.4438, 1.4484 and 1.4523 over the first three periods, and that of pre-window samples 1.4451, 1.4494 and 1.4532, so the two definitions agree within 0.1 %. A sampled quarter output over a mean slope would have given 1.16 to 1.19. The shape moved from 0.52 to 0.19, close to a fully switched pair, mostly because the quarter lags are now placed about a settled window centre.

## Against the detector bench

The detector bench (`signoff sim signoff/cspll.toml detector --corner tt`, schematic, `--out build/sim-detector-tt`) takes window averages of vs_p - vs_n, which are period means, from two 12-window runs at N = 12 (9 windows at N = 10 and 14) that start from the operating point, with lags about 60 ps apart near the zero of the V/I converter's output current.

| K_PD at tt, rd 12 (V/rad) | N = 10 | N = 12 | N = 14 |
|---|---|---|---|
| detector bench | 0.13886 | 0.11706 | 0.10477 |
| old model bench | 0.12065 | 0.10140 | 0.08799 |
| new model bench | 0.13638 | 0.11431 | 0.09925 |
| detector bench over new model bench | 1.018 | 1.024 | 1.056 |

The bench read 1.154 times the old figure at N = 12 and reads 1.024 times the new one. Most of what is left is the V/I converter's load. With the V/I converter added to the model bench's N = 12 gain runs and eight windows (a development run from the same settled state), K_PD was 0.11610 V/rad, 1.6 % above the runs without it, although the converter draws no dc current from vs_p and vs_n; its capacitance slows the detector (q = 0.627 per period against 0.587) and changes the swing of vs_p and vs_n during each window. The four-window limit of that run lay 0.4 % under its eight-window limit. The remaining 0.8 % at N = 12 lies within the 1 % to which the detector bench's own K_PD is reproducible (design note on the detector bench's cost). At N = 10 and 14 the bench reads its figures at the ninth window of a run from the operating point, where the pulse generator's window is still moving by some picoseconds a window, and the larger 5.6 % at N = 14 was not separated further. The model bench keeps the V/I converter out of the gain runs, since with it each run costs three times as much, and K_PD is therefore about 1.5 % low.

The detector bench's pole at rd 12 comes from the common-mode decay (44.8 ns at tt, 3.55 MHz), the model bench's from a differential step with the V/I converter on both outputs (48.4 ns, 3.29 MHz). The loop sees the differential one.
