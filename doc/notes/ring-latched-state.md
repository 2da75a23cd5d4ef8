# Latched common-mode state held with a weak latch pair

With the cross-coupled latch pair at 0.4 of the stage inverter, a run started from the latched common-mode state (ph_k = phb_k, alternating 0 and vreg along the ring) never oscillated, even with a 1 mV differential kick on stage 0: the kick decayed and the ring sat in the latch, drawing about 1.7 mA of static current at tt. Near the rails the inverter devices are deep in triode, and a weak latch pfet (or nfet) cannot move a node held by them, so the state is a stable DC point. At 0.5 on both latch devices the ring still failed to start at ss, 125 C, band 0, win_hi.

The latch nfet is 0.7 of the inverter nfet and the latch pfet 0.5 of the inverter pfet. The latch then pulls the latched nodes towards mid-supply, where the differential mode of the ring is unstable and grows from numerical noise alone; the slowest case found (ss, 125 C, band 15) leaves the latch about 15 ns after release. The ring bench therefore runs 40 ns and measures from 25 ns. A stronger latch pfet costs the fast band its margin at ss, so the pfet side stays at 0.5.
