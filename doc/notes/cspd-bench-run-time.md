# cspd: detector bench run time

The first detector bench with the band search took 8 to 12 minutes of CPU at tt. Three causes were found. Each alterparam needs a reset, and each reset reloads the whole deck with the kit's models, about 3 s, which over 54 runs cost about 160 s. The ring-shaped source and the reference kept their edges during the 1.3 us rc timer run, so the timer run took 12,000 time points instead of 2,000. A fixed 15 ps step limit kept the 600 MHz source at 1,300 points per reference period, while a 40 ps limit gave 2 % errors in the window charge and 8 % in the measured gain.

The bench now changes every stimulus with alter and never resets, holds the ring-shaped source and the reference still outside the runs that need them, and limits the step near 10 ps only around the window, with a train of breakpoints from 1.9 to 4.1 ns of each reference period that is switched on for the detector runs. A standalone run of the tt deck takes about 300 s of CPU, of which the detector runs take 170 s, the band search 70 s and the 32 decay runs 55 s.
