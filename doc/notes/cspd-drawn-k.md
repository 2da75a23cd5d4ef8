# cspd: drawn wiring lowers k at the long R_D codes

Neither drawing below is part of this version, which simulates the detector as a schematic with its wire estimates.

On the first drawn detector k falls with the rd code, from 0.365 at code 0 to 0.289 at code 31 at tt and from 0.357 to 0.250 at ss (detector bench, cspd extracted, sign-off run of the detector's analog configuration). The k_factor row asks 0.3 at every code, so it fails at tt and ss. At ff k stays between 0.313 and 0.378. The schematic without wire estimates gives 0.399 to 0.437 at tt over the same codes.

The devices are not the cause: the extracted netlist with every wiring capacitor taken out gives the schematic's k within 0.3 % (tt, nine codes from 0 to 31). The wiring on the chain's tap nodes (vs_p, vs_n, np1 to np5, nn1 to nn5: 33 to 100 fF each) accounts for about half of the drop at code 31, and the wiring of the units' own nodes and of the step capacitors' bottom plates for the other half. Taking out only the tap nodes' wiring gives 0.3345 at code 31, taking out only the others 0.3339. The segments near vs_p carry the smallest C_S (0.28 to 0.36 pF at cs = 3) and see the whole chain's resistance at the long codes, so their 40 to 50 fF of wiring weighs most. Of that, metal4 over the MIM plates was removed first (MIM metal4 note).

Grading C_S against the drawn load was tried on the netlists alone, with the capacitors of each segment scaled in the extracted netlist and k read at nine codes (0, 1, 2, 4, 8, 12, 16, 24 and 31) at tt. With the base and the 16-unit segment cut to 0.85 and 0.40 of their area and the others to 0.58, 0.77, 0.88 and 0.92, k spans 0.363 (code 31) to 0.478 (code 16). The corner runs above put ss at 0.87 to 0.98 of tt and ff at 0.98 to 1.08 of tt, code by code, so tt must hold about 0.358 at code 31 and 0.472 at code 16: the spread of the drawn detector over the codes just fills that window, and no grading of the six segments found by a linear fit around that point leaves margin. The schematic, which has no wiring, would then read k far above 0.5. No grading was applied.

Both need the wiring of the base and 16-unit segments roughly halved before C_S is graded again: the pair's steering switches next to the array, so vs_p and vs_n are short, and each segment's R_D units under its own C_S columns, so the taps need no long track.

## Second attempt: floorplan of the array

The array was drawn again so that each segment's R_D units lie under its own C_S column, with its step and bypass switches at the column's foot. The columns alternate p n n p p n along the row, the pair and its steering switches sit at the left end next to the base segment's columns, and the core transistors, the decoupling of vg and nt, the divider and r_t moved to the right end. The chain's taps, vs_p, vs_n and the step capacitors' plates now take the lowest levels of the metal2 channel, so their tracks sit 5.6 to 10 um lower than before and the switch drops and R_D risers are shorter by as much. Within a column the plates are stacked from the smallest up, and the two largest segments stand in two columns each. The R_D heads carry no metal1, since every link of the R_D chain runs in li. The vs_p track runs on to the end of the vs_n track, so the two carry the same wiring. DRC (KLayout and Magic) is clean and LVS matches.

Wiring on the chain's nodes (`signoff extract`, summed over every wiring capacitor on the net):

| Net | first layout | second layout | Net | first layout | second layout |
|---|---|---|---|---|---|
| vs_p | 33.6 fF | 20.9 fF | vs_n | 32.9 fF | 20.7 fF |
| np1 | 40.7 fF | 41.4 fF | nn1 | 38.4 fF | 36.0 fF |
| np2 | 43.4 fF | 39.7 fF | nn2 | 47.2 fF | 46.1 fF |
| np3 | 56.6 fF | 53.3 fF | nn3 | 54.1 fF | 49.0 fF |
| np4 | 68.5 fF | 67.5 fF | nn4 | 77.8 fF | 77.3 fF |
| np5 | 95.7 fF | 101.0 fF | nn5 | 100.4 fF | 88.6 fF |

Only vs_p and vs_n lost much. The long horizontal tracks were a small part of the taps' load: about half of each tap's wiring goes to the chain's own nodes and the step plates, and the rest to the substrate and the supplies. The block is 73,503 um2 (75,955 um2 before), far above the detector's share of the IP's area budget of 40,000 um2: the columns still stand on one row, and the base and 16-unit columns are widened to take their R_D units.

At tt, k on the extracted block (nine codes, 0 to 31, hand runs of the k part of the detector bench) went from 0.289 to 0.303 at code 31 and from 0.365 to 0.370 at code 0, well short of the 0.345 that code 31 needs at tt for ss to hold 0.3 (ss reads 0.865 of tt at code 31). The wiring of each group was then taken out of the extracted netlist of an intermediate step of the second layout (taps already on the lowest levels, heads and stacking as before), one group at a time, to see where k is lost at code 31:

| Wiring taken out | k at code 0 | k at code 31 |
|---|---|---|
| none | 0.3705 | 0.3014 |
| on vs_p and vs_n | 0.3863 | 0.3185 |
| on the step capacitors' plates (cpb0 to cn02) | 0.3847 | 0.3306 |
| on the R_D units' own nodes | 0.3739 | 0.3168 |

The load of a node counts about as the square of the resistance between it and vdd, so vs_p, the base segment's own nodes and steps, and np1 carry almost all of the loss at code 31. The sign-off run of the detector's analog configuration on the second layout (DRC, LVS and the detector bench on the extracted block at the three corners, 516 s of wall time and 710 s of CPU on two cores) gives:

| Corner | k over the 32 codes | codes under 0.3 | offset |
|---|---|---|---|
| tt | 0.303 to 0.387 | none | -4.5 ps |
| ss | 0.261 to 0.367 | 22 to 31 | -12.4 ps |
| ff | 0.328 to 0.387 | none | -2.1 ps |

The first layout read 0.289 to 0.378 at tt, 0.250 to 0.361 at ss and 0.313 to 0.378 at ff, with offsets of -0.4, -19.3 and +1.3 ps.

The detector bench drives the pair from a trapezoid source behind 2 kohm in place of ring stage 1; the offset with ring stage 1 driving the detector is not measured by the project.

## C_S graded against the second layout

The segments' C_S was scaled in the extracted netlist and in the schematic, one group at a time (base, 16-unit, 8-unit, and the 4-, 2- and 1-unit segments together, each to 0.85 of its area), and k read at the nine codes at tt. A grid search over the four factors, with the drawn k at ss and ff taken as the tt value times the ratios of the corner runs above, found no grading that holds both the drawn and the schematic k inside 0.3 to 0.5 at tt, ss and ff: the best leaves both 2.3 % outside. With the schematic kept 1 % inside its limits (factors 0.905, 0.819, 0.819 and 0.819), the drawn k at ss reaches only 0.287 at code 31. Grading moves the schematic's short and middle codes up as much as the drawn long codes, so the spread of the drawn k over the codes (1.28 at tt) must come down first. No grading was applied.

## What a third attempt needs

The drawn k at code 31 must gain about 5 % more at ss than the best grading gives. The loads that matter are all at the top of the chain: vs_p and vs_n (the pair sits about 40 um from the base columns, and the tracks run on over the next column), the base segment's step plates and lanes, and the 20 units' own nodes. The pair between the p and n base columns, and the base segment's step switches beside their own plates instead of at the column's foot, are the next things to try; neither was drawn here. The block's area also needs a packing of the MIM in two dimensions, not in columns on one row.
