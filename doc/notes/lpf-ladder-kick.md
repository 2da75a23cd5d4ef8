# Preset buffer turn-on kicked the ladder taps

The window comparators and the preset buffer share the ladder, whose taps have about 21 kΩ of source resistance. When the buffer turned on, its tail current came up within a few nanoseconds while the cascode gate took about 70 ns to charge from its 10 µA bias. Until the cascodes conducted, the tail fell towards vss and the reference-side input device drew its gate charge from the selected tap. The taps and the narrow thresholds dipped by up to 213 mV for about 80 ns (lpf bench, tt), and the acquisition bench saw win_hi assert at the turn-on instant.

The cascode bias is now 40 µA, with its replica diode and resistor scaled to keep the same 0.2 V across the input pair. At tt the turn-on dip on the narrow top threshold is now 150 mV but lasts about 16 ns, a change of tap disturbs it by at most 40 mV for about 15 ns, and turn-off by 16 mV for 13 ns. The comparators need 20 to 40 ns to decide on a 30 mV overdrive, and vctrl sits at least 28 mV inside the narrow window during a preset, so the flags are not trusted during a preset change but are clean once preset is back at 00.
