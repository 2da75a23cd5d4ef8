# Detector bench: breakpoint train and step limit of the offset run

The offset run holds the time step near 10 ps in the windows it reads with a train of breakpoints every 50 ps, and it limits the step elsewhere. Both were sized against the offset's accuracy: a few ps of the ±50 ps limit, and for a mismatch sample an error small against the sample spread (sigma about 6 ps). The deck's own numerical scatter is about ±0.5 ps, because every change of the time steps moves the offset by a few tenths of a picosecond.

| Offset run, tt schematic | Time points | offset_ps | tp_ns |
|---|---|---|---|
| train 2.9 to 5.1 ns of each read window at 50 ps, 200 ps step limit | 2,883 | -4.919 | 0.8449 |
| the same with a 500 ps step limit | 2,605 | -4.659 | 0.8448 |
| the same with the train at 100 ps | 2,437 | -0.131 | 0.8493 |
| the same with the train from 3.6 to 5.0 ns | 2,595 | -4.905 | 0.8432 |
| train over p of the first window, 0.2 ns before to 0.3 ns after, 500 ps step limit | 2,357 | -4.298 | 0.8430 |

Each row is the tt deck of a signoff sim run, run by hand with the k sweep cut and a setting changed, reading windows 6 and 9 (the corner runs now read windows 10 and 13, corner offset note). p lies at 3.79 to 4.72 ns of the period in the first window at tt. The train at 100 ps moved T_P by 4.4 ps and the offset by 4.8 ps, about ten times the scatter, so the pulse generator's edges and the sampled charge need the 50 ps train. A 500 ps step limit moved the offset by 0.26 ps, and narrowing the train to p moved it by 0.01 ps and T_P by 1.7 ps (0.2 %, which moves k by 1e-5 through T_DIS). Both are within the scatter.

The deck therefore keeps the 50 ps train, puts it from 0.2 ns before p rises to 0.3 ns after p falls in the first read window and the three after it, as the first window places p, and uses a 500 ps step limit. Together the two save 18 % of the offset run's time points (last row). The first window keeps the train from 2.9 to 5.1 ns, because p's place is not yet known.

A source altered during a pause takes up its new corners only after the corner it had pending. The train for the read windows is set after the first window, so the first train carries a corner just after that stop, and the ring-shaped source carries one 0.3 ns into every period. Without it the train of the later windows was ignored, which moved the offset by 33 ps at tt (-37.1 ps).
