# Regulator input pair at the bottom of the wide window

With the regulator's gain of 9/7 the bottom of the wide window falls to 0.62 V of vctrl at ff (1.89 V, -40 °C). The first try kept the former nfet_01v8 pair of 4/2 µm, whose gate-source voltage at 20 µA is close to 0.6 V cold, so the tail had nothing left. An nfet_01v8_lvt pair of 8/2 µm still left the tail node at 35 mV at ff and 0.62 V, with the tail deep in triode (scratch runs of the regulator and ring at fixed vctrl).

The pair is now nfet_01v8_lvt, four fingers of 8/1 µm a side, on a tail of eight 8/1 µm fingers (a 2-finger diode, so still four times the bias). The tail node sits at 72 to 78 mV at 0.325·vdd at tt, ss and ff, and the tail is still below saturation there, but vreg/vctrl holds within +0.5 % of 9/7 at that point, and within -0.43 to +0.23 % from mid-window to 0.682·vdd (scratch runs of the regulator and ring in band 0 at fixed vctrl, 40 ns each).

At the slow-cold crossing (ss, 1.71 V, -40 °C) the pair needs more. vreg/vctrl is within +0.7 % of 9/7 down to 0.616 V (0.36·vdd) and +0.15 % at 0.65 V, but at the bottom of the wide window there, 0.556 V, the regulator has lost regulation and vreg sits 14 % high (scratch runs as above). A lock that drifts down to the wide window's bottom at 1.71 V and -40 °C is therefore not held by the regulator in its last 60 mV, and the loop would run into the wide threshold, which flags loss of lock. At fast and hot (ff, 1.71 V, 125 °C) the error at 0.556 V is +2.0 %. This is open.
