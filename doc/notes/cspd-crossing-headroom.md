# cspd: tail current collapses at the ring crossing

With the pair gates tied straight to ring stage 1, the detector bench locked with the ring crossing 40 ps after the centre of p (tt, rd = 7, cs = 1, tp = 4). The ring crosses at about 0.58 V, and the nfet_01v8_lvt pair needs about 0.64 V of gate-source voltage to carry half of I_T, so at every crossing the tail node fell to about 0.12 V and the tail current dropped to zero for about 150 ps. During the dip the mirror kept discharging the tail and mirror-drain capacitance, and that charge was repaid through whichever device was on after the crossing, always the same side. A larger switch dummy only brought the offset down to about 30 ps.

The pair gates are now ac coupled from vin_p and vin_n through 40 fF MIM capacitors and biased through 500 kohm to a node about 0.95 V above ground, made from the tail mirror's diode plus 48 kohm carrying the 5 uA bias. At a crossing the tail now sits near 0.1 V and still carries about 53 uA, and the detector bench now locks within 2 ps of the centre of p at tt, ss and ff. The high-pass corner leads the ring by about 3 ps at 600 MHz. The ring now sees the coupling capacitor in series with the gate instead of the bare gate, and its dummy loads should match that.

The tail is now a resistor-referenced source that never stops (the pair is steered at its drains), and the gate bias is a tap at 3/4 of vdd, so at a crossing the tail node stays about 0.4 V above the tail source's own 0.375 V at tt.
