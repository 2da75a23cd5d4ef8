# Slow phase drift of the locked loop at ss

The loop bench at ss (1.71 V, 125 °C, band 0, rd 18, cs 1, vctrl 1.150 V) settled the quarter-period step within 0.75 µs, with the output edge 376 ps after the reference. From there the edge kept moving later at a steady 20 to 30 ps/µs, reaching 413 ps at 2.2 µs, so the run never met its settling criterion of 5 ps over 0.5 µs. At 2.5 µs, the run's limit, the last 20 reference cycles still met both rows, with 13.5 ps of drift and a frequency error of 35.4 ppm (sign-off run). At tt and ff the same bench settled to within 1 and 4 ps over 0.5 µs after 1 µs.

A steady drift of the edge against the reference means that the loop is slowly moving its lock point, so some current into the filter or some offset of the detector is still settling with a time constant of many microseconds. At ss the V/I converter's bias, with about 25 pF on two bias nodes, is known to settle slowly from its start (V/I start-up note), and vctrl at 1.150 V leaves only 0.56 V across the V/I converter's output stage at 1.71 V. Neither has been confirmed as the cause. The lock run is limited to 2.5 µs, so the ss figures are taken there, and the drift is listed in `signoff/pending`.
