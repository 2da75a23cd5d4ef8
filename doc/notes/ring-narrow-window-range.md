# Band range inside the narrow window

Acquisition uses only the narrow window, 0.567 to 0.693 of vdd. With nfets at L = 0.3 µm, 6 µm pfet fingers and a 1.5 µm band unit, band 0 ran at 643 MHz at the narrow top at ss (1.185 V) and band 15 at 528 MHz at the narrow bottom at ff (1.072 V), so N = 14 at ss and N = 10 at ff could not be acquired (scratch runs of the ring bench circuit with the detector load ac coupled). The ring bench measured its rows at 0.53 and 0.75 of vdd and so did not show it.

The fast end was held back by the nfets. At L = 0.3 µm the inverter and latch nfets give little current for the gate load they put on each phase node, and wider nfets only made the latch relatively weaker, which slowed the start from the latched state (18 ns at ss for 12 % more speed). Shortening the inverter and latch nfets together to L = 0.2 µm removes a third of their gate area and keeps the latch in proportion, so the start from the latched state got faster rather than slower. The pfets stay at the lvt minimum of 0.35 µm with 7 µm fingers instead of 6 µm, and the latch pfet follows at half the inverter pfet. The nfet flicker noise rises by about 1.5 times (two thirds of the gate area), while the pfet flicker noise falls with the wider pfets. At L = 0.18 µm the fast end would gain only about 3 % more.

The slow end needs a larger bank in proportion to the lighter node. The band unit is now 2.1 µm square instead of 1.5 µm, with the switches still at minimum width, so band 0 carries almost no extra off-state capacitance. The replica stages of the pulse generator take the same devices and a 2.1 µm unit (1.44 µm for its half-unit bit 0).

The ring bench now measures every band at the narrow window edges, with the detector load ac coupled onto its gate bias as in the detector, and a run length that follows the band's period.

| corner | band 0 at narrow top, before | after | band 15 at narrow bottom, before | after | worst adjacent overlap, after |
|---|---|---|---|---|---|
| tt | 898 MHz | 1091 MHz | 342 MHz | 296 MHz | 79 % |
| ss | 643 MHz | 783 MHz | 227 MHz | 194 MHz | 78 % |
| ff | 1237 MHz | 1485 MHz | 528 MHz | 462 MHz | 81 % |

The figures after the change are from the ring bench at each corner, those before it from scratch runs of the same circuit with the previous ring. At 600 MHz and tt the ring draws 1.07 mA (1.22 mW) against 0.86 mA before, and its gain is 1079 MHz/V against 1008 MHz/V (ring_vctrl bench). Over N = 10 to 14 at the three corners the gain across the narrow window of the searched band is 967 to 1279 MHz/V, which puts the trimmed rd code between 7 and 12.

With the replica following the ring, T_P at tp code 4 is 1.004, 0.999 and 0.993 of half the ring period at N = 10, 12 and 14 at tt, 0.991, 0.984 and 0.967 at ss, and 1.017, 1.018 and 1.013 at ff, and stays within -2.5 to +1.5 % after supply and temperature drift (pulsegen bench).

Band 0 at the narrow top at ff is now 1485 MHz, 19 % above the 1251 MHz that the divider was counted at before, so the acquisition bench must count faster there.
