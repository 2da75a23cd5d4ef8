# Model bench: ring runs started in the running mode

Started from the latched common-mode state, the ring took 4 to 9 ns to leave the latch, and its first cycles drew up to 60 % more than its running current. The regulator then needed another 20 ns to settle vreg, and at ss a first run of 25 ns was often too short, so the run was repeated at twice the length.

Each ring run now starts with the stage outputs at the levels of the running ring at the instant ph0 rises through mid-swing (0.9 of vreg between the extremes, stages 1 to 3 inverting, an eighth of a period between stages). The ring then oscillates from its first cycle. Held in that state for the starting point, it draws a different current from its running mean (590 µA against 471 µA at ss, band 0, lowest vctrl; 1552 µA against 1530 µA at tt, band 0, highest vctrl). The regulator would then start from the wrong pass-device bias, and at ss its transient moved the period by up to 0.4 % for 20 ns. So a current source ilift on vreg carries the difference in the starting point, set from a first transient point of the same deck, and falls to zero in 0.1 ns. The regulator then starts where the running ring holds it.

The running current needed for ilift hardly depends on the band at one vctrl (657.8, 663.8 and 664.3 µA in bands 0, 8 and 15 at the lowest vctrl, tt, run A's table). It comes from a first pass of the first band at 25 steps a cycle, which also gives that band's periods. The period grows nearly in proportion to the band code (within 3.5 % of a straight line through bands 0 and 15 at tt, ss and ff, lowest and highest vctrl), so bands 0 and 15 run first and the middle bands take their time steps and lengths from that line, 6 % either side.

With ilift the period is within 0.2 % of its end value from the first cycle and within 0.05 % after 5 ns (scratch runs of the ring deck on run A's netlists: ss bands 0, 8 and 15 at the lowest vctrl and band 15 at the highest, tt band 8, ff band 0). A run therefore settles for 6 ns and then holds six of the slowest expected periods, at least five rising crossings, measured as before at 50 steps of the fastest expected period. The two halves of the measured span must agree within 0.1 %, or the run is repeated at twice the length.

Against runs of the same start that settle for 40 ns and measure eight periods, the table differs by -0.02 to -0.09 % in band 0, within 0.02 % in band 8 and within 0.024 % in band 15 at tt, ss and ff with 8 ns of settling and the same time steps. With 6 ns at tt it differs by -0.05 to -0.09 % in band 0, within 0.013 % in band 8 and by +0.05 to +0.07 % in band 15, where the time step was 10 % finer than the reference's. The largest differences are in the bands with open switches, whose capacitor bottom plates are still being pumped (model ring bottom plates note). The time step's own error, -0.21 % at 50 steps a cycle, is unchanged.
