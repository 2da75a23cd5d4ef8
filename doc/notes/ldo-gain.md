# Regulator gain of 9/7

## Design

The regulator now puts vreg = α·vctrl on the ring, with α = 9/7 (1.286) set by a divider of nine equal res_high_po units (w = 1.41 µm, about 10 kΩ each) from vreg to vss, the feedback input taken two units below vreg. A 7 to 2 pair of MIM capacitors across the same two parts keeps the divider's ratio flat above its own corner, so it adds no pole inside the regulator's loop. The divider draws 13 to 18 µA, about 1 % of the ring. The pulse generator's replica regulator has the same divider, so vrep follows vreg and T_P keeps its ratio to half the ring period.

The window ladder is the previous one with a longer top segment, so every tap lies at 7/9 of its former share of vdd and keeps its vreg-equivalent. The filter resistor is 9.71 kΩ, the former 12.5 kΩ divided by α, and C1 and C2 are unchanged.

| node | share of vdd in vctrl | in vreg terms |
|---|---|---|
| wide_hi | 0.6767 | 0.870 |
| narrow_hi | 0.5367 | 0.690 |
| tap_hi | 0.5237 | 0.673 |
| tap_mid | 0.4978 | 0.640 |
| tap_lo | 0.4719 | 0.607 |
| narrow_lo | 0.4434 | 0.570 |
| wide_lo | 0.3267 | 0.420 |

## Why a gain, and why 9/7

A lock at the top of the narrow window that drifts to 1.71 V and 125 °C reaches about 0.86·vdd, 1.47 V, where the V/I converter's output stage loses its compliance. Three ways out were weighed.

- Mending the V/I output stage. Its pmos source units sit 0.47 V below vdd and their cascodes need more above the output, so an output at 1.47 V with vdd at 1.71 V leaves them nothing. Units at a lower overdrive would fit, but for the same area they carry more current mismatch, and that matching sets the filter-node current error.
- Moving the windows down without gain lowers vreg with vctrl. Band 0 at the narrow top at ss is the ring's fastest point and holds range_high. It scales with vreg, so every 10 mV taken off the top costs about 1 % of range_high, and the ss margin against wiring is already small.
- A regulator with gain keeps vreg, and so the ring's range, exactly where it was and moves only vctrl down. The highest locked vctrl falls from 1.47 V to 1.15 V at 1.71 V.

The gain is limited from above by the bottom of the wide window, which falls to 0.327·vdd, 0.62 V at ff (1.89 V, -40 °C). The regulator's input pair, the window comparators and the V/I output must all work there. 9/7 puts the wide window's top at 1.16 V at 1.71 V and its bottom at 0.62 V at 1.89 V. It is a ratio of two small whole numbers of one resistor unit, so the regulator and its replica match by layout rather than by trimming.

## Regulator

The input pair is nfet_01v8_lvt, four fingers of 8/1 µm a side, on a tail four times as wide as before, so that the pair and the tail share the 0.62 V at the bottom of the wide window at ff. At that point the tail keeps only about 75 mV and leaves saturation, and the regulator still holds vreg/vctrl within 0.5 % (regulator input note). The wider pair has about three times the transconductance of the former 4/2 µm pair, so the Miller capacitor has twice its area (16 by 16 µm) to keep the peaking of the unity-gain regulator. The pass device was left at 240 µm, because it holds regulation with 0.22 V across it at the top of the wide window in band 0 at ss.

The figures are from the ring_vctrl bench, except the bandwidth, which comes from scratch ac runs of the regulator into a resistor that draws the ring's current at the bottom, middle and top of the wide window, with 1 pF.

| figure | tt | ss | ff |
|---|---|---|---|
| vctrl at the wide window's top | 1.222 V | 1.161 V | 1.283 V |
| ring current there, band 0 | 2.63 mA | 1.87 mA | 3.66 mA |
| pass device drop there | 232 mV | 218 mV | 246 mV |
| vreg/vctrl against 9/7 there | -0.22 % | -0.05 % | -0.39 % |
| vreg against 9/7 of vctrl at 600 MHz | +0.52 mV | +2.73 mV | -0.86 mV |
| regulator current with its divider | 61 µA | 59 µA | 64 µA |
| K_VCO at 600 MHz, per volt of vctrl | 1385 MHz/V | 1406 MHz/V | 1296 MHz/V |
| 100 mV step on vreg, 10 to 90 % | 5.3 ns | 6.7 ns | 4.5 ns |
| its overshoot | 5.1 % | 3.4 % | 6.6 % |
| lowest -3 dB bandwidth over the wide window | 70 MHz | 48 MHz | 90 MHz |

## Loop gain and the logic

The ring's gain per volt of vctrl rises by α. The trim taps lie 7/9 as far apart as before, so the counts between them, dC, and with them the rd codes the trim picks, are the same as before for the same ring. At tt the taps are 93.3 mV apart (window bench) and K_VCO at 600 MHz is 1385 MHz/V of vctrl (ring_vctrl bench), 129.2 MHz between the taps against 129.5 MHz before (120 mV at 1079 MHz/V), which gives rd = 10 at N = 12 as before.

The loop gain is brought back by the filter resistor rather than by G_VI. G_VI is set by the V/I converter's degeneration resistors, which also set its lead zero, and a smaller G_VI would raise by α the static phase offset that each nanoampere of filter-node current error costs. A smaller R leaves both alone. The cost is that the filter zero moves up by α, from 85 to 109 kHz, which takes about 1° of phase margin at f_u = 1.45 MHz, while the C2 pole moves from 32 to 41 MHz and gives back 0.6°. The zero is then f_u/13 at 1.45 MHz, above the budget's f_u/15, which it meets again for f_u of 1.64 MHz or more.

A steering push moves vctrl by the same voltage as before, so it now moves the ring α times as far for each cycle of push, while dC, from which the logic sizes the push, is unchanged. STEER_GAIN is therefore 36 instead of 47. The logic's other constants (the trim gain of 819.2, NARROW_LOW and NARROW_HIGH in sixteenths of the tap span, PRESET_SETTLE) are ratios to the tap span or times and stay as they were.

## Benches with the gain

| bench | figure | tt | ss | ff |
|---|---|---|---|---|
| ring | range_low, range_high | 295.5, 1092.5 MHz | 194.8, 784.0 MHz | 461.3, 1486.7 MHz |
| ring | band overlap | 79.5 % | 77.9 % | 81.2 % |
| pulsegen | T_P against half the period, N = 10, 12, 14 | 1.007, 1.002, 0.996 | 0.995, 0.988, 0.970 | 1.021, 1.021, 1.016 |
| pulsegen | after supply and temperature drift | -0.7 to +1.1 % | -2.1 to +0.1 % | +1.1 to +1.9 % |
| window | narrow trip points, share of vdd | 0.4404, 0.5397 | 0.4402, 0.5399 | 0.4407, 0.5395 |
| window | wide trip points, share of vdd | 0.3236, 0.6791 | 0.3232, 0.6796 | 0.3239, 0.6793 |
| acquisition | preset settling | 0.23 µs | 0.30 µs | 0.18 µs |
| acquisition | trim step error | -0.21 % | -0.25 % | -0.20 % |
| acquisition | leakage at the wide window's edges | 10.4 pA | 40.8 pA | 10.9 pA |
| acquisition | count error, window order | 0, 1 | 0, 1 | 0, 1 |

The acquisition figures are with the preset buffer of the lower-taps note. A model bench run at tt, with the model bench's own window ramp, ring deck and regulator gain check moved to the new window in a scratch copy, gave a bandwidth of 1.73 to 1.81 MHz, 72.8 to 73.0° of phase margin and a lock time of 21.8 to 22.3 µs at N = 10, 12 and 14, with the trim at rd 9, 9 and 11 (circuits before the preset buffer change). The co-simulated logic locked at N = 12 in 22.2 µs at rd 10 and through a band step (logic bench cases lock_n12_tt and band_edge with those parameters). Before the change the ring bench gave 296 and 1091 MHz at tt, 194 and 783 MHz at ss and 462 and 1485 MHz at ff, and T_P against half the period was 0.993 to 1.018 over the three corners. The replica regulator holds vrep within -0.47 to -0.15 % of 9/7·vctrl at the bottom, middle and top of the wide window at ss and ff with the reference running (scratch runs of the pulse generator in band 0). T_P against half the period rose by 0.3 to 0.4 % at every corner and N.
