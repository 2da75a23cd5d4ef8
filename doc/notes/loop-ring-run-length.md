# Length of the loop bench's open-loop ring runs

Before the lock run, the loop bench measures the ring at up to five bands with vctrl held at the mid tap, then at the two trim taps, then once more at the preset. Each of these runs used to start from the operating point and run 45 ns, measuring over the last 25 ns. They now run only as long as the accuracy of what they set asks.

## Accuracy needed

| Run | What it sets | Accuracy needed |
|---|---|---|
| band search | the nearer band to 600 MHz, and the mid point of the chosen band | 0.1 to 0.2 MHz, since the mid point sets the lock voltage of the fit almost alone |
| trim taps | rd from the difference of two 128-cycle counts, and the ends of the quadratic fit | a few counts of 0.39 MHz in the difference, and an error common to both taps |
| alignment | the preset's error against the 0.5 MHz tolerance, and the frequency error the model starts from | as fine as the run allows, see below |

A common error at the two taps cancels in the count difference, and moves the fitted lock voltage by that error times the square of the lock point's distance from the mid tap in tap spacings. The lock points of run A lay 0.07 to 0.35 tap spacings from the mid tap, so a tap error counts for at most an eighth of itself there.

## Settling measured

One run by hand at tt (schematic, run A's netlists, cs 3, vctrl at the mid tap) started at band 6 from the operating point, stepped to band 5 at 50 ns, back to band 6 at 90 ns, and moved the preset to the low tap at 130 ns:

- From the operating point the ring overshoots to 628 MHz at 6 ns and then creeps up with the regulator: 1.5 MHz short of its settled 609.0 MHz at 15 ns, 0.5 MHz at 20 ns, 0.3 MHz at 30 ns and 0.15 MHz at 45 ns.
- After a band change the ring is within 0.2 MHz of its settled frequency 2 ns later, in both directions.
- The reference kicks the ring twice a period. A 10 ns window starting 3 to 5 ns after the band change reads within 0.1 MHz of the 20 ns mean, and a 20 ns window within 0.05 MHz.
- After the preset change vctrl fell only 42 of the 47 mV to the low tap in 130 ns, so a tap cannot be reached by a pause and a change of the preset pins.

## Chosen lengths

The band search runs in one transient from the operating point. The first band is measured over 30 to 40 ns, and every later band is changed at a pause and measured over 10 ns after 4 ns of settling, twice the settling seen. Every trim tap starts from the operating point with the preset at that tap, and is measured over one reference period after 20 ns, within about 0.4 MHz (one count) of its settled frequency at both taps alike. The runs of this version (loop bench, schematic) against run A:

| Corner | Band, mid point | Trim counts | rd | Lock voltage | Alignment error | Band search CPU | Taps CPU |
|---|---|---|---|---|---|---|---|
| tt | 6, 609.10 MHz (608.73) | 1387, 1727 (same) | 9 (9) | 0.8900 V (0.8901) | -0.114 MHz (+0.058) | 82 s (186) | 84 s (102) |
| ss | 1, 622.79 MHz (622.52) | 1429, 1754 (1429, 1755) | 10 (10) | 0.8359 V (0.8359) | +0.083 MHz (+0.083) | 81 s (159) | 87 s (86) |
| ff | 15, 596.33 MHz (596.23) | 1364, 1684 (same) | 11 (11) | 0.9441 V (0.9441) | +0.015 MHz (+0.015) | 104 s (277) | 111 s (128) |

The high tap at ss read 685.53 MHz against 685.65 MHz, 1754.96 against 1755.26 counts, so one count moved at a floor boundary without changing rd. At tt the settled mid point raised the fit's mid by 0.37 MHz while the alignment still starts from the operating point, and the alignment read -0.114 MHz instead of +0.058 MHz, inside its 0.5 MHz.

The alignment run is left at 90 ns, measured over 30 to 90 ns. The model starts from the frequency error it measures, and at ff a start 0.1 MHz off moves the model's tail by about 9 ps, 2 % of the step, so a shorter window would cost step_error accuracy.
