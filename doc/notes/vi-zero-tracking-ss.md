# vi: lead zero at ss drifting through the fold

The zero of the pair's drain current tracked the replica r*c within 3 % at every corner, but the zero of the output current was 5 to 9 % low at ss. Between the zero and the pole the lead capacitor shorts the degeneration, the pair's output resistance falls from about 40 Mohm to its intrinsic 2.8 Mohm, and against the cascode's 1/gm that takes a few percent of the signal at f2. At ss the cascode's gm is lowest and the loss largest, so it acted as a doublet on the zero.

The cascodes now carry 0.5 uA at w = 16 um, deep in weak inversion, which doubles their gm. The worst tracking error over the eight cs codes is +2.1 % at ss and -3.1 % at ff (vi_ac bench, zero_error_pct).
