# V/I converter recovery at hand-over

While track is low, the V/I converter's output cascodes have their gates at the rails, so that out is cut off for the band search and the preset. With both cascodes off, the fold node f2 rose to vdd and the sink's node n2d fell to vss. The long pmos and nmos units left saturation, their inner nodes followed, and the shared gates pf and ibias, each with about 20 pF, were pulled by their coupling. When track went high, out carried a current that decayed over more than 10 us: -1.07 uA 0.1 us after the edge, -84 nA after 1 us and -9 nA after 10 us at tt, and -115 nA after 1 us and -13 nA after 10 us at ss, 1.71 V, 125 C, against a steady 1.4 nA (V/I converter alone with an ideal 2 uA bias, out held at 1.15 V, inputs at 1.62 V, track raised at 2 us). The charge into C1 over the first 10 us was about -0.6 pC at tt. In the loop bench this was the slow lock-point drift at ss and part of the fast early response of the transistors against the model.

Two dump cascodes now take over when track is low: a pmos from f2 to vss, a quarter the size of the output cascode, and an nmos from n2d to vdd like the sink's cascode, their gates switched to vcasp and vcasn by trackb. f2 then sits 31 mV above its level in track (ss, 125 C) and n2d at its level. In the same run the output current is within 1 nA of its final value 1 us after the edge at ss, and the charge into C1 after the first 50 ns is below 25 fC at tt. The dump's junction lowers the first output pole by about 1 % (vi_ac at tt: 27.0 MHz against 27.3 MHz; at ss 22.4 against 22.7 MHz; cs 7 at ss, which the RC timer never selects there, 19.8 MHz).
