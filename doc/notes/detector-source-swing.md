# Detector bench source swing at the regulator gain

With vreg = 9/7·vctrl the ring-shaped source of the detector bench, which swung from 0 to vctrl, would drive the detector pair about 22 % short of the ring's real swing. The band search now measures the mean vreg of its last secant run and scales it to the found vctrl, and the source swings to that.

The first run failed with "&vswing: no such variable". A vector created by let inside the band search belongs to that transient's plot, and the gain runs open new plots. vswing and vreg_gain are now created in the constant plot at the start of the control section, as the other loop scalars are.
