# cspd: tail node charge shifts the lock point

With the pair steered at its drains and the tail current running without a break, the detector bench first locked 66 ps after the centre of p (tt, N = 12, rd = 12, 20 uA tail). The tail node follows the higher of the two gates, so it falls by about 0.4 V as the leading gate swings down to the crossing and rises again as the following gate swings up. The tail capacitance (pair sources, the tail source's drain and wiring) is charged through whichever device is on, so the charge it gives up before the crossing is missing from the leading side and the charge it takes back afterwards is added to the following side. At 20 uA, about 2 fC of that transfer is worth 50 ps. Near the crossing the tail could not follow the gates at all, and both devices briefly carried almost no current.

The tail source was made narrow and short (w = 2 um, l = 0.5 um instead of w = 16 um, l = 1 um), which brought the offset to 45 ps. Two lvt devices with gate on gp (gn) and both diffusions on dp (dn), off at every corner, now add gate-drain capacitance that couples the same charge the other way while the drain is connected to vs_p (vs_n). With them the detector bench locks 1.1 ps after the centre of p at tt, 12.6 ps before it at ss and 1.5 ps before it at ff (the ss run has the present pulse generator's 1.24 ns window). Both the error and its cancellation scale with the ring amplitude and with 1/I_T, so the cancellation holds across N and corners.
