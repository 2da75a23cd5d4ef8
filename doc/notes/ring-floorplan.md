# Ring floorplan and wire estimates

The ring is still a schematic, so its wire capacitors come from a floorplan of one stage and its two band banks. Each stage is a tile with its device strip between the bank of ph (left) and the bank of phb (right). The four tiles are stacked in the order 0, 3, 1, 2, so that no route spans more than two tiles and the loads stay balanced. In the plain order 0, 1, 2, 3 the route from stage 3 back to stage 0 would span three tiles.

## Stage tile

Device sizes follow the kit's layout rules: a source or drain region of 0.29 µm at the end of a finger and 0.28 µm between two fingers (licon 0.17 µm, 0.055 µm to the gate, 0.06 µm diffusion enclosure), a poly endcap of 0.13 µm (poly.8), 0.34 µm from ndiff to nwell and 0.18 µm nwell enclosure of pdiff. The rules were read from the DRC section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` and from `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc`.

| row | devices of one half | footprint of both halves |
|---|---|---|
| pfet | inverter 2 x 7 µm and latch 2 x 2.1 µm at 0.35 µm, sources on vreg shared | 5.9 µm x 7.6 µm |
| gap | nwell edge and taps | 1.0 µm |
| nfet | inverter 2 x 3.3 µm and latch 4.62 µm at 0.18 µm, sources on vss shared | 3.7 µm x 5.4 µm |

The strip is about 6.5 µm wide with its supply rails, and the tile is 14.0 µm tall.

## Band bank

Each phase node has 15 MIM units of 2.2 µm x 2.2 µm (cap_mim_m3_1) on a 4 x 4 grid with one spare site. The units of one bit share a met3 bottom plate, which runs down to its switch below the bank. Inside a plate the units are 0.84 µm apart (capm.2a), the plate encloses the capm by 0.14 µm (capm.3), and two plates are 1.2 µm apart (capm.2b). Bit 3 takes two rows, bit 2 one row, and bits 1 and 0 share the last row. The bank is 11.6 µm x 12.9 µm, and the tile with both banks is about 32 µm x 14 µm. A met4 comb over the columns joins the top plates through via3 and drops to the drain strap at the inner edge of the bank.

## Capacitance per length

The figures are those of the nominal extraction style of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (section extract, style ngspice). A minimum-width wire over field has its area term plus the fringe term to the substrate on both edges. Coupling to a neighbouring route is the sidewall term divided by the spacing plus its offset, as Magic applies it. The routes keep 1 µm from other ring routes, and ph never runs next to its own phb.

| layer | width | area | fringe, each edge | per µm |
|---|---|---|---|---|
| met1 | 0.14 µm | 25.78 aF/µm² | 40.57 aF/µm | 85 aF |
| met2 | 0.14 µm | 17.5 aF/µm² | 37.76 aF/µm | 78 aF |
| met4 | 0.30 µm | 8.42 aF/µm² | 36.68 aF/µm | 76 aF |
| met2 beside a ring route at 1 µm | | | 50 aF/µm over (1 + 0.3) µm | 38.5 aF each side |
| met3 plate | | 12.37 aF/µm² | 40.99 aF/µm | |

The high-capacitance extraction variant (hrhc) has figures 17 to 22 % higher. The estimates use the nominal figures, and the wired crossing case covers the rest.

## Routes of one phase node

| part | layer | one tile (ph1, phb1, ph3, phb3) | two tiles (ph0, phb0, ph2, phb2) |
|---|---|---|---|
| drain strap, pfet to nfet drains and latch drains | met1 | 10 µm | 10 µm |
| feed to the other half's latch gates | met1 | 3 µm | 3 µm |
| gate strap of the next stage's inverters | met1 | 8 µm | 8 µm |
| route to the next stage | met2 | 14 µm | 28 µm |
| feed to the bank and stub to the dummy loads at the tile edge | met2 | 6 µm | 6 µm |
| comb over the bank, outside the top plates | met4 | 27.8 µm | 27.8 µm |
| coupling along the route to the next stage | met2 | 2 x 14 µm | 2 x 28 µm |
| total | | 6.5 fF | 8.7 fF |

In the one-tile case that is 1.78 fF of met1, 1.56 fF of met2, 2.11 fF of met4 and 1.08 fF of coupling. The two-tile routes add 1.09 fF of met2 and 1.07 fF of coupling.

## Bottom plates

The MIM model has no bottom-plate capacitance, so each bit's met3 plate is added on its switch node. While the switch is off it sits in series with the bit's capacitors, which adds about 4 fF to each node in band 0. While the switch is on it is shorted.

| bit | plate | area term | edge term | total |
|---|---|---|---|---|
| 0 | 2.48 µm x 2.48 µm | 0.08 fF | 0.41 fF | 0.48 fF |
| 1 | 5.52 µm x 2.48 µm | 0.17 fF | 0.66 fF | 0.83 fF |
| 2 | 11.60 µm x 2.48 µm | 0.36 fF | 1.15 fF | 1.51 fF |
| 3 | 11.60 µm x 5.52 µm | 0.79 fF | 1.40 fF | 2.20 fF |

These values are the wire capacitors in the ring. The pulse generator's replica stages take half of them, which is 3.3 fF on each stage output and half-size plates (0.33, 0.48, 0.83 and 1.51 fF for its bits 0 to 3).

## Left out

The routes from stage 1 to the detector and from stage 3 to the output buffer beyond the tile edge belong to the top level. Wire resistance is also left out, because the longest met1 strap has about 20 Ω against the kΩ of the stage devices. Nothing was extracted. The estimate is hand arithmetic on the figures above, and an extracted ring is expected to come out slower.
