# Model bench: ring runs of a fixed length

Started from the latched common-mode state, the ring leaves the latch within a few cycles, but vreg and vctrl take another 15 to 25 ns to settle against the ring's current, and the period keeps moving by 0.1 to 0.3 % until then. A fixed 36 ns run with the last 12 ns measured therefore held too few cycles in the slow bands (band 15 runs near 280 MHz at the low end of the window at tt) and cost as much in the fast ones.

Each run now lasts 24 periods of the band's expected frequency (at least 36 ns) with 80 time steps a period, the expectation taken from the previous band, and the last third is measured. The two halves of the measured span must agree within 0.2 %, or the run is repeated at twice the length. At tt the 64 runs took about 240 s of CPU, and a cubic through four vctrl points reproduced a fifth, middle point within 0.06 MHz.
