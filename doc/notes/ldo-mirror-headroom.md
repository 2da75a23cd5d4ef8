# Regulator mirror left the feedback input in triode

The first regulator used pfet_01v8 at L = 1 um for the amplifier's mirror. At 20 uA its diode needed 1.36 V, which put the mirror node at 0.44 V and left the feedback input device (gate on vreg at 1.15 V) with 0.13 V across it, in triode. The amplifier's gain collapsed and vreg sat 33 mV above vctrl at tt, and 250 mV above it at 1.25 V.

The mirror is now pfet_01v8_lvt at L = 2 um, whose diode sits near the pass device's gate voltage, and the input pair is nfet_01v8 at L = 2 um for gain. With the ring running at tt, vreg follows vctrl within -2.3 to +0.7 mV from 0.95 to 1.40 V at vdd = 1.71 V and 1.8 V (scratch runs of the ring_vctrl circuit with band 0).
