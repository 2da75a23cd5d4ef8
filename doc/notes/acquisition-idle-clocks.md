# Acquisition bench: idle clocks set the time step of the long run

The first acquisition bench kept the ring-like 750 MHz source and the 50 MHz reference running, at zero amplitude, through the 8 µs run of presets, RC timer and window ramps. Every pulse edge is a breakpoint, so ngspice took about 66 ps steps over the whole run with the divider, buffer and ring in the circuit, and 0.1 µs cost 19 s of analysis. Both clocks now take their period from parameters that stay at 1 ms and 1 s outside the count runs, and the whole bench takes about 6 minutes at tt.

The count now runs in a circuit of its own that holds only the buffer, the divider and the clocks, so the preset, timer and window run carries no clock at all (note on the acquisition bench's cost).
