# Preset buffer at the lower taps slow and cold

With the regulator's gain the trim taps moved down to 0.81 to 0.99 V. The acquisition rows still passed at tt, ss and ff, but at the slow-cold crossing (ss, 1.71 V, -40 °C) the preset to the low tap took 1.49 µs to settle within 1 mV against the 0.5 µs the trim waits (lpf bench in a crossing run). Two things limited it. The output switch, a pfet_01v8_lvt with its gate at vss, has only the 0.81 V of C1 as its gate drive there, which is little more than its threshold cold, so it passed a few µA. The input pair (nfet_01v8) needed about 0.72 V of gate-source voltage cold, which left its tail node at 88 mV with the tail device in triode.

An nfet_01v8_lvt of 4/0.5 µm now sits beside the pfet switch, with its gate on the enable, and carries the low taps. It is small so that its channel charge at release stays under 10 fC and its junction leaks about 30 pA hot. The input pair is now nfet_01v8_lvt of the same size, the follower that holds the tail while off follows it, and the tail and its diode are twice as wide.

| corner | settling | trim step error | leakage | release step |
|---|---|---|---|---|
| tt | 0.22 µs | -0.21 % | 10 pA | 0.39 mV |
| ss | 0.29 µs | -0.25 % | 41 pA | 0.45 mV |
| ff | 0.17 µs | -0.20 % | 11 pA | 0.49 mV |
| slow and cold | 0.26 µs | -0.24 % | 10 pA | 0.07 mV |
| fast and hot | 0.17 µs | -0.25 % | 40 pA | 1.28 mV (1.17 mV without the nfet) |

The figures are from the lpf bench at tt, ss and ff and in crossing runs of the same bench.
