# Divider count in rejected steps

A first version of the fine capture interval (design note on the cold start cost) made `fine` from a B-source of time, so that it cost no breakpoints. The ring's step bound then fell from a third to a twelfth of a period inside a step, and ngspice rejected that step, since it rejects any point whose new step bound is below 0.9 of the step just taken. That added 2 500 to 4 500 rejected points to a run with the logic.

With it, `reset_acquisition` of the logic bench failed: lock came 32.29 µs after the reset, beyond 30 µs. The count that confirms lock, closing at 30.37 µs, spans exactly 128·N ring cycles by the ring's phase, with the ring edges a quarter cycle from both reference edges, so no capture can read it outside 128·N ± 1. The logic read it low, pushed up and handed over a second time. Every ring edge had a sample on each side of it, so the edges were lost between ngspice and the co-simulated divider. The Verilator state of d_cosim cannot be taken back when XSPICE backs up the event-driven part after a rejected analog step, and a rejected step that had passed a ring edge to the divider is the likely cause.

`fine` is now a pulse source whose rising corner is a breakpoint, where the step is cut anyway, so entering the interval rejects no step. The same case then locked 22.17 µs after the reset, as with the earlier step, and a cold start had 1 923 rejected points instead of 4 781.
