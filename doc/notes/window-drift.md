# Window thresholds against supply and temperature drift

The first window compared vctrl with 0.53 and 0.75 of vdd. A locked loop's vctrl follows the ring, not the supply, so when the supply or the temperature moves after lock the thresholds and vctrl move apart and a locked loop can flag loss of lock. The drift was measured with the regulator and ring loaded as in the ring_vctrl bench, in scratch runs at each process corner and at 1.71 and 1.89 V, -40 and 125 °C. For each N the band was fixed as the one nearest N·50 MHz at 0.64·vdd, 1.8 V and 27 °C, and vctrl for N·50 MHz was interpolated from 40 ns runs at 0.85 to 1.45 V in 0.1 V steps.

| process | N | band | 1.71 V, -40 °C | 1.71 V, 125 °C | 1.89 V, -40 °C | 1.89 V, 125 °C | drift |
|---|---|---|---|---|---|---|---|
| tt | 10 | 11 | 1.110 V | 1.208 V | 1.110 V | 1.208 V | 99 mV |
| tt | 12 | 6 | 1.104 V | 1.220 V | 1.104 V | 1.221 V | 117 mV |
| tt | 14 | 3 | 1.112 V | 1.254 V | 1.112 V | 1.254 V | 143 mV |
| ss | 10 | 6 | 1.140 V | 1.210 V | 1.140 V | 1.211 V | 71 mV |
| ss | 12 | 2 | 1.118 V | 1.201 V | 1.118 V | 1.202 V | 85 mV |
| ss | 14 | 0 | 1.124 V | 1.236 V | 1.125 V | 1.236 V | 112 mV |
| ff | 10 | 15 | 1.042 V | 1.142 V | 1.042 V | 1.141 V | 100 mV |
| ff | 12 | 13 | 1.104 V | 1.252 V | 1.104 V | 1.252 V | 148 mV |
| ff | 14 | 7 | 1.090 V | 1.252 V | 1.090 V | 1.251 V | 162 mV |

The regulator holds vctrl against the supply within 1 mV, so the drift is temperature alone, at most 162 mV. The ladder moves with vdd as well, so the wide thresholds are set for a lock at a narrow threshold at one supply drifting by 162 mV at the other. The ladder taps are at 0.42, 0.57, 0.6067, 0.64, 0.6733, 0.69 and 0.87 of vdd, and the comparators assert at 0.416, 0.567, 0.693 and 0.873 of vdd with 16 to 19 mV of hysteresis (window bench). A lock at the narrow top at 1.89 V (1.310 V) that drifts up by 162 mV stays 21 mV under the wide top at 1.71 V (1.493 V), and a lock at the narrow bottom at 1.71 V (0.969 V) that drifts down by 162 mV stays 20 mV above the wide bottom at 1.89 V (0.787 V). A lock at mid-window at any of the four extremes, with the band picked there, stays at least 59 mV inside the wide window at any other extreme, although the drift from 1.89 V and -40 °C to 1.71 V and 125 °C reaches 224 mV from 1.21 V.

The narrow window spans 0.126·vdd. With the ring's nfets at L = 0.2 µm and a 2.1 µm band unit, band 0 reaches 783 MHz at the narrow top at ss and band 15 gives 462 MHz at the narrow bottom at ff, and adjacent bands overlap by at least 78 % inside the narrow window at tt, ss and ff (ring bench, which measures at the narrow window edges). Every N from 10 to 14 is reached inside the acquisition window at all three corners, with about 4 % to spare at each end for the wiring of the drawn ring. The previous ring reached only 654 MHz and 533 MHz there. The new ring also drifts less with temperature, 68 and 95 mV at tt for N = 10 and 14, 71 mV at ss for N = 14, and 106 and 115 mV at ff for N = 12 and 14 (scratch runs by the method above at 1.71 V, in which the previous ring gave 165 mV at ff and N = 14), so the wide thresholds keep their margin.

## With the regulator's gain

The regulator now puts 9/7 of vctrl on the ring (regulator gain note), so the vctrl figures above are vreg figures, and the ladder's top segment is longer so that every tap lies at 7/9 of its former share: 0.3267, 0.4434, 0.4719, 0.4978, 0.5237, 0.5367 and 0.6767 of vdd. The comparators assert at 0.3232 to 0.3239, 0.4402 to 0.4407, 0.5395 to 0.5399 and 0.6791 to 0.6796 of vdd, with 18.5 to 18.8 mV of hysteresis (window bench at tt, ss and ff). The drift of 162 mV of vreg is 126 mV of vctrl. A lock at the narrow top at 1.89 V (1.020 V) that drifts up stays 15 mV under the wide top at 1.71 V (1.161 V), and a lock at the narrow bottom at 1.71 V (0.753 V) that drifts down stays 16 mV above the wide bottom at 1.89 V (0.612 V), about 20 mV each in vreg terms as before. The drift was not measured again with the regulator's gain; the resistor ratio that sets it does not move with temperature.
