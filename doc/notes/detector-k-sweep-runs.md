# Detector bench: one decay run per rd code

The k rows (0.3 to 0.5 at every rd code) ask for k to about 0.005, a few percent of the band. The bench keeps one 34 ns decay run per code, each from its own operating point, with the ring-shaped source at 0 V, the reference period stretched to 60 ns and a 1 ns step limit. A run takes 121 time points, and the 32 runs take about 150 s of a corner run, of which the 32 operating points are about 64 s.

T_DIS is now taken from the T_P of the offset run's last window (the thirteenth) instead of the twelfth window of a gain run. In the tt schematic runs of the detector bench (signoff sim, this deck and the parent deck) k moved by +0.2e-4 to +1.2e-4 over the 32 codes (0.38861 to 0.43235 against 0.38848 to 0.43229), because T_P read 0.8440 ns against 0.8474 ns and tau_d_ns at code 12 read 44.7336 against 44.7348. At ss the parent deck, run by hand at ss with N = 12 only, gives 0.34684 to 0.42114 and this deck 0.34689 to 0.42112, within -0.9e-4 to +0.7e-4 at every code. At ff this deck gives 0.37884 to 0.42672, against 0.379 to 0.426 in run A (section Results of the project overview); the parent deck was not rerun at ff. That section lists 0.346 to 0.420 at ss, which the parent deck's rerun does not reproduce at its upper end, so that table's ss and ff k ranges were not used as a reference. Every difference is far below the 0.005 that the row asks.

## One transient for the 32 codes

One transient through all codes was tried, with the reference period at 40 ns and each code set by stop, alter and resume 5 ns before its window, so that the 32 operating points fall away. The decays then took about 2.5 s a code instead of about 4.7 s. Code 0, which starts from the operating point, read k = 0.39717 against 0.39715, but codes 1 to 31 read 0.0035 to 0.024 lower than from their own operating points (code 1: 0.38689 against 0.40781, code 6: 0.41224 against 0.43229). Each decay then starts from what the previous code left, 40 ns after its window, and the common-mode decay is not a single exponential, so the residue, the code change 19 ns before the first read, or both slow the measured decay. The two causes were not separated. The error is several times the accuracy that the row asks, so the runs keep their own operating points.
