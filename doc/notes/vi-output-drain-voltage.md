# vi: output mirror offset from unequal drain voltages

With inputs shorted and out held at 1.15 V, the first folded-cascode V/I left -4.4 nA on out at tt, more than the filter-node budget of 3 nA sigma before any mismatch. The NMOS output mirror's diode sat at 0.67 V while its output device sat at the out voltage, and even at 8 um length the difference in drain voltage made the output device sink 2 % more.

An NMOS cascode now holds the output device's drain near the diode voltage, biased from a two-diode stack fed with 0.25 uA. The error at tt is now below 0.2 nA from out = 0.9 V to 1.35 V (-0.02 nA at 1.15 V, vi bench).
