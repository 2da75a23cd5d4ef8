# vi: slow bias settling from the large unit gates

The matched nmos and pmos units put about 25 pF on the nmos gate line and about 20 pF on the pmos gate line pf. In the first design both lines were diode nodes: the 2 uA from the bias block charged the nmos line through the ibias diode, and pf followed through the pmos reference diode with a time constant of about 3.4 us (6.7 uS against 23 pF). A start-up lifted ibias below about 0.75 V and pulled pf down while it was high, then let go. The error at out still needed 18 to 30 us after the bias arrived to fall below 3 nA (vi_start bench at tt, ss and ff, schematic), well past the earliest hand-over about 13 us after en.

The units cannot be shortened without losing their matching, and a unit's own lag limits how fast any loop through it can be: a pmos unit's transadmittance lags by about 12 degrees at 100 kHz and 37 degrees at 316 kHz (one unit at 0.3 uA, tt, scratch AC run). Forcing both lines to their final voltages for 1 us and then releasing them still left 117 nA, because the units' inner nodes were not yet settled; held for 2 us, the error was within 1.5 nA (scratch runs with ideal sources at tt).

Both lines are now driven at low impedance for good:

- The ibias diode sits alone on its node and settles within the bias block's start-up. A unity-gain buffer (9 uA) drives the nmos gate line ng from it. Its offset of about 4 mV moves every unit alike and does not unbalance out.
- The pmos reference diode is closed through an lvt follower, so pf settles with a loop of about 250 kHz crossover and 57 to 65 degrees of margin at tt, ss and ff (scratch loop-gain runs). Its 4.4 pF compensation capacitor returns to ng, so pfd, and with it pf, is lifted to near its working level as ng comes up.
- For about 1.5 us after the bias arrives, a timer (su) adds tail current to the buffer, pulls pf down through an lvt diode that lets go near its working level, and pulls both pmos cascode gate lines down.

settle_us, from en to the last time out is 3 nA away from its final value, is 5.7 us at tt, 7.0 us at ss and 5.6 us at ff (vi_start bench with the bias block, schematic). The supply current of the V/I converter rose from 6.8 uA to 25.5 uA at tt (vi bench), for the buffer and the follower's load.
