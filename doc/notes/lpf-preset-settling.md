# Preset settling set by the ladder impedance

A tap of a resistor ladder that draws 20 µA from 1.8 V has a Thevenin resistance of about 21 kΩ at 0.64·vdd, so C1 (150 pF) settles with a time constant of at least 3.1 µs. A 60 mV step to within 2 mV takes 3.4 time constants, about 11 µs, and 1 µs would need roughly 200 µA of ladder current or a buffer with a gm near 1 mS. The first transmission gates (w = 2 µm per device, two in series) added about 8 kΩ and the 60 mV step took 16.8 µs at tt.

The tap-select and C1 gates are now 8 µm wide, leaving the vctrl gate at 2 µm. The lpf bench settles the 60 mV step in 12.6 µs, the 120 mV step in 13.6 µs and a cold start to mid-window in 22 µs at tt, with the taps modelled as 90 kΩ ladder equivalents. Leakage with preset = 00 stays at 45 pA at ss and the opening step on vctrl at 1.3 to 2.5 mV. The 1 µs figure is not reached, and the sequencer has to allow for this settling.
