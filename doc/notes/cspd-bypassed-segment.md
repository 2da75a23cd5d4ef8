# cspd: bypassed R_D segments distort the decay

The first k runs gave k = 1.0 at rd = 0 instead of about 0.42, although an ac sweep of the same load showed a 45 ns pole. Each R_D segment carries its own C_S share so that the series chain keeps one time constant, but a bypassed segment leaves its capacitor across the switch. With 2 um switches the switch resistance times the segment capacitance reached 10 ns for the 6 kohm segment, and after a window those bypassed capacitors decayed on their own, so an early reading of the decay mixed several time constants.

The bypass switches are now sized per segment (24, 12, 6 and 3 um) so that each bypassed segment settles in about 1 ns, and the bench reads the decay from 10 ns to 30 ns after a single window, with the reference period stretched for that run. With all segments at one time constant k still fell from 0.41 to 0.35 across the codes, because vi and the wiring load vs_p and vs_n; the switched segments now run at 32 ns against 46 ns for the base, which gives 0.39 to 0.44 at tt with cs = 1 (detector bench).

The 5-bit chain keeps the rule: its bypass switches are 32, 16, 8, 4 and 2 um for the 1- to 16-unit segments, each carrying up to 11 pF divided by its length in units.
