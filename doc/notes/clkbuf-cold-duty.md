# Clock buffer duty at slow-cold

make crossings put the clock buffer's duty cycle at 46.97 % at slow_cold (ss, 1.71 V, -40 °C) without mismatch, and at 45.48 % at 3σ below the mean of 30 samples there (mean 46.96 %, σ 0.536), below the 46 % of the duty_cycle row. At 125 °C in the same process the duty is 50.56 %, so the spread comes from temperature. At cold the pfets lose more drive than the nfets, the restoring inverters' switching point falls from about 0.90 to 0.79 V, and the rising output edge comes late.

A receiver mirror of 2:1 with a long diode (w 0.6 l 1 against w 1.2 l 1) slows the receiver's rising edge at cold and so works against the inverters. In the buffer bench it gives 49.55 % at slow_cold and 47.59 to 51.63 % at 3σ of 30 samples there, and 50.5 to 51.0 % at tt, ss and ff, with 4 to 8 % more delay. It has not yet been run in the loop, so this version keeps the old mirror and lists the miss in the pending list.
