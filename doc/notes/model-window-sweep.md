# Model bench: window trip points from a dc sweep

The first model bench read the window comparators' trip points from dc sweeps of vctrl outward from mid-window. With the comparators' hysteresis each sweep point has two solutions, and the flags flipped back and forth over 30 mV as the solver changed branch: at tt the narrow window came out as 0.985 to 1.320 V in one run and 0.954 to 1.350 V in another, and the deck took 63 s of CPU.

The trip points now come from a transient in which vctrl ramps from mid-window up to 0.85·vdd and then down to 0.43·vdd at 25 mV/µs, as the window bench does. At tt this gives 0.952 and 1.351 V in 3 s of CPU, and the comparator delay adds under 2 mV.
