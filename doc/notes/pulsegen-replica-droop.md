# pulsegen: replica supply droop reaches the detectors

Each reference edge takes its charge for six replica stages from vrep in under a nanosecond, far faster than the replica regulator can answer, so vrep falls in a sawtooth (59 mV peak to peak with 8 pF, tt, N = 12) and recovers between edges. The regulator holds the average, so the line itself is only about 4 % slow, but the end detector is driven by la5 after four more stages have drawn their charge and so sees less gate drive than the start detector on la1. With the tp bank on the end detector's node, the detectors were slow (140 to 215 ps) and the end one lagged the start one by 3 to 19 ps, most at -40 C and 1.89 V, where vrep is lowest (scratch runs at tt process, N = 10 and 14).

The reservoir is now 12 pF of gate, which halves the sawtooth, and the detector nodes carry only the restoring inverter: the tp bank and the fixed capacitor that balances it sit behind the two identical inverters, on e and s. The detectors now take 50 to 130 ps and differ by 2 to 7 ps.
