# Bias start-up held on at the slow, cold corner

With the start-up sense transistor sized like the core diode (w = 1, l = 2, two fingers), a plain ngspice operating point at ss, 1.71 V and -40 C left the start-up node high and the core at about a quarter of its current (i_cspd 1.3 µA). At that corner the sense transistor, carrying only a mirror of the core current at a high threshold, could not pull down against the weak l = 15 pull-up, so the start-up kept pulling on the core and held it in a wrong operating point.

The sense transistor is now w = 2, l = 1 with two fingers, four times the core's w/l. It pulls the start-up node to within 15 mV of vss at tt, ss, ff and at ss -40 C, and the bias bench starts at every corner.
