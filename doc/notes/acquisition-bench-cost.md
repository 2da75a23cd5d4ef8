# Acquisition bench: each run carries only the blocks it measures

The acquisition deck held every block in one circuit: bias, window, filter and its copy, RC timer, regulator and ring, buffer and divider, about 1,220 transistors. ngspice evaluates every device at every time point, idle or not, so the two count runs, which need only the buffer and the divider (about 650 transistors, 628 of them in the divider), each carried the rest as dead weight. A copy of the deck at tt with a CPU reading after each analysis gave the cost of each part. It was run by hand without the sign-off's ngspice start-up file, which moves the figures slightly but not the split.

| part | CPU, one circuit |
|---|---|
| two operating points and two ac points (leakage, filter values) | 13 s |
| presets, RC timer and window ramps, 12 µs | 31 s |
| fastest band, 40 ns | 39 s |
| count at N = 10, 150 ns | 168 s |
| count at N = 14, 150 ns | 189 s |

The same N = 10 count run (6,528 time points), also run by hand, took 139 s in the whole circuit and 64 s with only the buffer, the divider, the sources and their loads, with the same time points and the same captured states. KLU in place of the default solver saved 17 % in the whole circuit and 5 % in the small one.

## Three runs

The bench is now a script (benches/acquisition.py) that runs three decks, each with the corner's header and cells:

| run | deck | blocks | passes on |
|---|---|---|---|
| leakage, filter values, presets, RC timer, window trip points | benches/acquisition.sp | bias, window, filter and copy, RC timer | narrow_hi_v |
| fastest band at the narrow window's top | benches/acquisition_ring.sp | bias, regulator, ring and its dummy loads | f_count_mhz, cycles_true, vreg_top |
| count at N = 10 and 14 | benches/acquisition_count.sp | buffer, divider, reference and their loads | captured states |

The bias outputs whose blocks are not loaded are held at 0.9 V, as the detector's and the V/I converter's already were. The bias is a gate-fed mirror, so an output's load does not reach the others. The count deck reads the divider state {s5..s0} at reference edges 2 to 7 and prints it, and the script turns the states into ring cycles (down-counter and Gray pair, as before), takes the worst error at each ratio and count_error as the larger of the two. The deck before took count_error from N = 14 alone, because the second ratio overwrote the first.

The steps of each analysis are unchanged: gear with a 4 ns limit over the 12 µs of presets and ramps, 15 ps steps over 40 ns for the fastest band, and 40 ps at most for each count. The count is exact and was not resized by its step. Its time points are set by the source's edges (each pulse corner is a breakpoint) and by the divider's own edges, and the 40 ps limit adds few: at ff (1550 MHz) a count run took 10,622 points with a 20 ps limit, 7,894 with 40 ps and 7,537 with 80 ps (scratch runs of the count deck at N = 10). The divider's output edges at 40 ps and at 80 ps were both within 14 ps of those at 20 ps, about 2 % of the 645 ps period. The rows that the first run feeds ask for about 0.02 µs of settling (the step is 4 ns), 0.05 % of trim step (the levels are read 0.95 µs after each change, where the buffer has settled) and 10 pA of leakage (an operating point), and that run costs 9 to 20 s of the 120 to 150 s, so its step was left as it was.

## Count run length

A read at a reference edge returns the state captured at the edge before, because the capture register has not yet switched when ref_clk crosses mid-supply. The count enabled the divider at 20 ns and read edges 3 to 8, so its first 20 ns held only the running buffer. The divider is now enabled at 0.1 ns, ahead of the source's first edge, the states are read at edges 2 to 7 and the run ends at 125 ns instead of 150 ns. Every capture comes at the same time after the enable as before (the first 3.2 ns after it) and, since the reference period holds a whole number of source periods, at the same phase of the source, so the five intervals are the same test. The captured states came out the same as in run A at tt, ss and ff.

## Figures

All runs are schematic, `signoff sim` of the acquisition bench with `--samples 0 -j 1`. Run A is the clean-clone sign-off before the change.

| figure | tt, run A | tt, now | ss, run A | ss, now | ff, run A | ff, now |
|---|---|---|---|---|---|---|
| count_error (cycles) | 0 | 0 | 0 | 0 | 0 | 0 |
| rc_count | 41 | 41 | 55 | 55 | 31 | 31 |
| settle_us | 0.230465 | 0.230465 | 0.301751 | 0.301751 | 0.176813 | 0.176813 |
| trim_step_error_pct | -0.212275 | -0.212275 | -0.248932 | -0.248932 | -0.198354 | -0.198354 |
| leak_pa | 10.3613 | 10.3613 | 40.8181 | 40.8182 | 10.9057 | 10.9057 |
| window_order_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| f_ring_max_mhz | 1127.66 | 1127.60 | 822.647 | 822.65 | 1522.16 | 1522.14 |
| CPU | 436 s | 104 s | 324 s | 98 s | 557 s | 139 s, 184 s |

The captured states at both ratios are the same as in run A at every corner. The trip points moved by at most 0.3 mV (wide_hi_v at ss, 1.16018 V before and 1.1605 V now), 13 ns on the 23 mV/µs ramp, against at least 25 mV between neighbours in the order. The CPU figures of this change were taken on a machine shared with other simulations, where the deck before the change took 500 s at tt against 436 s in run A, and two runs of the same deck at ff took 139 s and 184 s.

## What did not work

The first attempt kept one deck and put each run's blocks under `.if` on a parameter, switched by alterparam and reset. With any `.if` in a deck ngspice keeps every model of the kit instead of removing the unused ones, and 45 parameters that some unused sky130 models name (rrdl, cp1f, cm5p1 and others) are defined by no corner file, so the deck stopped with "Undefined parameter". Separate decks need no `.if`.

A first attempt at the shorter count enabled the divider at 5 ns and read edges 2 to 7. Its first read then returned the state captured at 3.37 ns, before the enable, so the first interval held only the 28 cycles from the enable to edge 2 and count_error read 3 at ff, with the four intervals after it at 31. The enable now comes ahead of the first captured edge.
