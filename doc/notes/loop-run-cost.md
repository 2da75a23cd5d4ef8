# Where the loop bench spends its time

With the 5-bit R_D chain, the replica pulse generator, the new V/I converter and the preset buffer, the whole cspll deck holds 1002 MOSFETs and 6051 circuit equations. `rusage all` on a 30 ns run at tt showed 31 s of loading, 24 s of it subcircuit and parameter expansion, and 18 s of transient for 959 time points, three quarters of that in device evaluation. Loading grows faster than the device count: the deck without the divider's 306 MOSFETs expanded in 15 s. Each of the nine separate runs of the first bench paid the 31 s again.

The bench now drives ngspice as a shared library. The band search and the two trim taps run in one load, with the codes and the preset changed by `alter` between runs and vctrl held at each tap by the preset buffer, as the logic holds it. The band search is one transient whose band pins change at pauses, and each tap starts from the operating point (ring run length note). The alignment run and the lock run share a second load, since the lock starts from the same initial state. A new load is made only when the preset has to be corrected. The lock run closes the loop at the operating point for eight reference edges, steps the reference, pauses at every reference period from 0.6 µs after the step on, and stops once the output edge has moved by no more than 5 ps over the last 0.5 µs, a quarter of the phase row, with 2.5 µs as the limit. Checking every period instead of every 0.1 µs ends the run up to 80 ns sooner on the same rule. The model's blocks are measured on a second core beside it.

Device bypass (`option bypass=1`) cut the transient time by a third and moved the ring frequency of an open-loop run by only 0.1 %, but in the closed loop the locked phase wandered by about 100 ps peak to peak for 2 µs. Bypass holds a device's last evaluation while its terminals move by less than the tolerance, about 1 mV here, which is the scale of the detector's sampled signal. It is not used. A larger time step controlled only by the truncation error put the ring 1 % slow at the default trtol, so the step stays at 1/50 of the VCO period.
