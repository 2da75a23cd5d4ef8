# Model bench: detector gain without waiting for the detector to settle

The detector's output settles with the R_D·C_S time constant, about 60 ns with the present cs step, so a run long enough to read K_PD from settled outputs (20 reference periods, as the detector bench does) takes about 2 minutes of CPU at each N. The model bench instead runs two lags 30 ps either side of the window centre for seven windows and takes the difference of their outputs sampled before each window. The difference follows A + B·q^n, and its limit A gives K_PD. At tt, N = 12, the limit from windows 2 to 7 was within 0.1 % of the one from a 20-window run.

The first window after the operating point is about 80 ps wider than the later ones (the tp bank's floating plates, see the pulse generator's note on T_P), so it neither places the lags nor enters the fit. A 20 ps time step instead of 10 ps changed K_PD by 0.07 % (0.25002 against 0.25018 V/rad) and T_P by 1 ps, and halves the detector's CPU time.
