# Layout: wiring of the pulse generator's replica stages

The pulse generator is drawn by `layout/pulsegen.py` in rows with a channel of met2 tracks between each pair of rows and met3 trunks between channels. The delay line follows the ring's stage tile: the pfets of a stage sit above its nfets with their drains facing one node channel, the supplies leave on the far side of each row, and the band bank of the a side lies below the nfets and that of the b side above the pfets, each with its switches beyond it. An nfet and the pfet of the same function share a column, so their straps of one node meet across the channel. Stages are placed side by side, 18 µm apart, which is the width of a half-size bank. The picture `doc/figures/layout_pulsegen.png` is generated from `build/layout/pulsegen.gds` by `scripts/layout_png.py`.

## Extracted wiring against the estimates

The figures are the sum of every capacitor on the node in `build/extracted/pulsegen.spice` (`signoff extract`, Magic's nominal ngspice style), coupling to other nets included.

| node | extracted | schematic before layout (half size) | ring estimate (full size) |
|---|---|---|---|
| stage outputs la1 to la5, lb1 to lb5 | 17.4 to 19.5 fF | 3.3 fF | 6.5 fF (one tile), 8.7 fF (two tiles) |
| stage 0 outputs la0, lb0 | 10.7, 12.1 fF | 3.3 fF | |
| bank bit 0 plates | 2.4 to 2.8 fF | 0.33 fF | 0.48 fF |
| bank bit 1 plates | 2.4 to 2.7 fF | 0.48 fF | 0.83 fF |
| bank bit 2 plates | 3.3 to 3.7 fF | 0.83 fF | 1.51 fF |
| bank bit 3 plates | 5.5 to 6.3 fF | 1.51 fF | 2.2 fF |

The drawn replica therefore carries about five times the wiring that the schematic gave it and about 2.2 to 2.7 times the ring's full-size estimate, where a half-size copy would need half of it.

On la2 Magic reports about 42 µm of met1 (the drain straps over the 7 µm and 3.3 µm fingers and five strap pairs across a 4.9 µm node channel), 33 µm of met4 (the comb over the bank), 22 µm of met2 and 9 µm of met3. Of its 17.7 fF, 3.3 fF couple to the bank's own bottom plates (met4 of the comb over met3), 3.2 fF to vrep (source straps beside the drain straps of the same fingers), 2.5 fF to lb2, 1.8 fF to the neighbouring stages' nodes and about 6 fF go to the substrate. The ring's estimate counts neither the comb's overlap of the bottom plates nor the straps beside the sources.

## Effect on the window

With the schematic's wire estimates the four replica stages took 1006 ps against a 1000 ps half period (tt, N = 10, band 9, vctrl 0.883 V, scratch run of the pulse generator alone). On the extracted block they take 1244 ps. In the pulsegen bench at tt the first extracted block's window was 479 ps over half the period at N = 10 and 469 ps at N = 14, so the offset is nearly fixed in picoseconds; vrep, which sets the stages' drive, differs by only 14 mV between the two N (9/7 of vctrl, 0.883 V and 0.894 V). The fixed capacitor on s takes up this offset (see the note on the extracted window), which holds only as long as the ring itself keeps its estimated wiring.
