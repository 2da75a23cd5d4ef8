# Detector gain read 25 % low from a mis-centred window

A static check of the behavioural detector (ring held at N·50 MHz with a 20 ps phase error, track low, mean of vs_p - vs_n) gave 0.095 V/rad against the 0.127 V/rad the model was scaled to. The window pulse rises over 10 ps, so its centre lies 5 ps after the start of the pulse, while the run placed the ring's zero crossing at the start plus T_P/2. The applied error was therefore 15 ps, not 20 ps, which is exactly the 25 % shortfall.

The reference edge is now taken at the mid-point of its rise, the window centre at that edge plus T_P/2, and the same check reads 0.1270 V/rad against 0.1269 V/rad.
