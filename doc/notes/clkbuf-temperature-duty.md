# Duty falls at the slow-cold crossing

The buffer met its rows at tt, ss and ff, but at the slow_cold crossing (ss, 1.71 V, -40 C) its duty was 46.97 %, and the 30 mismatch samples there gave a 3-sigma low edge of 45.48 %. Temperature, not process, set the spread. At ss and 1.71 V the duty was 50.56 % at 125 C and 46.97 % at -40 C.

At -40 C the pfets lose more drive than the nfets. The switching threshold of the restoring inverter (w=1 and 2.9) falls from 0.90 V at 125 C to 0.79 V at -40 C (ss, 1.71 V, DC sweep), so a falling input crosses it later and a rising input earlier. The clk_out rising edge comes from a falling input at the restoring and output stages and from a rising input only at the middle stage, so it arrives late at cold. Measured at half supply on each node (buffer bench circuit, ss and 1.71 V), the three inverters moved the clk_out rise 33 ps later relative to its fall between 125 C and -40 C. The receiver added another 25 ps, because both of its a1 pull-down paths turn on later at cold.

The mirror is now 2:1, with a diode w=0.6 l=1 and an output device w=1.2 l=1, in place of two w=1.5 l=0.5 devices. The long narrow diode keeps the output device on after in_n rises, so the a1 rising edge is a contest that the input pfet must win, and it slows at cold. The receiver's share of the error now runs against that of the inverters, and the 2:1 ratio centres the duty. Delay rose by 4 to 8 %, and power fell by 2 to 5 %.

| Corner | Duty before (%) | Duty after (%) | Delay before (ps) | Delay after (ps) | Power before (mW) | Power after (mW) |
|---|---|---|---|---|---|---|
| tt | 49.57 | 50.87 | 363.4 | 386.0 | 0.639 | 0.608 |
| ss | 50.56 | 50.99 | 436.0 | 466.8 | 0.566 | 0.542 |
| ff | 48.96 | 50.50 | 294.1 | 308.9 | 0.733 | 0.694 |
| slow_cold | 46.97 | 49.55 | 506.8 | 525.6 | 0.538 | 0.527 |
| fast_hot | 51.13 | 50.74 | 333.6 | 358.6 | 0.603 | 0.572 |
| slow_passives_low | 50.56 | 50.99 | 436.0 | 466.8 | 0.566 | 0.542 |
| fast_passives_high | 48.96 | 50.50 | 294.1 | 308.9 | 0.733 | 0.694 |

The spread of the nominal duty over these corners fell from 4.16 to 1.44 points. The passives do not enter the bench, so slow_passives_low repeats ss and fast_passives_high repeats ff.

| 30 mismatch samples | Mean (%) | Sigma (%) | 3-sigma range (%) |
|---|---|---|---|
| tt, before | 49.6 | 0.36 | 48.5 to 50.7 |
| tt, after | 50.90 | 0.454 | 49.54 to 52.27 |
| slow_cold, before | 46.96 | 0.536 | 45.48 to 48.44 |
| slow_cold, after | 49.61 | 0.674 | 47.59 to 51.63 |

Sigma rose because the input nfet now carries more of the a1 pull-down, and that device is fixed at w=1 l=0.15 by the ring's dummy loads. A shorter diode (l=0.8 at the same widths) gives the old sigma in a sum of one-sigma threshold shifts at slow_cold, not in samples, but leaves 2.1 points of nominal spread with the top at 51.7 % at ss. The figures are from the buffer bench on the schematic, at vreg 1.15 V and 600 MHz. Over vreg 1.05 to 1.25 V at tt, slow_cold and fast_hot, the duty spans 48.6 to 51.7 % (45.3 to 51.5 % before), from a copy of the bench with vreg changed.
