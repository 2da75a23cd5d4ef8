# pulsegen: T_P sized on the first window

The tp bank was first sized from the first window after the operating point, which gave 0.46 to 1.18 ns over the eight codes. In the detector bench the twentieth window at code 4 was 0.76 ns instead of 0.88 ns, and a pulsegen run of ten windows per code gave 0.17 ns at code 0. An open bank switch leaves its capacitor's bottom plate floating; from the operating point the first falling edge drives that plate below ground, the switch's junction conducts, and the capacitor loads dl1 as if it were switched in. After a few windows the plate rides clear of the junction and the open capacitors no longer load the line.

A fixed 46 fF capacitor now sets code 0, and the bank is scaled to about 0.1 ns a step, sized from the tenth window: 0.445 to 1.119 ns, 0.833 ns at code 4 (tt). T_P after a code change settles within a few windows.
