# Drift cases between the ss and ff parameters

The drift cases lock on one corner's parameters and then move the ring and the wide window thresholds to the other corner's over 10 µs. The ss and ff parameter files differ in process as well as in supply and temperature. In band 0, where ss locks at N = 12, the ff ring is 1.52 times faster at the same vctrl, and its lock voltage of 0.909 V lies below the moved low threshold of 1.000 V. The detector loop cannot follow 300 MHz in 10 µs: the ring ended at 911 MHz with vctrl unmoved, inside the window, so nothing was flagged before the next confirming count. From ff to ss the factor is 0.53.

No loop holds lock across a change of process, so these cases can pass only with parameters measured at the supply and temperature extremes of one process. The model bench does not write those yet.
