# Inverter receiver too sensitive to mismatch

The first receiver was a pair of inverters, one on each ring output, with cross-coupled nfets on their outputs and tapered inverters after them. It met 49.5 % duty at tt without mismatch, but over 30 mismatch samples at tt (buffer bench, schematic) the duty had a sigma of 1.18 %, so its 3-sigma low edge was 46.03 %, just inside the 46 % limit. The input nfet sets the falling edge of its inverter in a fight with a pfet that is still partly on, because its gate only reaches vreg. A 10 mV threshold shift on that nfet moved the duty by about 0.3 %.

The receiver is now a pfet source-coupled pair with a grounded-gate tail and an nfet mirror load. It switches where the two inputs cross, so an input threshold shift counts only as an offset against the differential slope. The input nfets still load the inputs as the ring's dummies assume. With the final mirror and tail sizes, sigma fell to 0.37 % at tt, giving a 3-sigma range of 48.5 to 50.7 %.
