# Model against the transistor loop: start state and detector shape

The loop bench used to raise track and move the reference at the operating point, so the transistors' response held the start-up of three blocks that the model does not have. The pulse generator's replica regulator, which has no edges at the operating point, took about 150 ns to settle the window: T_P ran 909 to 965 ps over the first four windows against 813 ps settled, and the window centre moved by +66 and then -125 ps (tt). The regulator and ring moved the free-running frequency by about 1 MHz over the first 100 ns, and the detector's outputs started at vdd. At ss the moving window alone added about 100 ps to the error the detector saw, which turned a -94 ps step into an overshoot to +62 ps.

A step from track low was tried next: the loop ran open until the window had settled and track rose with the reference step. Raising track puts about 25 fC into the filter through the V/I converter's output cascodes, and through R that is worth several hundred ps of phase (the proportional kick reached -500 nA at tt), so the response was dominated by the hand-over.

The bench now closes the loop at the operating point with the window on the ring's crossing, lets it run for eight reference edges, and then moves the reference by a quarter period while it is low. The model runs the same way: its own lock point moved by the transistors' free-running frequency error, the transistors' phase error at the first window, and after eight edges a reference step sized so that the model starts from the transistors' step.

With both starting alike, the transistors still corrected faster than the model while the error was large (55 against 40 ps a cycle at -388 ps, tt) and at the same rate once it was small. The detector's pair switches fully on the ring's swing, so its output grows linearly with the phase error up to about 45°, where the model's sine gives 10 % less and at 80° 30 % less (detector block, 50 to 200 ps lags, 0.39 to 0.40 mV/ps). The detector block now also measures the output a quarter period either side of its zero, and the model's steering runs from a sine to a square to match that ratio at the measured K_PD.
