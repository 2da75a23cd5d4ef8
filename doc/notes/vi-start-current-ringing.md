# vi: start-up current unreadable with trap integration

The first vi_start bench measured the current of the source that holds out with trap integration. That source drives only capacitance, and its current rang from point to point by several nA (-1.3, -13.4 and -1.2 nA on three consecutive points at 20 us, tt), so the last crossing of 3 nA came out a few microseconds late and the error at 40 us was read as 1.3 nA where the settled value was 0.01 nA.

The bench now uses gear integration. The settle time changes by less than 0.1 us between a 20 ns and a 50 ns step (tt, ss, ff), so it runs with 50 ns.
