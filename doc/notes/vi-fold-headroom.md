# vi: f2 source in its knee in the ss corner

At ss, vdd is 1.71 V and mid-window is 1.10 V, so the f2 source and the output cascode share 0.61 V. With pmos units of w = 3.4 and l = 60 um the source needed about 0.55 V to saturate at 125 C. In its knee the source's output conductance, which changes with frequency through the units' internal nodes, took part of the signal current at f2: the transfer from the pair's drain to out fell from 0.98 at 10 kHz to 0.64 at 10 MHz, and the fitted zero moved away from the replica r*c.

The units are now w = 4.8 at the same length, which keeps the matching (the error of a unit in strong inversion goes with 1/l, not with w) and lowers the overdrive by about 20 %. The cascodes run in weak inversion and take the remaining 0.14 V. Above 0.72*vdd at ss the output leaves the cascode's saturation and the error grows (vi bench, i_error_out_high_na = -5.9 nA at 0.75*vdd, ss).
