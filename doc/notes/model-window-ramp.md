# Model bench window ramp stopped short of the wide thresholds

The model bench found the window's trip points by ramping vctrl from mid-window to 0.85 and then 0.43 of vdd. Once the window gained its wide loss-of-lock thresholds at 0.873 and 0.416 of vdd, the wide comparators never tripped and the bench stopped with "the flag never changes" at tt. The ramp now runs to 0.95 and 0.33 of vdd at 50 mV/µs, past both wide thresholds at every supply.
