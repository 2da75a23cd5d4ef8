# Preset trim step short at the high tap

The trim taps are 120 mV apart at 1.8 V and that difference sets the K_VCO measurement, so the preset buffer must reproduce it. The first buffer took its cascode gate from the high trim tap. At the high tap the tail rose with the input while the cascode held the input pair's drains, which left the pair with about 0.11 V across it, close to triode at ss. The step between the trim taps came out 1.1 % short at ss (lpf bench).

The cascode gate now sits a replica gate-source voltage plus 0.2 V (10 µA through 20 kΩ) above the tail, so the pair keeps 0.2 V at every tap. That left the mirror output, at l = 3 and w = 120, with too little headroom at the high tap and 1.71 V, so the mirror is now w = 240. The step error is -0.2 to -0.5 % over tt, ss, ff and slow-cold, and the buffer's offset against the mid tap stays within 0.7 mV.
