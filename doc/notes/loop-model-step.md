# Model against the transistor loop from the same phase step

The first agreement run started the model at the vctrl that the transistors locked at. The model's ring table is measured on the ring block alone, which runs about 3 % faster than the ring inside the whole deck (617 against 600 MHz at 1.161 V, tt, band 6), so the model started 17 MHz from lock, slipped cycles, and gave a step error of 42 000 %. The model now starts from its own lock point in the same band (1.143 V at tt).

The next run raised an error because the model's reference edges, starting 1 ns earlier than the transistors', ended just before the transistors' last edge. The model now runs two reference periods longer and is cut after the first edge past the transistors' last one.

With both fixes the model differs from the transistors by 26.9 % of the step at tt and 23.5 % at ff (loop bench, schematic). The transistors halve the step in about three reference cycles and the model in about six, and the model settles with a 2 ps overshoot that the transistors do not show. The V/I converter was cleared later: driven alone with the loop's own detector outputs (ss), it gave the currents of its fitted small-signal model to within a few percent. The rest of the difference came from the bench's start and from the detector's shape (design note on the start state and detector shape).
