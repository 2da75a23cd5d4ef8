# Loop bench: its own model measured for its band and N = 12 only

The loop bench measures the model's block figures on a second core while the transistor loop runs, and then runs the model's step from the transistors' own start. That measurement was the whole model bench's (all 16 bands, the detector at every ratio that a band reaches, the divider), and its block runs alone took 824 s of CPU at tt (model bench of the previous version, design note on the model bench's CPU time), about as much as the transistors' lock run, so the bench could end up waiting for its own model.

The step compares the two loops in the band that the transistors' search chose, at N = 12, in track mode. The model thread (`blocks.measure_step`) therefore measures the bias block, the RC timer, the window, R_D and the preset first, then waits for the transistors' band, and measures the ring in that band only (four vctrl points), the detector at N = 12 only (settling run, two lags, the two quarter lags and the pole), the V/I converter, the regulator and the filter at the model's lock point in that band. The start-up figures and the divider are left out, since a track-mode step reads neither.

The model's ring table needs every band and its K_PD and T_P interpolation two ratios or more, so the other bands carry the measured band's columns and the other ratios K_PD·N and T_P·N of N = 12. A step in the measured band at N = 12 reads neither, and `ring.bands_measured` and `detector.ratios_measured` name what was measured. These parameters serve the step only and are written to the bench's own folder.

In the loop bench at tt (`signoff sim signoff/cspll.toml loop --corner tt --samples 0 -j 1`, schematic, `--out build/sim-loop-tt`) the model thread took 79 s of CPU in 13 ngspice runs and was done 309 s after the start, most of it spent waiting for the band search, while the transistors' lock run took 917 s of CPU and their thread 1313 s in all. step_error_pct was 1.92 %, against 8.7 to 11.9 % with the sampled K_PD of the earlier model bench; the model's K_PD is now the period mean taken about a settled window (design note on K_PD as the period mean).
