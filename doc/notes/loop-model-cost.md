# Loop bench: its own model measured for its band and N = 12 only

The loop bench measures the model's block figures on a second core while the transistor loop runs, and then runs the model's step from the transistors' own start. That measurement was the whole model bench's (all 16 bands, the detector at every ratio that a band reaches, the divider), and it took 917 to 964 s of CPU against 728 to 953 s for the transistor lock run, so the bench waited for its own model.

The step compares the two loops in the band that the transistors' search chose, at N = 12, in track mode. The model thread (`blocks.measure_step`) therefore measures the bias block, the RC timer, the window, R_D and the preset first, then waits for the transistors' band, and measures the ring in that band only (four vctrl points), the detector at N = 12 only (settling run, two lags, the two quarter lags and the pole), the V/I converter, the regulator and the filter at the model's lock point in that band. The start-up figures and the divider are left out, since a track-mode step reads neither.

The model's ring table needs every band and its K_PD and T_P interpolation two ratios or more, so the other bands carry the measured band's columns and the other ratios K_PD·N and T_P·N of N = 12. A step in the measured band at N = 12 reads neither, and `ring.bands_measured` and `detector.ratios_measured` name what was measured. These parameters serve the step only and are written to the bench's own folder.

