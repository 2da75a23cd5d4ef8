# Detector bench: ring-shaped source swinging only around the window

Every corner of the ring-shaped source is a breakpoint, and ngspice cuts the step to a tenth after each one, so a source swinging through the whole 20 ns period set about 320 of the 590 time points of a window. In the offset run the source now swings from the mid of a rising edge at least 0.8 ns into the period (1 to 2.7 ns before p opens at tt) until the mid of a rising edge after 6 ns (1.3 to 2.9 ns after p closes), and rests at mid-swing between. The two sides stay complementary, so the pair's common mode is the same as with the swinging source. What the rest removes is the ring's swing coupled into vs_p and vs_n through the pair's gate capacitance while the window is shut, a ripple of zero mean at 600 MHz. The reference edge was moved from 2 to 3 ns into the period so that every burst starts after the stop that ends a segment.

## Error

The offset limit asks for a few ps of ±50 ps, and a sample's own error must be small against the sample spread of about 6 ps. The same deck was run with the source swinging until 18.2 ns into each period, which leaves it at rest only for about 2.6 ns around the period boundary, far from the window.

| Run, tt schematic | Source | Offset run time points | offset_ps | CPU |
|---|---|---|---|---|
| 200 ps step limit, train 2.9 to 5.1 ns | swinging until 18.2 ns | 3,875 | -3.526 | not comparable |
| the same | burst | 2,883 | -4.919 | not comparable |
| present deck, no mismatch | swinging until 18.2 ns | 3,587 | -3.425 | 104 s |
| present deck, no mismatch | burst | 2,357 | -4.298 | 64 s |
| present deck, sample seed 1 | swinging until 18.2 ns | 3,578 | -7.396 | 103 s |
| present deck, sample seed 1 | burst | 2,358 | -8.035 | 70 s |

The runs are the tt deck of a signoff sim run with the k sweep cut, run by hand one at a time with signoff's ngspice settings, and they read windows 6 and 9 (the corner runs now read windows 10 and 13 and the samples windows 8 and 11). The CPU of the first two rows was taken without those settings (ngspice then spends about 12 s more checking models) and is not compared. The CPU includes the operating point, the RC timer and the band search, about 27 s of each run.

The burst moves the offset by -0.64 to -1.39 ps, more than the deck's numerical scatter of about ±0.5 ps, so it is a systematic shift of about 1 ps, 1 to 3 % of the limit's half-band and a sixth of the sample sigma. It saves a third of the offset run's time points and about 33 s of CPU at tt, in every sample and corner run. The shift is kept within the offset's sizing, and it is stated wherever the offset is compared with a run whose source swings through the whole period.

The burst was also shortened to run from 1.1 ns to 5 ns (200 ps step limit, train 2.9 to 5.1 ns): 2,680 time points and -5.570 ps against 2,883 and -4.919 ps, so the swing after p closes matters at the level of the shift itself, and the longer burst is kept.
