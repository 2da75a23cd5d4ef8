# Ring bench: step and run length of each band

The ring bench runs each of the 16 bands at both edges of the narrow window from the latched common-mode state, 32 runs a corner. Nearly all of its time goes into those transients, since a reset costs about 0.16 s. Each run used to take 60 steps of 1.3 times the previous band's period (about 46 a period) over 36 such periods, at least 40 ns, and was measured over its last 45 %. A slow band therefore ran 150 to 240 ns, while the first band at each edge started from a 0.4 ns guess and took 100 to 190 steps a period.

## Accuracy the rows need

range_low and range_high sit 45 MHz (ff) and 107 MHz (ss) from their limits, so 0.5 % of the frequency (2.5 MHz at 500 MHz, 3.5 MHz at 700 MHz) is ample. band_overlap compares neighbouring bands at the two edges. An error that is the same share of every frequency, such as the one the time step makes at a fixed number of steps a period, cancels in it. An error that differs from band to band enters about three times over, because each band spans about a third of its own frequency, so 0.12 % of settling error is about 0.4 points against the 15 % limit.

## Measurements

Single points were run by hand with the sign-off's ngspice start-up file and the run A decks' corner headers. The step error at ss, band 0 at the narrow top (803 to 808 MHz), measured from 40 ns over 12 periods:

| steps a period | 25 | 50 | 100 | 200 | 400 |
|---|---|---|---|---|---|
| frequency | 800.69 MHz | 806.18 MHz | 807.62 MHz | 808.01 MHz | 808.10 MHz |
| against 400 | -0.92 % | -0.24 % | -0.06 % | -0.011 % | |

The error falls as the square of the step, so 40 steps a period cost about 0.37 %. Band 15 at the bottom edge at ss gave 193.56, 194.65 and 194.93 MHz at 25, 50 and 100 steps.

Settling was read from 200 ns runs at 100 steps a period: the frequency over 10 periods from a given start against the mean of the last 40 ns.

| case | from 20 ns | from 25 ns | from 30 ns | from 40 ns |
|---|---|---|---|---|
| ss, band 0, narrow top | -0.23 % | -0.12 % | -0.07 % | -0.06 % |
| ss, band 0, narrow bottom | -0.31 % | -0.17 % | -0.11 % | -0.07 % |
| ss, band 15, narrow top | -0.02 % | -0.09 % | -0.02 % | +0.00 % |
| ss, band 15, narrow bottom | +0.39 % | -0.10 % | -0.12 % | -0.01 % |
| tt, band 0, narrow top | -0.10 % | -0.04 % | -0.04 % | -0.04 % |
| tt, band 15, narrow bottom | -0.15 % | -0.04 % | -0.01 % | -0.00 % |
| ff, band 0, narrow top | -0.05 % | -0.03 % | -0.03 % | -0.03 % |
| ff, band 15, narrow bottom | -0.04 % | -0.01 % | -0.00 % | +0.00 % |

The slow corner settles last. From 30 ns every case is within 0.12 %. The slow tail of band 0 at ss (0.06 % still at 40 ns) was not traced to its source.

## Sizing

Each run now takes 40 steps of the previous band's period, which is shorter than its own, and lasts 30 ns plus 10 of those periods, measured from 30 ns. The first band at the top edge starts from a 0.6 ns guess, shorter than band 0 at ff, and the first band at the bottom edge from the top edge's band 0. The error budget is then about -0.37 % from the step, the same share in every band, and up to 0.12 % from settling, about 0.5 % of each frequency in all and 0.4 points of overlap. KLU solves the matrix.

## Figures

Ring bench, schematic, `signoff sim` with `-j 1`. Run A is the clean-clone sign-off before the change.

| figure | tt, run A | tt, now | ss, run A | ss, now | ff, run A | ff, now |
|---|---|---|---|---|---|---|
| f_low_mhz | 292.77 | 292.55 | 194.65 | 194.24 | 455.24 | 454.89 |
| f_high_mhz | 1112.04 | 1110.74 | 807.21 | 807.21 | 1507.13 | 1503.51 |
| overlap_pct | 80.62 | 80.71 | 78.76 | 78.48 | 82.51 | 82.65 |
| CPU | 135 s | 86 s | 137 s | 62 s | 115 s | 89 s |

Against the 200 ns references at 100 steps a period, which are themselves about 0.06 % low, the bench's frequencies now read low by the following shares.

| case | reference | bench | error |
|---|---|---|---|
| ss, band 15, narrow bottom (f_low_mhz) | 194.96 MHz | 194.24 MHz | -0.37 % |
| ss, band 15, narrow top | 306.51 MHz | 305.59 MHz | -0.30 % |
| ss, band 0, narrow bottom | 544.23 MHz | 543.08 MHz | -0.21 % |
| ss, band 0, narrow top (f_high_mhz) | 808.06 MHz | 807.21 MHz | -0.11 % |
| tt, band 15, narrow bottom (f_low_mhz) | 293.24 MHz | 292.55 MHz | -0.24 % |
| tt, band 0, narrow top (f_high_mhz) | 1112.30 MHz | 1110.74 MHz | -0.14 % |
| ff, band 15, narrow bottom (f_low_mhz) | 456.00 MHz | 454.89 MHz | -0.24 % |
| ff, band 0, narrow top (f_high_mhz) | 1507.62 MHz | 1503.51 MHz | -0.27 % |

Band 0 at the top edge reads closer at tt and ss, where the 0.6 ns guess gives it 60 to 83 steps a period (44 at ff). The overlap moved by -0.28 to +0.14 points against run A. The machine was shared while these runs were made, and the same deck has varied by about 15 % in CPU between such runs.

The same bench at two crossing corners of benches/crossings.toml gave f_low_mhz 149.39 and f_high_mhz 900.76 at slow_cold (149.5 and 899.3 before), and 189.17, 726.28 and 81.22 % overlap at ss_wiring (189.2, 725.3 and 81.7 % before), in 68 s and 43 s of CPU. The other three crossing corners were not rerun.
