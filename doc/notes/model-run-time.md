# Behavioural loop run time

A first track-mode run with the time step bounded to 1/40 of the fastest ring period took 19 s of CPU time for 4 µs, at 87 µs a time point. The behavioural sources, not the Verilog-A ring, cost the time: the same deck with the ring replaced by a B-source ran no faster.

The ring's waveform is used only inside the detector window and while the divider counts, and its phase is exact at any step. The ring now bounds the step with `$bound_step` to 1/40 of its period inside the window and 1/10 while div_en is high, and elsewhere the step is limited only to 0.2 ns. A 4 µs step run takes about 2.5 s, and it agrees with the 0.1 ns, 80-steps-a-cycle run to within 0.3 ps.

The ring's phase cannot start from an operating point (OpenVAF's `analysis("static")` did not hold the phase node in ngspice), so every run starts with `uic` and sets each state with `.ic`, the ring's initial phase being a model parameter.

Runs with the logic bound the step differently, since the divider needs every ring edge while it counts and the order of ring and reference edges just before each reference edge (design note on the cold start cost).
