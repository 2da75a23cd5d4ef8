# Detector bench: band search of the corner runs

The band and vctrl at N = 12 set the pulse generator's band and replica supply and the swing of the ring-shaped source. The offset moves by about 0.09 ps per mV of vctrl (detector sample offset note), and k does not depend on vctrl except through T_P in T_DIS, so a vctrl within a few mV keeps the offset within a few tenths of a picosecond against its ±50 ps limit. At tt the ring's gain is about 1.46 GHz/V (625.4 MHz at mid-window and 557.2 MHz 46.7 mV below it, in band 6), so 1 mV of vctrl is 0.24 % of frequency.

The corner runs now search as the mismatch samples already did: one band search at N = 12 only, 16 ns ring runs with a 60 ps step measured from 10 ns, and one secant step. Each ring run takes 288 time points instead of 826, about 8 s instead of 20 s with its operating point, and at tt the search takes 2 runs instead of 4 for N = 12 and 11 for the three ratios.

| Figure, tt schematic | Parent deck (24 ns runs, 30 ps, two secant steps) | This deck (16 ns, 60 ps, one step) |
|---|---|---|
| band at N = 12 | 6 | 6 |
| vctrl | 0.87857 V | 0.87891 V |
| vctrl after the first secant step | 0.87865 V | 0.87891 V |

The tt runs are signoff sim runs of the detector bench (the parent commit's deck, and this deck before its offset run was finished). The 0.34 mV difference moves the offset by about 0.03 ps. The second secant step of the parent deck moved vctrl by only 0.08 mV, so a single step is kept. At ss the parent deck's search (its deck at ss run by hand with N = 12 only) found band 1 and 0.81841 V, and this deck band 1 and 0.82015 V, 1.7 mV higher, worth about 0.16 ps of offset. At ff this deck found band 15 and 0.93957 V after four ring runs and the secant run. In the mismatch sample at seed 1 both decks use the same search and found 0.87961 V.

Device bypass during the ring runs was tried as well. It moved vctrl by 0.94 mV at tt, but at seed 1 the band search ended at 0.727 V instead of 0.879 V, so the ring runs keep every device evaluated.
