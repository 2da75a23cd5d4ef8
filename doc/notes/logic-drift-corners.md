# Drift cases within one process

The first drift cases locked on the ss parameters and moved the ring and the wide window thresholds to the ff parameters over 10 µs, and back. The two files differ in process as well as in supply and temperature. In band 0, where ss locks at N = 12, the ff ring is 1.52 times faster at the same vctrl, and the ring ended at 911 MHz with vctrl unmoved. No loop holds lock across a change of process, so both cases failed.

The cases now stay at tt and move between the model bench's parameters at 1.71 V and -40 °C and at 1.89 V and 125 °C (`make model-params` writes both). In the logic bench both extremes pick band 5 at N = 12, where the lock voltage is 1.0836 V cold and 1.1900 V hot. The ring is scaled in its band so that the lock voltage moves between the two, and the wide thresholds follow the hot or cold ladder.

A 10 µs ramp cannot be followed. The locked loop moves vctrl at most at G_VI·K_PD/(C1 + C2), the V/I converter's current at the detector's peak output, which is 0.515 mV/µs cold (rd 5) and 0.706 mV/µs hot (rd 20). A real temperature change takes milliseconds or longer. The case therefore ramps the lock voltage at a constant 0.7 of that limit, 295 µs cold to hot and 215 µs hot to cold, for a steady phase error of asin 0.7 = 44°. With the ring's scale ramped linearly instead, the lock voltage moved up to about 1.5 times faster near the end, and the tracking error reached 63°.

| case | ramp | vctrl | tracking error | closest threshold | confirming counts | result |
|---|---|---|---|---|---|---|
| drift_tt_cold_to_hot | 295 µs | 1.0836 to 1.1901 V | 46.7° | 372 mV | 3 | pass |
| drift_tt_hot_to_cold | 215 µs | 1.1900 to 1.0836 V | 47.9° | 372 mV | 2 | pass |

Lock held, loss of lock was not flagged and the ring ended within 6 kHz of 600 MHz. The two runs took 448 s and 365 s of ngspice CPU time. The phase written by the model's runs has single samples off by up to 0.9 of a cycle (one at 136.090 µs of a drift run from tt at 1.71 V and -40 °C to the tt file at 1.8 V and 27 °C), so the tracking error is taken as a median over five reference edges.

The figures above are from the parameter files of an earlier version. With the regulator gain of 9/7 and the files of this version, the clean-clone sign-off's logic bench gave the following (model). The phase excursion is the ring phase against N times the reference, bounded to ±0.25 cycle.

| case | band | ramp | vctrl | phase excursion in the ramp | closest threshold | result |
|---|---|---|---|---|---|---|
| drift_tt_cold_to_hot | 5 | 73 µs | 0.8474 to 0.8749 V | -0.112 cycle | 264.7 mV | pass |
| drift_tt_hot_to_cold | 7 | 79 µs | 0.9355 to 0.8929 V | +0.112 cycle | 269.4 mV | pass |
