# vi: no ss model for nfet of w = 0.42 at l = 20

The first start-up stack used nfet_01v8 of w = 0.42 and l = 20. At ss the operating point failed with every node at nan, because the ss corner has no model bin for that size (the bias block met the same limit for pfet_01v8). Those devices are now w = 0.5.
