# Acquisition bench: trap ringing on the ladder taps

With trap integration and steps of up to 4 ns, the ladder taps, whose time constant is well under a nanosecond, rang from one time point to the next by up to 2.7 mV after each preset change. A tap read at one instant could then be 1.5 mV off, and the trim step error came out at -1.24 % at ss although C1 followed the buffer's reference within 0.6 mV. The run with the presets, the RC timer and the window ramps now uses gear integration, as do the lpf and window benches; the ring and count runs keep trap.
