# vi: a mirror in the signal path cannot be both matched and fast

The lead zero needs the converter's other poles at 20 MHz or above, and the filter-node error must stay near 3 nA sigma. The first folded design carried one side of the pair through an nmos mirror into out. For a mirror, matching wants gate area while its pole is gm over that area's capacitance, so the error for a given pole frequency does not depend on the sizes: with the kit's 3.36 mV*um for nfet_01v8, a 0.25 uA branch at 0.3 V overdrive has about 4 nA sigma with its pole at 10 MHz, and 1 nA needs the pole near 1 MHz.

The converter now takes its output from one side of the degenerated pair only. Side 2 folds through a pmos cascode into out; side 1 folds through the same cascode to vss. Every current that reaches out (the f2 source, the tail and the output sink) is a dc source of long matched units, and nothing in the signal path mirrors. The price is twice the pair current for the same transconductance.
