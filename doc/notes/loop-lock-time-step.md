# Time step of the closed-loop transistor run

The lock run keeps its maximum step of 1/50 of the VCO period (33.3 ps at 600 MHz). That limit, not the truncation error, sets the step, and a longer one moves the measured output edge by more than the phase row can afford.

The figures below come from short runs made by hand with the loop bench's own functions at tt (schematic, run A's netlists and codes: band 6, rd 9, cs 3, vctrl 0.89013 V), with the loop closed from the operating point as in the lock run.

## What sets the step

In a 50 ns run, 1561 of 1604 time points were accepted at the 33.3 ps limit, and 89 % of the steps of a 70 ns run sit exactly on it. The rest are cut by the reference's breakpoints. A longer limit saves time points but the truncation error starts to reject steps and the Newton iterations rise per point:

| Maximum step | Accepted points | Rejected | Newton iterations | Ring over 15 to 50 ns |
|---|---|---|---|---|
| 33.3 ps (T/50) | 1561 | 43 | 6484 | 600.09 MHz |
| 50 ps | 1091 | 79 | 4968 | 598.86 MHz |
| 66.7 ps (T/25) | 904 | 157 | 4663 | 597.50 MHz |

The iterations, which track the CPU time more closely than the seconds on a shared machine, fall by 23 % at 50 ps and by only 6 % more at 66.7 ps. In a second 70 ns run, T/40 (41.7 ps) took 41 s of CPU against 49 s at T/50, and 50 ps took 52 s.

## What the rows need

The rows take the output edge from clk_out, which swings rail to rail into 200 fF in a few tens of ps, so each crossing is interpolated between the one or two time points on its edge. The delay from the ring's own crossing (ph3 against phb3, a slow sine-like edge) to the clk_out edge shows that error, since the buffer delay itself hardly moves from one cycle to the next:

| Maximum step | Delay spread over 20 to 50 ns | Against the T/50 run, edge for edge |
|---|---|---|
| 33.3 ps (T/50) | 1.0 ps peak to peak | |
| 41.7 ps (T/40) | | alternates between 0 and +2.3 ps |
| 50 ps | 8.0 ps peak to peak | 9.7 ps peak to peak |
| 66.7 ps (T/25) | 20 ps peak to peak | |

The phase row (20 ps over the last 20 reference cycles) needs the edge to within a few % of its limit, about 0.5 ps, and the settled judgement needs 5 ps resolved with margin. In lock the step pattern repeats every reference period, so a constant interpolation error cancels, but during the step response and the slow tail the edge slides across the step grid and the error comes back as a phase change. At T/40 that is up to 2.3 ps, about half the 5 ps of the settled judgement, for a saving of about 17 %. T/50 is the longest step that holds the edge to about 1 ps. The ring also runs slow as the step grows (0.09 % at T/40, 0.2 % at 50 ps), which the loop would absorb but which the alignment's 0.5 MHz tolerance would have to carry too.
