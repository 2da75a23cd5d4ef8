# vi: lead zero against the detector's own time constant

The lead_zero row first compared the V/I converter's zero with a replica r*c (45.5 ns at cs code 3, scaled by a res_high_po and MIM replica). The detector's decay is not one fixed product: its fixed load on vs_p and vs_n and on the resistors' own nodes takes a larger share of the pole as R_D grows, so its time constant moves with the rd code.

The vi_ac bench measures it directly. It runs the RC timer as the logic reads it for the corner's cs code, then takes the idle detector (window closed) at that cs code with the V/I converter's input capacitance as load, and finds the -45 degree point of its output impedance at every rd code. A 100 kohm and 460 fF network measured the same way must come within 1 %. Which rd codes the trim chooses depends on N and the band, so every code is taken. The V/I converter's zero is fitted at the corner's cs code three times, at rd codes 12, 16 and 24, and each rd code is judged against the zero of its own range.

## Zero steps on rd4 and rd3

With one zero for all 32 codes the row missed at tt and ss (-10.0, -14.0 and -7.5 % at tt, ss and ff in run A, schematic). The detector's time constant grows by 1.07 (ff) to 1.21 (ss) from its lowest to its highest value over the rd codes, and the growth is steepest at the top codes.

The lead capacitor now steps up by about 5 % when rd4 is high (codes 16 to 31) and by as much again when rd4 and rd3 are both high (codes 24 to 31). A single step on rd4 was worked out first from run A's time constants. It holds all three corners within 8 % only for a step between 7.0 and 9.3 %, and its best worst case is 6.9 % (at 8.2 %). A step built from capacitors moves by several percent of itself between corners (4.6 to 5.4 % for the steps below), which leaves that window no room. The two steps follow the steeper top of the curve.

Each of the four capacitor parts (fixed, cs0, cs1, cs2) has its own two steps, so that a step is nearly the same fraction of the lead capacitor at every cs code. The smallest step is under 1 fF, below the smallest MIM, so the steps are 1.8 um vpp units (0.78 fF each, 6, 1, 2 and 4 units per part). Every step has its own minimum lvt switch to mid, gated by an and of the rd bits and its part's cs bit.

| corner | cs code | zero, rd 0 to 15 / 16 to 23 / 24 to 31 (ns) | steps (%) | error, rd 0 to 15 | 16 to 23 | 24 to 31 | worst (run A) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 45.4 / 47.6 / 49.9 | 4.95, 9.90 | -1.9 to +2.0 % | 0.0 to +3.7 % | -1.1 to +3.8 % | +3.8 % (-10.0) |
| ss | 1 | 46.0 / 48.4 / 50.9 | 5.35, 10.69 | -3.0 to +4.4 % | -2.1 to +3.5 % | -4.5 to +1.9 % | -4.5 % (-14.0) |
| ff | 6 | 45.1 / 47.1 / 49.2 | 4.58, 9.16 | -6.5 to -0.8 % | +0.7 to +2.7 % | +0.9 to +4.3 % | -6.5 % (-7.5) |

The figures come from the vi_ac bench at each corner on this version (schematic). The detector's time constants are those of the previous design within 0.02 ns. The worst code at ff is rd 0, where the detector's time constant is 48.2 ns against 45.4 to 45.9 ns at codes 4 to 15. The steps do not reach it. The steps change the V/I converter's input capacitance, the detector's load in this measurement, by 0.07 fF (32.86 to 32.93 fF at tt), so one load is used for all codes.

## Idle steps

An idle step's plate floats near vss and still loads s1 through its own 0.4 to 0.6 fF of junction and vpp substrate capacitance. In the first build the rd3 step hung behind the rd4 switch, and the steps of the cs parts hung on the parts' switched nodes. The zero at rd code 12 rose by 4.3 % at cs code 3 and by 7.7 % at cs code 0 (tt), and the lead_zero row went to +7.1 %. Two effects added up. The idle plates put their own capacitance on the base. An idle switch between two floating nodes near vss also still conducts, so each step of an idle cs part added about 0.6 fF more, which weighs most at the low cs codes. Trimming each MIM part by its own steps' idle load brought cs code 7 back to within 0.02 % but left cs code 0 5.3 % high.

Each step now floats alone behind its own switch to mid. The idle steps put about 3.2 fF a side on the base, which the fixed MIM part gives up (5.52 to 5.38 um). Each step loses 0.26 to 0.53 fF to its idle load, which the unit counts allow for. The zeros at rd code 12 now match the previous design within 0.03 % at every cs code at tt.

## Other rows of the V/I converter

| row | tt | ss | ff | run A | bench |
|---|---|---|---|---|---|
| lead_zero, replica, every cs code at rd 12 (±8 %) | -0.79 % | -2.29 % | -3.47 % | -0.8, -2.4, -3.4 % | vi_ac |
| vi_compliance, rd code 31 (3 nA) | 0.16 nA | 1.34 nA | 0.08 nA | 0.18, 1.22, 0.09 nA | vi |
| vi_start, rd3 and rd4 high (13 us) | 5.69 us | 6.98 us | 5.63 us | 5.7, 7.0, 5.6 us | vi_start |

The replica comparison stays at rd code 12, where the replica's 45.5 ns holds and both steps are idle, so the steps enter it only through their idle load. Every step switch has a junction on mid that leaks about 12 pA at ss and 125 C in either state, and half of what is drawn from mid reaches out. At ss the output error is 1.32 nA with rd code 0 and 1.34 nA with code 31, against 1.22 nA before the steps. vi_start at ss is 6.98 us with rd3 and rd4 low as well. The vi_start figures were measured on a copy of its bench with rd3 and rd4 tied to vdd, the change that its bench needs for the two new ports. These are schematic figures of this version.

## Cost

The two extra fits of the zero add about 2 % to the vi_ac bench: 86.8 s of CPU before and 88.3 s after at tt, both decks run one after the other on the same loaded machine.

## Loop model

The behavioural loop takes the V/I converter's zero at rd codes 12, 16 and 24 and the detector's pole at rd codes 12, 20 and 28, each from the corner's own block runs, and uses the pair of its rd range (0 to 15, 16 to 23, 24 to 31) in the linear loop and in the transient model, where both time constants step with rd4 and with rd4 and rd3 together. Within a range the model's pole stays at the value of the code it was measured at, while the detector's own time constant still moves across the range, as the spread of the errors within each range in the table above shows.
