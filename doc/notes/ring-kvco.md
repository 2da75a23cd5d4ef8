# Ring gain above the K_VCO range

At tt the ring's gain near 600 MHz is about 1000 MHz/V (ring_vctrl bench, band 6, +-60 mV around 1.14 V), against the 300 to 800 MHz/V that the loop budget assumes. The relative slope (1/f)(df/dvreg) is about 1.65/V at 1.15 V and hardly changes with device widths, pfet to nfet ratio, latch strength, channel length or added MOS load capacitance (each tried at tt in scratch runs with vreg from an ideal source: 1.55 to 1.68/V). It follows from the inverter delay of a supply-regulated ring: the frequency is close to proportional to vreg minus about 0.54 V, so at 1.15 V any band that gives 600 MHz has about 1000 MHz/V.

This is not fixed. A lower gain needs a share of the stage delay that does not scale with vreg, such as resistive degeneration of the stages (not tried, since it changes the stage from the plain inverter pair), or a higher vctrl window. Until then the loop design and the R_D code range should take the measured gain, which the bandwidth trim measures at start-up in any case.
