# vi: output compliance at the top of the wide window

The fold node f2 sits about 0.47 V below vdd, and the output cascode needs a little more than 0.1 V above out. At 1.71 V and 125 C the top of the wide window (0.873*vdd, 1.49 V) is above f2, so the cascode and then the f2 units leave saturation and the output current error grows steeply. The vi bench now sweeps out between the wide window's ends, read from the window block's ladder, and reports the largest error (i_error_window_na, vi_compliance row).

| window | tt | ss | ff |
|---|---|---|---|
| ladder ends, 0.420 to 0.870*vdd (vi bench) | 133 nA at the top | 250 nA at the top | 50 nA at the top |
| 0.416 to 0.873*vdd (fixed ends, copy of the vi bench) | 147 nA | 266 nA | 32 nA |
| 0.33 to 0.68*vdd (fixed ends, copy of the vi bench) | 0.18 nA at 0.33 | 1.29 nA at 0.68 | 0.09 nA at 0.33 |

At ss the error is -0.65 nA at 0.6*vdd, -1.3 nA at 0.68, -5.6 nA at 0.75, -35 nA at 0.80 and -200 nA at 0.86*vdd (schematic). Mending the output stage for the present window would cost its matching, so the row is left to the window ladder: with the regulator's gain of about 1.28 the ladder moves down by that factor, to about 0.33 to 0.68*vdd, where every corner is within 1.3 nA.
