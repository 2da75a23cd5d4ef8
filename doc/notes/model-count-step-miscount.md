# model: divider count at a third of a ring period

With the ring's step bound at a third of its period while the divider counts, the model's cold start at tt, 1.71 V and -40 C (N = 12, parameter file of this version) locked only at 32.9 us, and the logic bench's case drift_tt_cold_to_hot failed because its ramp starts at 31 us. After the first push the filter sat 0.2 mV (about 0.4 MHz) from its lock point, but the next 128-cycle count read about twelve counts slow, so the logic pushed up for five cycles and needed four more pushes to come back. The same run with the step at a tenth of a period read the count within one, handed over at 17.2 us and locked at 21.8 us, in 40 s of CPU against 41 s. A third of a period leaves the divider's clock too few samples to keep every edge once the bound is set from a period that lags the ring.

The step while the divider counts is back at a tenth of a ring period, the value the logic bench passed with before, and the fine capture lead of a twelfth stays.
