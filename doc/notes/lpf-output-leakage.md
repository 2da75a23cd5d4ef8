# Preset buffer leaked into C1 when off

With the buffer's mirror output (pfet_01v8_lvt, w = 80, l = 2) tied straight to C1 and its gate pulled to vdd while off, the subthreshold current of that device flowed into the filter: 35 nA at tt and 125 °C, against the 3 nA that the whole filter node may carry. A pfet_01v8 series switch at l = 0.15 cut it to 0.3 nA at ss but still let 1.7 nA through at ff, 125 °C and 1.71 V, and at l = 0.18 the same switch barely conducted slow and cold with C1 at 1.03 V. The buffer's loop then saw several hundred kilohms in series, stalled with C1 40 mV short and rang on the ladder taps.

The output now passes through a pfet_01v8_lvt switch at l = 1 (w = 96), which conducts at 1.03 V slow and cold (about 0.7 kΩ) and sits inside the loop, so its resistance only adds a far pole. Pulling the node behind the switch to vss while off was not enough: with vctrl at the top of the wide window (0.87·vdd) the switch's gate is only 0.22 V above C1, and 1.7 nA leaked at ff, 125 °C and 1.71 V. Longer switches of the same resistance leaked about as much. That node now floats while off, and a small follower from the selected tap holds the tail near its working level, so the cascodes sit with their gates at vss and their sources near 0.7 V and drain nothing. The node then settles at C1 and the switch carries only junction leakage. The leak into vctrl and C1 with vctrl at either edge of the wide window is at most 31 pA at ss and 48 pA at ff, 125 °C and 1.71 V (lpf bench and crossing runs).
