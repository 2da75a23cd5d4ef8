# Phase drift from the default relative tolerance

With reltol = 1e-4 the track-mode step response drifted by about 1.3 ps over 0.3 µs, around 2 µs into the run, whatever the step limits (0.05 to 0.5 ns between windows, 40 to 160 steps a cycle inside them). A frequency error of 3e-6 needs only a few µV on vctrl, well inside the convergence tolerance of a 1.1 V node.

The model runs at reltol = 1e-5. The drift is gone, a 4 µs step run costs about 10 % more CPU time, and the step response then follows the linear loop to within 0.2 ps after the first 0.4 µs of a 167 ps step.
