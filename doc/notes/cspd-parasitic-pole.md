# cspd: fixed load stretches the pole at long R_D

With every R_D segment at the same time constant (43 ns base, 36 ns for the bypassed segments), k fell from 0.41 at rd = 0 to 0.35 at rd = 31 (tt, cs = 3, detector bench). The vi input, the wiring on vs_p and vs_n and the resistors' own capacitance to the substrate (about 1 fF per 6 kohm unit, spread along the chain) do not scale with C_S, and their share of the pole grows about as R_D squared, about 9 ns of the 45 ns at code 12. A chain of equal-τ segments cannot cancel a term that grows with R_D squared, and segment time constants cut far below the base (about 19 ns) left a second, faster mode that made the decay read short at the small codes.

The bypassed segments now run at 25 to 28 ns against 43 ns for the base, which holds the decay time constant within 43.2 to 47.6 ns over the 32 codes at tt, cs = 3 (k 0.40 to 0.44). The same fixed load made the cs steps uneven, 0.67 and 1.44 instead of 0.64 and 1.48 at the ends, so each C_S is now a base of 0.54 and steps of 0.153, 0.306 and 0.612 of its nominal value. At code 12 the pole then moves by 0.634 and 1.468 between cs = 3 and cs = 0 or 7. The share of this load changes with the V/I converter's input, so the segment grading must be checked again with the V/I converter that is merged.
