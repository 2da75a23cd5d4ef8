# Slow tail of the phase step at ff

In run A (loop bench, schematic) the quarter-period step of -407 ps at ff overshot to +24.7 ps about 0.65 µs after the step and then fell back slowly, so the lock run took 2.06 µs before its edge moved by 5 ps or less over 0.5 µs. At tt and ss the same step overshot by 0.3 and 2.5 ps, and the runs stopped at 1.16 and 1.06 µs. The model's step reproduced the ff response (step_error 2.1 %). The tail is the loop's own response through the filter zero, not a mismatch between blocks or a wrong trim.

## Linear loop

The phase-domain loop at each corner's codes of run A, with the block figures of that run's model thread, gives:

| Corner | rd, cs, band | Filter zero | R·C1 | Unity gain | Zero over unity gain | Slow closed-loop pole | Its share of the step |
|---|---|---|---|---|---|---|---|
| tt | 9, 3, 6 | 0.109 MHz | 1.46 µs | 1.48 MHz | 0.074 | 1.34 µs | 9.3 % |
| ss | 10, 1, 1 | 0.081 MHz | 1.96 µs | 1.49 MHz | 0.055 | 1.85 µs | 6.4 % |
| ff | 11, 6, 15 | 0.148 MHz | 1.08 µs | 1.44 MHz | 0.102 | 0.96 µs | 14.7 % |

The loop gain is where the trim puts it at every corner. K_VCO of band 15 at ff (1285 MHz/V) is lower than band 6 at tt (1473 MHz/V), and the trim's rd code of 11 raises K_PD to 0.117 V/rad against 0.104 at tt, so the unity-gain frequency stays within 3 %. The detector pole and the V/I converter's lead zero lie 2.6 % apart at ff (3.33 and 3.42 MHz), 2.0 % at tt and 3.8 % at ss. What differs is the filter zero: the poly resistor and the MIM capacitor are both low at ff, so R·C1 is 26 % shorter than at tt. A type-II loop pays back the phase error of the step through C1, and the slow closed-loop pole next to the zero carries that charge. Its share of the step grows with the zero's ratio to the unity-gain frequency, and its time constant shrinks with R·C1, so at ff the tail is both larger and fast enough to show within the run.

Run A's ff offsets after 0.8 µs fit a single exponential of 0.72 µs with about 6 ps still to go at the stop. The output edge is taken against its own last value, so a tail that has not finished reads as an overshoot.

## Model step

The model's step runs (loopmodel.step_response, as step_error runs it, with run A's parameter files) show the same tail and what sets it. The overshoot is the largest offset above the model's own value 2.2 µs after the start.

| Case | tt | ss | ff |
|---|---|---|---|
| run A's start (phase and frequency error before the step) | +6.7 ps | 0 (-2.6 ps plateau) | +20.5 ps |
| no phase error and no frequency error before the step | +15.4 ps | +7.9 ps | +23.8 ps |
| transistors, run A | +0.3 ps | -2.5 ps plateau | +24.7 ps |

| Change at ff, from run A's start | Overshoot |
|---|---|
| none | +20.5 ps |
| the tt filter (R, C1, C2) | +11.7 ps |
| rd code 9 or 13 instead of 11 | +21.3 or +19.7 ps |
| detector pole set equal to the lead zero | +20.3 ps |
| cs code 3 instead of 6 | +20.4 ps |
| start 0.1 MHz faster or slower than measured | +12.6 or +31.5 ps |

Only the filter and the frequency error before the step move the tail. With a clean start every corner overshoots, by an amount in the order of the slow pole's share. At tt and ss the frequency error left by the alignment (+0.058 and +0.083 MHz) and the larger phase error at the start of the pre-roll (94 and 237 ps, against 39 ps at ff) charge C1 the other way during the pre-roll, and cancel most of the tail. At ff the alignment left +0.015 MHz and there was nothing to cancel it.

The ff run of this version (loop bench, schematic) started from the same alignment (+0.015 MHz) and met the settled check at 1.92 µs with step_error 2.0 %. The settled check counts the tail in absolute terms, so the run length follows the step size too. In the model, with the same rule applied to the offsets of each run, a step of an eighth of a period meets the check 0.82 µs after the step at ff instead of 1.84 µs, and 0.84 against 0.88 µs at tt. Such a step would drive the detector over half the range of phase that the quarter period drives it over.

No change is proposed. The ff tail is about 6 % of the step against the 20 % of step_error and well inside the phase row, and a shorter tail needs a lower zero, that is a larger C1 or a smaller unity-gain frequency. The run length at any corner depends on the state before the step as much as on the step itself, so a corner that stops early in one run can run to 2 µs in another.
