# Ring pfets too slow at two times minimum length

A first look at the devices, at tt with 1 V across each, showed that pfet_01v8 loses most of its drive above minimum length: 21.7 uA/um at L = 0.15 um but 2.5 uA/um at L = 0.30 um, where its threshold is close to 0.9 V. With vreg at the bottom of the window (0.95 V at tt, 0.91 V at ss) a ring of such pfets would barely switch, and the fast band could not reach 700 MHz at ss.

The ring uses pfet_01v8_lvt at its minimum length of 0.35 um (36 uA/um under the same bias) and nfet_01v8_lvt at 0.30 um, so both keep the longer channel for flicker noise. The low threshold devices also lower the ring's gain slope relative to a standard nfet ring, though not enough to meet the K_VCO target (see the K_VCO note).
