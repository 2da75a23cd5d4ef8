# Regulator peaking after the wider input pair

The wider lvt input pair of the regulator with gain has about three times the transconductance of the former pair, while the output pole, set by the pass device and the output capacitance, stayed where it was. With the former 11 by 11 µm Miller capacitor the small-signal response from vctrl to vreg peaked by 13 to 15 dB at the bottom of the wide window, where the ring draws least, and by 3 dB at mid-window, and a 100 mV step on vreg overshot by 12 % at tt (ac runs with a resistive ring load, and ring_vctrl bench).

The Miller capacitor is now 16 by 16 µm. The peaking is 4.9 to 5.5 dB at the bottom and 0.2 to 0.6 dB at mid-window, against 4.3 to 5.6 dB and 0.4 to 0.5 dB for the former unity-gain regulator in the same runs, and the -3 dB bandwidth is 48 MHz or more at tt, ss and ff from the bottom to the top of the wide window.
