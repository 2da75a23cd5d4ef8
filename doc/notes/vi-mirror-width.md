# vi: mirror ratios set by width are off

The steering source gave 2.3 uA instead of 4 uA. It mirrored a 2 um wide PMOS diode into an 8 um wide device of the same length, and the kit's models put those widths in different bins, so the current did not scale with width (a 4-finger device of the same total width was also off, at 2.9 uA).

Every ratioed mirror in vi and cspd now uses one unit device repeated with m (and mult for the mismatch model). The steering currents are 3.8 uA up and 4.1 uA down at tt (vi bench). The kit also has no pfet_01v8 longer than 20 um, so the long mirrors stop at that length.
