# Detector bench: cost of a mismatch sample

A mismatch sample measures the offset at tt and N = 12 only. It runs the operating point, the RC timer, the band search (two or three 16 ns ring runs) and one offset run of eleven windows: the first at lag 0, windows 2 to 8 at the crossing found in the first window, and windows 9 to 11 after the lag step. The offset is read from windows 8 and 11. The settings of the offset run are sized in the notes on the ring-shaped source's burst and on the breakpoint train, and the corner runs use the same run with two more windows before the step.

## Read windows

The phase_offset row is 3 sigma over 30 samples, and the sample spread is about 6 ps, so a sample's own error must stay near 1 ps. The pulse generator's window centre still moves by 13 to 26 ps between windows 6 and 9 in the samples at seeds 1 to 5, and the current, which remembers each window with about 0.61, lags behind it. Samples at tt, each the deck run by hand from a signoff sim run folder with signoff's ngspice settings:

| Read windows | Seed 1 offset | Seed 4 offset | Offset run time points (seed 1) |
|---|---|---|---|
| 6 and 9 | -8.035 ps | -1.42 ps | 2,358 |
| 8 and 11 | -9.080 ps | -6.112 ps | 2,741 |
| 10 and 13 | -10.124 ps | -5.543 ps | 3,143 |

Windows 6 and 9, which the parent deck's samples read, lie 2.1 and 4.1 ps above windows 10 and 13. Windows 8 and 11 lie within 1.0 and 0.6 ps of them, a sixth of the sample sigma, so the samples read windows 8 and 11. The corner runs read windows 10 and 13, because at ss the window centre moves further (corner offset note).

## Against the parent deck

Samples at tt, seeds 1 to 5. This deck's figures come from signoff sim with five samples on two cores, the parent deck's from its tt deck run by hand with signoff's ngspice settings and the seed set, one at a time.

| Seed | This deck | Parent deck (windows 6 and 9, source swinging throughout) | Difference |
|---|---|---|---|
| 1 | -9.080 ps | -8.348 ps | -0.73 ps |
| 2 | +3.448 ps | +4.788 ps | -1.34 ps |
| 3 | -7.430 ps | -5.260 ps | -2.17 ps |
| 4 | -6.112 ps | -1.825 ps | -4.29 ps |
| 5 | -9.835 ps | -9.577 ps | -0.26 ps |

The differences (mean -1.76 ps) hold the burst's shift of about -1 ps and the later read windows. The parent deck's offset runs took 3,966 to 3,997 time points, this deck's about 2,750.

## Where the time goes

| Part, sample at tt, seed 1 | Time points | CPU |
|---|---|---|
| loading and operating point | | about 3 s |
| RC timer, 1.3 µs | 289 | about 6 s |
| band search, two ring runs with their operating points | 2 × 288 | about 18 s |
| offset run, eleven windows with its operating point | 2,741 | about 50 s |
| whole sample | | 76 s |

The parts come from a CPU monitor of the hand run, at a load average of about 5 on the 8 cores. The same deck at seed 4 took 100 s with as many time points, so the machine's load moves a sample's CPU by a quarter.

## The 40 s aimed at

A 40 s sample would leave about 13 s, or 700 time points, for the offset run, about 65 a window. The pulse generator needs about eight windows from the operating point, the windows ahead of a read one need the breakpoint train, and a window with the 50 ps train over p and the ring burst takes about 250 time points. Every cheaper form measured moved the offset by more than the deck's scatter (breakpoint train at 100 ps: +4.8 ps, shorter burst: -0.65 ps, read windows 6 and 9: +2.1 and +4.1 ps), and device bypass in the ring runs put vctrl 150 mV off at seed 1. A sample stays near 80 s, against about 98 s in run A for the read windows 6 and 9, and the 40 s aim is not met.
