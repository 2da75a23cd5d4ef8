# Model bench: CPU time of the block runs

Every figure of the parameter file is measured on the transistor blocks at the corner, with the same meaning as before. Each run is sized by the accuracy of what it feeds: the loop's bandwidth row (2.5 MHz ±40 %) needs K_VCO and K_PD to 1 to 2 %, the phase margin and lock time rows less, and the band search of the cold start a ring frequency to about 0.1 %, since its 16-cycle count at N = 11 is 176 cycles.

## Deck set-up

Loading a deck costs about 1.7 s and every reset another 0.75 to 0.8 s (model deck reset note). The block decks change vctrl, codes and the detector's ring delay with `alter` and need no reset, and the ring's 64 runs take three decks.

## Ring

A ring run starts in the running mode with the regulator lifted to the ring's running current, settles for 6 ns and measures six of the slowest expected periods at 50 steps of the fastest (model ring settling note). The bands between the first and the last take their periods from a straight line through those two. Compared with runs of the same start and step settled for 40 ns, the table differs by less than 0.1 % (tt, ss, ff, bands 0, 8 and 15). The time step's own error is -0.21 % at 50 steps a cycle in band 8 at tt, and band 0 now has that step too instead of 1/50 of 0.8 ns, which made it 0.12 % faster at its lowest vctrl.

## Detector

A gain run with the V/I converter cost about 0.75 s of CPU for each simulated nanosecond, two thirds of it in the converter, so the converter stays out of the gain runs and is only in the pole run. With 50 ps, K_PD at N = 10 moved by 3.4 %, and with 25 ps K_PD at N = 12 moved by 1.9 % and the quarter-period ratio by 3 % (tt), so the gain runs keep 20 ps. A settling run of seven windows at 50 ps starts them; with four windows instead, K_PD at N = 12 moved by 1.5 %, T_P by 0.9 % and the quarter-period ratio by 7 % (tt), so it stays at seven.

The difference of the late and early runs' period means approaches its limit by a ratio of about 0.59 a reference period. The limit through the first three period means lies 0.14 to 0.19 % under the least-squares limit of four (run A's files at tt, N = 10, 12 and 14), so a gain run holds three windows. The quarter-period runs hold one, since their ratio to the small-lag pair was 6.298 and 6.303 in the first and second period (N = 12). The late, early and quarter runs of one N share a deck and one ring source pair, whose delay is altered between them. A source pair per run was tried first, and their breakpoints made the N = 12 deck twice as slow.

## Divider

The divider's captured word settles 1.6 to 3.5 ns after the reference edge (ff to ss). The run reads the word of the first capture just before the second edge and that of the second 6 ns after it, and ends 0.5 ns later, at 32.5 ns instead of 48 ns. That is still one count of ring cycles at each ratio.

## Other runs

The start-up runs (bias start-up inside the bias run, V/I start-up and hand-over) add about 10 to 20 s, and the remaining small decks about 12 s.

## CPU by block run

CPU seconds of the block runs of the model bench (`signoff sim signoff/cspll.toml model --corner CORNER --samples 0 -j 1`) on the schematic, in run A and in this version, with other engineers' runs sharing the machine. The detector's settling decks are the same work in both, and they took 38.0 and 38.1 s at tt, 42.1 and 59.5 s at ff, so the ff run of this version met about 1.4 times run A's load. Time points written by the transient runs are given beside, since they do not depend on the load.

| run | tt run A | tt this version | ff run A | ff this version |
|---|---|---|---|---|
| bias, rccal, window | 6 | 6 | 6 | 7 |
| ring | 150 | 88 | 179 | 72 |
| rd, V/I converter, regulator, filter | 7 | 6 | 8 | 5 |
| detector settling | 38 | 38 | 42 | 60 |
| detector gain | 128 | 108 | 137 | 122 |
| detector pole | 5 | 4 | 7 | 4 |
| preset, V/I start-up, hand-over | 19 | 17 | 24 | 19 |
| divider | 48 | 37 | 60 | 35 |
| total | 400 | 304 | 463 | 324 |
| decks, resets | 35, 82 | 22, 0 | 35, 82 | 22, 0 |
| time points: ring, detector gain, divider | 81335, 33988, 4210 | 36107, 24692, 2853 | 101473, 33997, 5881 | 41407, 24692, 3974 |

The block runs still take about 300 s a corner against the 170 s aimed at. The detector's settling and gain runs are now most of it (146 s at tt), and neither a shorter settling run nor a larger time step in the gain runs kept K_PD within 1 %. The ring's runs are about 2.4 times cheaper per band than run A's, and what is left there is mostly simulation at 50 steps a cycle.

With the drawn pulse generator extracted, the detector's common mode at ss and N = 10 still moved by 2.02 mV between the last two periods of the gain runs after a seven-window settling run, just over the 2 mV that the V/I converter's bias point is held to, and the model bench stopped. The settling run now takes nine windows, which costs about 5 s of CPU at each N.
