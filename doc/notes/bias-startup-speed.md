# Bias start-up slow through the core diode

The first start-up device connected the PMOS gate line pb to the NMOS gate nb, so the kick that pulls pb down had to pass through the core diode. With about 1 pF of mirror gates on pb, the currents were still far from final 200 ns after en rose at tt.

The start-up device now pulls pb straight to vss (w = 0.42, l = 1) until the sense sees nb rise. The outputs settle within 5 % in 222 ns at tt, 259 ns at ss and 183 ns at ff (bias bench). The brief overshoot, up to about three times the final current for some tens of ns, is left as it is.
