# Two-run form of the loop bench

At a corner where the single closed-loop transistor run would take over 30 minutes of CPU, the loop bench uses the specification's two-run form. Only ff needs it today: its single run took 2492 s of CPU (lock run 1.98 µs), while tt and ss took 1414 and 1292 s. The corners are listed in `TWO_RUN_CORNERS` in `scripts/loop_bench.py`, and tt and ss keep the single transistor run unchanged.

## Design

The bench runs on two threads. The transistor thread is the single run's front end (RC timer, band search, trim taps, alignment with the preset corrected to within 0.5 MHz), followed by the ten-cycle run. The model thread measures the model's block figures (`blocks.measure_step`) and then starts the settling run as a child process, since the ngspice library holds one circuit for each process. The settling run waits for the band and the logic's codes from the transistor thread, and the two threads finish at about the same time.

| Run | Circuit | Start | Length | Figures |
|---|---|---|---|---|
| settling run | every block as transistors except the ring, its regulator, the clock buffer and the idle divider, which are replaced by a behavioural ring stage | preset at the stage model's own lock point, window on the crossing of ph1 and phb1, eight closed-loop reference edges, quarter-period reference step | until the output edge has moved by 5 ps or less over the last 0.5 µs | freq_error_ppm, phase_drift_ps, spur_dbc |
| ten transistor cycles | the whole cspll deck as transistors | as the single run: preset, alignment, eight closed-loop reference edges, quarter-period reference step | exactly ten reference cycles after the step | clk_out count in each cycle, correction sign, power_mw, step_error_pct |

The bench prints a `#` line naming the run of each figure. It exits non-zero when the ten cycles show a wrong count or a correction of the wrong sign, after it has printed every figure.

### Behavioural ring stage

`model/ring_stage.va` integrates the ring phase with `ddt` on an internal node. Its frequency is the chosen band's cubic fit of the ring table that the model thread measures at the corner (the ring block with the detector pair and the buffer receiver as loads), driven by vctrl through the regulator's measured pole. A leak that the `run` input removes at the first time step holds the phase at zero for the operating point, because a bare integrator has no DC solution.

The stage pair is a scaled tanh of the sine of the phase, with the crossing slope of a trapezoid whose edges take 0.12 of a period and with the regulated supply (the ring table's vreg against vctrl, fitted by a line) as its swing. It drives ph1 and phb1 through 2 kΩ with 40 fF on each node, as in the detector's block runs. clk_out is the stage model's own clock, and the output edges are taken where the phase passes whole cycles, which is exact at any time step.

Outside a live span, from 2.5 ns before each detector window to 0.5 ns after it, both sides of the pair rest at mid-swing. The lead is one ring period and 0.83 ns more, so that the detector sees a whole cycle of the stage, settled through its 2 kΩ and 40 fF (86 ps), before each window. The lead and the trail were not varied in runs. The bench measures the window's timing in its own alignment run (0.68 to 1.65 ns after the reference edge at ff) and checks after the run that every window after the step lay inside its live span.

## Time step

Inside the live span the step is held to 1/50 of the ring period, as in the transistor deck. Outside it the maximum step is 1 ns, and the truncation error of the transistor blocks then sets the step. These sizing runs were the settling run alone (`loop_bench.py --settle` with a job file, `LOOP_SETTLE_MAX_STEP` and `LOOP_SETTLE_LIVE_STEPS` set), at ff with the model bench's ff parameter file and the codes of the ff bench (band 15, rd 11, cs 6), one at a time on a shared machine:

| Live span | Elsewhere | freq_error_ppm | phase_drift_ps | spur_dbc | Settled after the step | CPU per simulated µs |
|---|---|---|---|---|---|---|
| T/50 | 0.25 ns | 8.89 | 4.76 | -47.91 | 0.88 µs | 216 s |
| T/50 | 0.5 ns | 8.89 | 4.76 | -47.92 | 0.88 µs | 175 s |
| T/50 | 1 ns | 8.86 | 4.77 | -47.93 | 0.88 µs | 166 s |
| T/100 | 1 ns | 8.76 | 4.75 | -47.88 | 0.88 µs | 250 s |
| T/25 | 1 ns | | | | not settled at 1.40 µs (9.8 ps) | |

The step outside the live span moves the figures by 0.03 ppm, 0.01 ps and 0.02 dB, against rows of 100 ppm, 20 ps and -33 dBc. Halving the live step moves them by 0.1 ppm, 0.02 ps and 0.05 dB, and shifts the lock point by 3.6 ps, which no row reads. At T/25 the sampled charge is resolved too coarsely, and the locked phase wanders by 10 ps over 0.5 µs, so the run does not settle. T/50 inside the live span and 1 ns outside it are used.

## Figures at ff

From the ff loop bench of this version (schematic), whose two runs repeated every figure to the printed digit:

| Figure | Run | ff |
|---|---|---|
| freq_error_ppm | settling run | 7.74 |
| phase_drift_ps | settling run | 3.71 |
| spur_dbc | settling run | -48.9 |
| clk_out edges in each of the ten cycles | ten transistor cycles | 12 in every cycle |
| error at the first and the tenth reference edge after the step | ten transistor cycles | -421 ps, -53 ps |
| vctrl change (K_VCO +1274 MHz/V) | ten transistor cycles | -0.46 mV |
| power_mw | ten transistor cycles | 4.42 |
| step_error_pct | ten transistor cycles against the model | 3.99 |

## Cost

The single run at ff took 2492 s of CPU in the clean-clone sign-off run D, most of it in its 1.98 µs lock run at 850 to 1000 s per simulated µs. The two-run form at ff (schematic, `signoff sim` on two cores while other engineers' runs shared the machine) took these CPU seconds:

| Part | Thread | CPU |
|---|---|---|
| loads, band search, trim taps, alignment | transistor | 366 |
| ten cycles (373 ns) | transistor | 307 |
| model blocks | model | 100 |
| settling run: load and alignment | model, child process | 33 |
| settling run: 1.92 µs, settled 1.76 µs after the step | model, child process | 240 |
| model step runs (two of 3.16 µs) | main, after both | 7 |
| bench, user and system time of `signoff sim` | | 1061 |

Both threads finished 675 s after the start, and `signoff sim` took 685 s of wall time. The settling run costs 125 to 150 s per simulated µs, against 850 to 1000 s in the transistor deck. The tt bench of this version, a single transistor run, took 1205 s of CPU and 1112 s of wall time.

## What differs between the runs

The settling run's detector, V/I converter, filter, window comparators, pulse generator, bias and RC timer are the transistor blocks of the single run, so the loop's gain, its filter zero and the charge that each window moves are theirs. The ring's frequency, gain and supply come from the ring's block runs at the corner, not from the ring inside the loop. The stage model's lock point lies 4 mV of vctrl below the transistor ring's at ff (0.9401 V against 0.9441 V in band 15), and its gain there is 1298 MHz/V against the 1274 MHz/V of the transistors' trim taps (1.9 % higher). Between the detector windows the detector sees no ring edges, and the regulator, the ring's supply current and the clock buffer do not couple into the rest of the deck, so the spur includes only what vctrl's ripple does to the ring's frequency. The spur is taken from a sine of the stage model's phase, whose sidebands against the carrier are those of the clock's fundamental.

Over the ten cycles the two runs agree: the error against the offset before the step went from -425 to -52 ps in the settling run and from -421 to -53 ps on transistors. The ten transistor cycles show the loop at the start of its correction only. Their count is taken over reference periods that start half a ring period before the locked output edge. At ff the locked clk_out edge lies about 100 ps after the reference edge, so the output edge returning from the -421 ps step crosses the reference edge itself during the ten cycles. Counted from the reference edges, that cycle holds 11 edges without any edge gained or lost, which the bench prints beside the checked count. The correction's sign is judged from the output edge's error at the first and the tenth reference edge after the step, against the mean offset of the last two edges before it, and from vctrl's mean over the last reference cycle against that over the cycle before the step. step_error_pct covers those ten cycles only, with the transistors' response taken against that same lock point (in the settling run the offset before the step lay 14 ps from the final one, about 3 % of the step) and the model's run on for 3 µs after the step to its own lock point, and power_mw is the mean over the ten cycles.

## Settling run against the single run at tt

The settling run was also run alone at tt (schematic, with the model bench's tt parameter file and the single run's codes: band 6, rd 9, cs 3), beside the single transistor run of this version at tt:

| Figure | single transistor run | settling run |
|---|---|---|
| freq_error_ppm | 1.44 | 2.68 |
| phase_drift_ps | 1.71 | 2.69 |
| spur_dbc | -51.9 | -49.2 |
| stop after the step | 0.86 µs | 0.88 µs |
| CPU | 1205 s (whole bench) | 220 s (settling run alone) |

Both stop on the same 5 ps rule, so their frequency and phase figures read what is left of the tail at the stop, and differ by about 1 ppm and 1 ps. The settling run's spur is 2.7 dB higher than the transistor run's at tt.

## Reading the figures

A reader of freq_error_ppm, phase_drift_ps and spur_dbc at ff reads a loop whose ring is a model fitted to the ring's own block runs at ff, with every other analog block as transistors. A reader of step_error_pct at ff reads an agreement over the first 0.2 µs of the step only, where the loop's fast poles act, and not over the slow tail of the filter zero (loop step tail note), which the single run covered at tt and ss.
