# Logic: band step predicted from the trim

With the model parameters of the revised ring, the `band_edge` case of the logic bench locked 32.05 µs after en, beyond the 30 µs limit. The case scales the ring by 1.31 after the band search, so band 6 locks about 13 mV below the narrow window's low edge (1.0195 V at tt). Steering started at mid-window, and one push of 255 cycles (5.1 µs) took vctrl down to 1.012 V before win_lo stepped the band at 16.73 µs. Band 7 has a K_VCO of about 1.38 GHz/V there, while the push gain assumed 1000 MHz/V, so the next pushes overshot. Three pushes and two 128-cycle counts followed, and track rose only at 27.45 µs.

The two trim counts already give the ring's line in the searched band, and the logic now uses it in three ways.

- The lock voltage is predicted from the line. When it lies more than NARROW_LOW (17) or NARROW_HIGH (12) sixteenths of the tap span from mid-window, the band is stepped before any push. The two values lie between the window ladder's ratios (16.9 and 11.6) and the trip points of the model parameters at every corner (17.3 to 17.7 and 12.5 to 12.8). A lock voltage predicted just inside an edge steps the band without need, which leaves it further inside the window. No step past band 0 or band 15 is predicted, so the window flags still give failure codes 3 and 4.
- Steering starts from the preset tap nearest the predicted lock voltage, and that tap's trim count stands for the first steering count. The preset moves vctrl by 60 mV in about 0.3 µs, where steering takes 2.2 µs.
- The push gain starts at STEER_GAIN·307.2/dC instead of STEER_GAIN, so pushes follow the measured K_VCO. A band step scales the gain by Cb/Ca, as it scales rd.

In the `band_edge` case, band 7 is now taken at 10.83 µs, from tap low. One push of 114 cycles, one of 9 cycles and one of 2 cycles follow, and the loop locks 26.19 µs after en. The table compares whole logic bench runs before and after the change (model with the co-simulated logic, tt parameters unless the case names another corner). Every one of the 21 cases passes after it.

| case | before | after |
|---|---|---|
| band_edge | 32.05 µs | 26.19 µs |
| lock_n12_tt | 22.33 µs | 19.55 µs |
| lock_n10_ff (lock voltage 104 mV below mid-window) | 27.67 µs | 23.97 µs |
| lock_n14_ff | 21.81 µs | 19.01 µs |
