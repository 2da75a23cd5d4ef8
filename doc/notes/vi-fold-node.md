# vi: fold node loaded by the long pmos units

With the f2 source built from plain series stacks of 20 um pmos devices, the fold node f2 carried about 57 fF of the stacks' drain-side capacitance, and with the cascode's 1/gm of about 190 kohm that put a pole near 15 MHz in series with the lead zero. The same stacks coupled the f2 swing into their common gate pf: at ss the gate moved 2.2 mV per volt of input, and because the f2 source follows pf at once while the tails follow it only through the nmos reference, the response drooped by 4 % between 10 kHz and 1 MHz.

Each pmos unit now ends in a short top segment (w = 4.8, l = 2) that sits in saturation and keeps the long segments' capacitance off the drain. The f2 pole moved to about 45 MHz at tt (transfer from the pair's drain current to out, scratch run on the schematic) and the gate swing fell tenfold.
