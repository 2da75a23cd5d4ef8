# C1 stepped when the preset buffer turned off

Turning the buffer off left C1 5.4 mV above the tap at ss (lpf bench). The bias clamps, the cascode clamp and the output switch all took the same enable, so the cascodes stopped sinking while the output switch was still closed, and the mirror, whose 8 pF gate lets go over some 15 ns, pushed about 0.8 pC into C1.

The output switch now has its own driver, and the bias, cascode and header clamps take a copy of the enable that is about 5 ns late, so the switch opens first. What remains is the switch's own channel charge: C1 moves by 0.5 to 3.3 mV at turn-off over tt, ss, ff and the crossing runs, which the steering that follows takes up.
