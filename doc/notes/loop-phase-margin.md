# Loop rings with the nominal R_D code

The first closed-loop run at tt (loop bench, schematic) preset rd = 7, the code sized for a ring gain of 500 MHz/V. It locked, but the quarter-period step of -420 ps overshot to +170 ps, about 40 %, before settling in about 1 µs. The measured ring gain in the whole deck is 974 MHz/V, so the loop gain was twice the design value, and at that unity-gain frequency the V/I converter's pole near 6 MHz and the detector's R_D·C_S pole near 3.5 MHz take most of the phase. A linear estimate with the measured gains gives about 22° of phase margin.

The loop bench now sets rd from the measured gain as the bandwidth trim will, R_D in proportion to 1/K_VCO, which selects code 0 (about 60 kΩ) at every corner. The same step now overshoots to +85 ps, about 20 %, with a linear estimate near 42°. The ring's gain and the V/I converter's bandwidth stay open in the pending list.

With the lead zero in the V/I converter and R_D trimmed over 32 codes, the model bench gives 72 to 73° at tt, ss and ff for N = 10, 12 and 14 (model-params runs on the revised ring). Fed with the same tt figures, the phase-domain model gives 53.5 to 54.3° when the lead zero is left out, and 19° when the filter resistor is a tenth of its value (about 0.53 MHz of bandwidth). The zero is therefore worth about 19° of margin, but leaving it out still meets the 50° row. A fault caught by the phase_margin row would need the filter resistor and the model bench at three corners, about 20 minutes each, so the circuit fault on the loop's dynamics draws the lead capacitor short instead and is caught in seconds by the vi_ac bench's lead_zero row (-46 % at tt against 8 %).
