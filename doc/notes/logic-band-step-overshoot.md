# Band step after a long push

In the `band_edge` case the ring is scaled after the band search so that the target lies 3 % below the low edge of the narrow window. With the measured window, whose narrow thresholds still equal the wide ones (0.95 to 1.35 V at tt), that takes a factor of 1.54. With the preset settling replaced by 0.5 µs, two pushes of 255 cycles carried vctrl from 1.09 V to 0.85 V, about 100 mV past the edge, before a count was evaluated there with the ring already slow. The flag then read as pulled back by the error, steering came back up, and the band step came only at 26 µs, so lock was not reached by 34 µs.

A push is not cut short when the window flag in its direction rises. Ending the push on that flag, or narrower acquisition taps, would take the step at the edge. Neither is done. The `band_edge_window` case, which moves the window edge next to the lock voltage instead, steps and locks in 20.8 µs with the same parameters.
