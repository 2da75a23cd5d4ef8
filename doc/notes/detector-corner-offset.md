# Detector bench: offset of the corner runs

The corner runs measured the offset from two 12-window runs from the operating point, each with the breakpoint train in every window, and the lag step between them. They now use the three-segment run of the mismatch samples: the first window at lag 0, the source moved to the crossing for windows 2 to 10, and the lag stepped by the window-10 current over 0.44 nA/ps for windows 11 to 13. The offset is the zero of the line through the window-10 and window-13 points. The phase_offset_corners row asks for a few ps of ±50 ps.

## Windows before the read

The pulse generator's window keeps moving for about ten windows after the operating point. In the tt and ss corner runs with the window centre printed for every window (hand runs of the corner deck with the k sweep cut):

| Window | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|
| tt, centre from 4 ns (ps) | 225.2 | 226.5 | 215.5 | 213.8 | 204.5 | 204.1 | 201.9 | 202.1 |
| ss, centre from 4 ns (ps) | 476.9 | 460.4 | 449.3 | 438.2 | 427.5 | 420.1 | 422.9 | 423.4 |

With the read windows at 6 and 9, as in the samples, the ss run moved the window centre by 39 ps while the lag step moved the crossing by 42 ps, the lag against the centre changed by +11 ps instead of -42 ps, and the offset read -113.2 ps. At tt the same form read -4.298 ps against -4.313 ps with windows 10 and 13. With windows 10 and 13 the centre moves by 2.4 ps at tt and 4.1 ps at ss between the read windows. The deck now leaves the offset unprinted, so that its row fails, when the lag between the two read windows moves by less than a quarter of the step or against it.

## Figures

| Corner, schematic | offset_ps, this deck | parent deck | difference | CPU, this deck | CPU, parent deck |
|---|---|---|---|---|---|
| tt | -4.313 | -4.114 | -0.20 ps | 233 s | 1,041 s |
| ss | -9.897 | -13.325 | +3.43 ps | 204 s | 962 s (run A) |
| ff | -2.486 | -1.8 (run A) | -0.7 ps | 384 s | 1,113 s (run A) |

This deck's figures come from signoff sim runs of the detector bench, one core each. The parent deck's tt figure and CPU come from a signoff sim run of the parent commit on the same machine, its ss figure from its deck at ss run by hand with N = 12 only (the same band, vctrl 1.7 mV lower), and its ff figure from run A (section Results of the project overview, which also lists -13.3 ps at ss and the tt figure above). The corner deck with windows 12 and 15 read at ss gave -9.765 ps, 0.13 ps from windows 10 and 13, so the ss figure has settled. The parent deck read both of its runs at window 12, after windows 9 to 11 in which the window centre moved by 7 to 11 ps a window at ss, which may account for its lower figure; that was not run further. The burst of the ring-shaped source accounts for about -1 ps of each difference (ring-shaped source note).

## Cost

The tt corner run took 233 s of CPU: about 12 s for loading, the operating point and the RC timer, 16 s for the two ring runs, 58 s for the offset run (3,173 time points, 3,107 at ff) and 144 s for the 32 k decays. At ff the band search needs four ring runs and the secant run, and the k decays take about 7.7 s a code at -40 °C, so that run took 384 s, of which 247 s in the k decays. The load average of the machine was about 5 on its 8 cores throughout.
