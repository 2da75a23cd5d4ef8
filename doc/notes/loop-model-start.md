# Model against the transistor loop: start state and detector shape

The loop bench used to raise track and move the reference at the operating point, so the transistors' response held the start-up of three blocks that the model does not have. The pulse generator's replica regulator, which has no edges at the operating point, took about 150 ns to settle the window: T_P ran 909 to 965 ps over the first four windows against 813 ps settled, and the window centre moved by +66 and then -125 ps (tt). The regulator and ring moved the free-running frequency by about 1 MHz over the first 100 ns, and the detector's outputs started at vdd. At ss the moving window alone added about 100 ps to the error the detector saw, which turned a -94 ps step into an overshoot to +62 ps.

A step from track low was tried next: the loop ran open until the window had settled and track rose with the reference step. Raising track puts about 25 fC into the filter through the V/I converter's output cascodes, and through R that is worth several hundred ps of phase (the proportional kick reached -500 nA at tt), so the response was dominated by the hand-over.

The bench now closes the loop at the operating point with the window on the ring's crossing, lets it run for eight reference edges, and then moves the reference by a quarter period while it is low. The model runs the same way: its own lock point moved by the transistors' free-running frequency error, the transistors' phase error at the first window, and after eight edges a reference step sized so that the model starts from the transistors' step.

With both starting alike, the transistors still corrected faster than the model while the error was large (55 against 40 ps a cycle at -388 ps, tt) and at the same rate once it was small. The detector's pair switches fully on the ring's swing, so its output grows linearly with the phase error up to about 45°, where the model's sine gives 10 % less and at 80° 30 % less (detector block, 50 to 200 ps lags, 0.39 to 0.40 mV/ps). The detector block now also measures the output a quarter period either side of its zero, and the model's steering runs from a sine to a square to match that ratio at the measured K_PD.

With the new start and the measured shape, step_error_pct is 8.4 % at tt (quarter ratio 1.22, shape 0.52) and 12.0 % at ss (1.24, 0.49), against 29.5 % and 101 % before (loop bench, schematic, N = 12). The transistors now settle from the step itself, which takes the lock run to 1.26 µs at tt and 1.06 µs at ss against 1.0 µs before, about 220 and 190 s more CPU time on the transistor thread. The two quarter-period detector runs add about 2 minutes to the model's thread, which runs beside it. The model's ring still locks 14 to 21 mV below the transistors' ring in the same band, with a K_VCO about 3 % higher at tt (1096 against 1060 MHz/V); this has not been traced.
