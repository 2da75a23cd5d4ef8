# pulsegen: narrow replica fingers

The first half-size replica stage kept the ring's two-finger devices and halved each finger (inverter nfet w = 1.5 um, pfet w = 3 um, two fingers each). With the replica line powered from a filtered copy of the ring's vreg, its four-stage delay was 1.050, 1.061 and 1.037 times the ring's half period at N = 14 (tt, ss and ff, scratch runs), while a full-size copy of the ring stage gave 0.986 to 0.989. The narrower channel is not a scaled copy of the ring's device, and the difference moves with the corner.

The replica stage now uses one finger of each ring inverter device at the ring's finger width, the latch nfet at half width and the drain shared with the latch, so that each node carries half of the ring's junction. On the same copy of vreg it gave 0.984 to 0.985 over the three corners. The band bank is halved with it: bit 0 is a half-unit capacitor (1.02 um square), bits 1 to 3 use the ring's unit.
