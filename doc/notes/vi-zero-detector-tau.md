# vi: lead zero against the detector's own time constant

The lead_zero row first compared the V/I converter's zero with a replica r*c (45.5 ns at cs code 3, scaled by a res_high_po and MIM replica). The detector's decay is not one fixed product: its fixed load on vs_p and vs_n and on the resistors' own nodes takes a larger share of the pole as R_D grows, so its time constant moves with the rd code.

The vi_ac bench now measures it directly. It runs the RC timer as the logic reads it for the corner's cs code, then takes the idle detector (window closed) at that cs code with the V/I converter's input capacitance as load, and finds the -45 degree point of its output impedance at every rd code. A 100 kohm and 460 fF network measured the same way must come within 1 %. Which rd codes the trim chooses depends on N and the band, so every code is taken.

| corner | cs code | zero (ns) | detector tau, rd 0 to 31 (ns) | worst error |
|---|---|---|---|---|
| tt | 3 | 45.4 | 44.5 to 50.4 | -9.9 % |
| ss | 1 | 47.0 | 44.0 to 53.3 | -11.9 % |
| ff | 6 | 45.1 | 45.4 to 48.7 | -7.5 % |

The row misses the specification's 8 % at tt and ss (vi_ac bench, schematic). The largest errors sit at the top rd codes. At ss the detector's own spread, 1.21 from the lowest to the highest code, is wider than any single zero can cover within 8 %. A zero step of +6 % on the top rd bit, with the lead capacitor switched by rd4, would give -4.5 to +4.9 % at tt, -6.6 to +6.7 % at ss and -6.4 to +4.1 % at ff (worked from the measured time constants above, not simulated). It needs rd4 as an input of the V/I converter and a 6 % step on each of the four lead capacitor parts, so that it holds at every cs code.
