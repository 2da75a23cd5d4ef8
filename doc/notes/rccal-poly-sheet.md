# High-resistance poly lower than planned

The kit's sky130_fd_pr__res_high_po model has a body sheet of about 325 Ω/sq plus one head of 0.4 to 0.7 kΩ, that is about 1 kΩ per µm of length at w = 0.35 µm and 0.47 kΩ per µm at w = 0.69 µm, not the 2 kΩ/sq that the loop numbers assume (that figure belongs to res_xhigh_po). Sized from the higher figure, the first replica came out at 432 kΩ and R·C at 0.86 µs.

The replica's 17 units and the threshold divider's 19 units are now w = 0.69 µm, the detector's R_D width, and l = 48.6 µm, about 23.7 kΩ each. R·C is 0.800 µs at tt (rccal bench).
