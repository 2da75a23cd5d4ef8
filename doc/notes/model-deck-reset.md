# Model bench: cost of loading a deck and of reset

Loading a deck with the corner's SKY130 models costs about 1.7 s of CPU, and every `reset` after an `alterparam` costs another 0.75 to 0.8 s, because it parses the netlist and the models again (ring deck at tt with the transients taken out: 1.67 s with no reset, 4.94 s with four, 7.73 s with eight). A ring deck of run A's kind, one band with four vctrl points, therefore spent about 4.9 s of its 7.7 to 9.5 s before the first time step, and the model bench's 35 decks and about 80 resets cost of the order of 120 s a corner.

The block decks now change what differs between runs with `alter`, which needs no reset: source values for vctrl, the band and divider codes, the window select and the V/I converter's track and steering inputs, and a resistor value to connect one of several ring source pairs in the detector's gain deck (a pair not in use hangs on 1e15 ohm). `.ic` cannot change without a reset, so the ring runs of one deck start from the levels of its lowest vctrl, which ilift makes good (model ring settling note). The ring's 64 runs take three decks instead of 16, and only the detector's three settling decks and three gain decks, the pole, the start-up and the small decks are loaded once each.
