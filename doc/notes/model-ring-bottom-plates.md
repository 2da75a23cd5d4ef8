# Ring band capacitors with the switch open

A band capacitor whose switch is open leaves its bottom plate on the switch's drain junction only. The plate follows its stage through the capacitor, and where it swings more than about 0.4 V below ground the junction conducts and pumps it up. The plate's level sets the junction capacitance in series, so the ring's frequency drifts while the plates are pumped, by about 0.1 % over some tens of ns in band 0 (all four switches open). The plate's long-term level, set by the junction against the switch's leakage over microseconds, is not simulated.

The ring runs started from the latched state left half of the plates swinging from ground upwards, where nothing pumps them, and the other half far below ground. Started in the running mode, every plate begins near its mean and is pumped only a little, which is closer to the long-term state. With band 0 at run A's time step, the table of this version is therefore lower than run A's by 0.13 to 0.24 % in band 0, by less in each slower band, and equal within 0.07 % in band 15, where every switch is closed (block runs on run A's tt, ss and ff netlists). That is the uncertainty of the table in the bands with open switches, and it moves K_VCO by less than 0.1 %, since it is nearly the same at every vctrl of a band.
