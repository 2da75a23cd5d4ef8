# pulsegen: T_P sized on the first window

The tp bank was first sized from the first window after the operating point, which gave 0.46 to 1.18 ns over the eight codes. In the detector bench the twentieth window at code 4 was 0.76 ns instead of 0.88 ns, and a pulsegen run of ten windows per code gave 0.17 ns at code 0. An open bank switch leaves its capacitor's bottom plate floating; from the operating point the first falling edge drives that plate below ground, the switch's junction conducts, and the capacitor loads dl1 as if it were switched in. After a few windows the plate rides clear of the junction and the open capacitors no longer load the line.

That inverter delay line then took a fixed 46 fF capacitor for code 0 and a bank of about 0.1 ns a step, sized from the tenth window: 0.445 to 1.119 ns, 0.833 ns at code 4 (tt). T_P after a code change settled within a few windows.

The tp bank now sits on node e of the replica window (behind the end detector's restoring inverter), and an open switch still leaves its capacitor floating in the same way. The pulsegen bench therefore reads T_P from the 13th to 15th windows of a run that starts at the tp code under test, never from the first windows after a code change.
