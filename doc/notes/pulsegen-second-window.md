# pulsegen: second window at the falling reference edge

At tp = 0 the tp sweep in the pulsegen bench read 0.29 ns windows. Each cycle had a second pulse on p of about 300 ps, 1.8 ns after the falling reference edge. Both detector nodes start to precharge when the reference falls; s_b, loaded by its fixed capacitor, rose after e_b, whose bank was empty at code 0, so for a moment s and e_b were both high.

The window gate is now a three-input NAND with rbuf as its third input, so p stays low for the whole low half of the reference, whatever the order in which the detectors precharge.
