# Fast band short of 700 MHz with extracted wiring at ss

An extracted ring runs at 0.45 to 0.8 of its bare schematic frequency. range_high must therefore hold at ss with wiring that slows the bare ring by 20 %, the best case for an extracted ring. With the wire estimates of the ring floorplan note, the previous ring ran band 0 at the narrow window's top at ss at 724 MHz, and at 809 MHz bare. The 20 % case is then 0.8 x 809 = 647 MHz.

The ring is largely self-loaded. By a hand estimate of about 100 fF on each phase node, the pfet gates (inverter 2 x 7 µm and latch 2 x 3.5 µm, both at 0.35 µm) take more than half. The bank's bottom plates, which the MIM model leaves out, add about 4 fF in band 0 by the same estimate. A bare ring at 875 MHz or more is needed at ss.

## Attempts

Each attempt was measured in scratch runs of the ring bench's circuit at single points. Band 0 ran at 0.693 vdd at ss, both bare and with the floorplan wiring, and band 15 ran at 0.567 vdd at ff with the wiring. The start from the latched common-mode state is the time until ph3 - phb3 first reaches 0.5 V, taken at ss for band 15 at both window edges. It was taken on the bare ring up to attempt 2 and with the wiring for attempt 3.

| attempt | change | band 0 at ss, bare | band 0 at ss, wired | band 15 at ff, wired | start at ss |
|---|---|---|---|---|---|
| previous ring | nfets 2 x 3 µm at 0.2 µm, latch nfet 0.7, latch pfet 0.5, 2.1 µm unit | 809 MHz | 724 MHz | 454 MHz | 13 to 14 ns |
| 1 | nfets at 0.18 µm, latch pfet 0.35 | 887 MHz | 787 MHz | 470 MHz | 17 to 18 ns |
| 2 | as 1 with nfet fingers of 3.3 µm and latch pfet 0.3 | 909 MHz | 807 MHz | 482 MHz | 16 ns |
| 3 | as 2 with a 2.2 µm band unit | 909 MHz | 805 MHz | 457 MHz | 18 to 20 ns |

Attempt 1 would have met the 20 % case by only 1.4 %. Attempt 2 raised that margin to about 4 %, but left band 15 at ff at 482 MHz, closer to 500 MHz than before. The larger unit of attempt 3 moves band 15 at ff back to 457 MHz and costs the fast band nothing, because the units of band 0 hang on switches that are off. It slows the start from the latched state by a few nanoseconds. At 0.18 µm and 3.3 µm the nfet fingers have the same gate area as at 0.2 µm and 3 µm, so nfet flicker noise is about unchanged. The pfets keep their length and width.

Other changes were tried at ss with the latched start checked, and were not taken:
- A weaker latch nfet (0.5 or 0.6 of the inverter) with a latch pfet at 0.35 leaves the ring in the latched state at ss in band 0 or band 15.
- nfets at the minimum length of 0.15 µm give 903 MHz bare with a latch pfet of 0.5, at 1.33 times the nfet flicker noise.
- Every device 1.3 times wider gives only 840 MHz (+4 %) for 30 % more current.
- Narrower pfets (5 or 6 µm fingers) are slower (768 and 793 MHz).

## Result

Attempt 3 is the ring. The pulse generator's replica stages follow it, with one finger of each inverter device at the same sizes, the latch nfet at half width, one finger of the latch pfet, 2.2 µm units and a 1.51 µm half unit for bit 0. The replica also takes half of the ring's wire estimates.

The ring bench (schematic) gives the following figures. The bare and doubled runs are the ss corner with ring_wire set to 0 and to 2.0, the latter as the crossing corner ss_wiring.

| run | f_low_mhz | f_high_mhz | overlap_pct | CPU |
|---|---|---|---|---|
| tt | 292.8 | 1110.2 | 80.5 | 101 s |
| ss | 194.3 | 806.1 | 78.8 | 106 s |
| ff | 455.9 | 1505.6 | 82.4 | 111 s |
| ss, bare | 199.6 | 909.8 | 75.3 | 107 s |
| ss_wiring | 189.2 | 725.3 | 81.7 | 93 s |

At 600 MHz the ring draws 1.09 mA (1.24 mW) at tt, against 1.07 mA before, and its gain there is 1135 MHz/V against 1079 MHz/V (ring_vctrl bench, schematic, 30 s of CPU). At ss it draws 0.73 mA with 1174 MHz/V in band 1, and at ff 1.54 mA with 1045 MHz/V in band 14 (41 s of CPU each).

At the crossing corners the same bench gives f_low_mhz of 149.5, 354.6, 248.6 and 354.9 and f_high_mhz of 899.3, 1023.5, 813.1 and 1493.6 at slow_cold, fast_hot, slow_passives_low and fast_passives_high, with at least 75.4 % overlap (516 s of CPU for the four). These runs were made on their own, and the crossing record was not rewritten.

With the wiring doubled, the fastest band runs at 0.797 of the bare ring. The factor was found with single-point runs of band 0 at ss, where ring_wire = 1.9, 1.97, 2.0 and 2.1 gave 732.0, 726.9, 724.7 and 717.7 MHz against 908.7 MHz bare. 2.0 was taken as the round value at or beyond 20 %.

With the replica following the ring, T_P at tp code 4 is the following share of half the ring period (pulsegen bench, schematic). At ss and ff only the three cases at the corner were run, in a copy of the bench without the drift cases, because the whole bench takes 27 minutes of CPU a corner.

| corner | N = 10 | N = 12 | N = 14 | drift cases | CPU |
|---|---|---|---|---|---|
| tt | 1.003 | 1.001 | 0.997 | 0.994 to 1.008 | 1643 s |
| ss | 0.994 | 0.989 | 0.972 | not run | 627 s |
| ff | 1.017 | 1.018 | 1.014 | not run | 723 s |

