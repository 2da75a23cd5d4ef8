# No pull-in from the band search alone

A cold start in the model whose logic handed over to the detector straight after the band search, with the ring at 615 MHz for N = 12, never locked: the edge offset slipped by a full period every 67 ns for 6 µs while vctrl moved by less than 1 mV. Outside its hold range of about ±1.5 MHz the sampled detector gives a beat whose mean is zero, so it pulls the ring no nearer.

The logic steers the V/I converter with 32- and 128-cycle counts until a 128-cycle count is within ±1 of 128·N before it hands over, and the model's cold start with that logic locks at every N.
