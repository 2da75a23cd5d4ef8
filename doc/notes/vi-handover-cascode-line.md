# vi: hand-over charge through the reference cascode

When track rises, the output cascode's gate gcas moves from vdd onto vcasp and its charge lifts vcasp by several hundred mV for a few hundred ns. With the pmos reference closed through the follower, the reference cascode on the same line passed that step to pfd and straight on to pf, and out was still 10 nA off at tt, 5 nA at ss and 20 nA at ff 1 us after the edge (V/I converter started from en with the bias block, track raised 33 us after en with a 1 ns edge, out at mid-window, scratch run on the schematic).

The reference cascode now has its own gate line vcasq, a copy of the vcasp generator, and a 0.2 pF capacitor takes the place of its gate capacitance on vcasp. In the same run out is within 1.7 nA of its final value 1 us after the edge at every corner, and the charge into out from 50 ns to 1 us after the edge is 1.8 fC at tt, -10.6 fC at ss and 3.8 fC at ff, against 20, 12 and 22 fC with the first start-up.
