# pulsegen: window too long on the extracted block

The first extraction of the drawn pulse generator gave T_P = 1.48 ns at N = 10 and 1.18 ns at N = 14 at tt, 1.48 and 1.66 times half the ring's period (pulsegen bench, extracted pulse generator, schematic ring), and the tp codes moved the window by only -6 % and +4 %. Two causes added up, each nearly the same number of picoseconds at both N.

- The replica stages carry about 17.5 fF of drawn wiring on each output instead of the 3.3 fF of the schematic (layout note on the replica wiring), so the four stages from la1 to la5 took 1244 ps instead of 1006 ps (tt, N = 10, scratch run of the pulse generator alone).
- The end path was drawn heavier than the start path: e_b had 28 fF against 19 fF on s_b, because the end detector sits on the last stage, far from the restoring inverters, and e had 25 fF against 14 fF on s, because the tp bank's plates reached the node channel over 40 µm taps. The detectors and restoring inverters then added 170 ps more to the end than to the start.

The start route s_b now runs as far as e_b, the capacitors sit at the edge of their row so their taps are short, and the detectors differ by 6 ps. The tp bank was rescaled for the trim range the architecture asks: units of 4.1 µm × 4.1 µm (about 125 ps at tt) with switches widened in proportion. Units of 4 µm left code 7 at +24.7 % at ff. The fixed capacitor on s now stands for the four units of code 4, the end path's extra inverter and the extracted line's offset. It was sized on the extracted block at tt and N = 10 with the pulse generator alone: 9.85 µm gave 1009 ps with 3.5 µm units, and 10.7 µm keeps that balance with the 4 µm units and sets the window about 3 % longer with the 4.1 µm units, which moves the worst corner (ss, N = 14) from -9.4 % to -4.0 %.

## Result

Pulsegen bench on the extracted block and the schematic ring, from a sign-off run of the pulse generator's configuration whose detector bench carried the changes below (scratch copy, not committed):

| corner | T_P / (T/2), N = 10 | N = 14 | code 0 / code 4 | code 7 / code 4 |
|---|---|---|---|---|
| tt | 1.014 | 1.012 | 0.50 | 1.35 |
| ss | 0.999 | 0.960 | 0.20 | 1.50 |
| ff | 1.044 | 1.007 | 0.64 | 1.25 |

The trim range at ff is 25.4 %, close to its limit of 25 %.

The window now starts about 0.9 ns later after the reference edge than with the schematic, because the start path carries the whole code-4 delay of the larger bank and the offset. The detector bench places its ring-shaped source burst (up to 6 ns into the period), its breakpoint train (2.9 to 5.1 ns) and its k decay runs (34 ns, read 30 ns after the window) around the schematic's window, and all three miss the drawn block's window: the offset search extrapolated to 1.9 ns at tt and every k read failed. With the burst to 8 ns, the train to 7.3 ns and the decay runs to 37 ns (detector bench on the extracted pulse generator, other blocks schematic, same scratch copy):

| corner | offset | T_P at N = 12 | k over the rd codes |
|---|---|---|---|
| tt | 3.7 ps | 0.872 ns | 0.386 to 0.431 |
| ss | 0.7 ps | 0.858 ns | 0.343 to 0.419 |
| ff | 2.1 ps | 0.857 ns | 0.379 to 0.427 |

The detector bench now has these times. The detector bench drives the pair from a trapezoid source behind 2 kohm in place of ring stage 1; the offset with ring stage 1 driving the detector is not measured by the project.
