# Small band capacitors move with the MIM corner

With unit band capacitors of 1.42 um x 1.42 um the ring bench met f_low_mhz at ff only by 3 % (486 MHz against 500 MHz), while a plain ff model run without the capacitor corner had predicted 436 MHz. At the cap-low corner the MIM area coefficient falls by 11 % and the edge term shrinks each side by 0.095 um, so a unit this small loses about 21 % of its capacitance (and gains about 26 % at cap high). The slowest band then shrinks just where the slow end is needed.

The unit capacitor is now 1.5 um x 1.5 um, binary weighted by instance multiplicity, and all ring range checks are run with the sign-off corner settings (res and cap low at ff, high at ss). The ff slow band is 456 MHz, at the cost of placing 600 MHz at band 6 rather than band 7 at tt.
