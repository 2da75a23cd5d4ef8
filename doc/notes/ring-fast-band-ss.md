# Fast band short of 700 MHz at ss

The first run of the ring bench deck with the ss models (1.71 V, 125 C, capacitors nominal) gave f_high_mhz = 650 (band 0 at win_hi, 1.28 V, 125 C), below the 700 MHz that the specification asks for. The ring is largely self-loaded: the pfet gates at L = 0.35 um, the latch devices and the drain junctions make up most of the node capacitance, so making every device wider raised the fast band by only about 2 %.

Three changes together brought band 0 at ss to 740 MHz (ring bench, ss): two-finger inverter and latch pfet devices that share their drain (half the drain junction on each ring node), a latch pfet at 0.5 of the inverter pfet instead of 0.7, and minimum-width band switches (less off-state capacitance). The remaining margin at ss is about 6 %.
