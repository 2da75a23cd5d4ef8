# Detector bench: K_PD and the ratios other than 12 left out

No row reads K_PD or T_P from the detector bench, and the model measures its own (model bench, detector block runs at every N). The bench measured them with two 12-window gain runs at N = 12 and two 9-window runs at N = 10 and 14, each from the operating point with the breakpoint train in every window, after a band search at each ratio. In the parent deck's tt schematic run (signoff sim, 1,041 s of CPU) those runs took about 600 s and the band searches at N = 10 and 14 another 150 s. This deck's tt corner run takes 233 s in all.

The corner runs now print only what the rows read and what comes with it at no extra run: offset_ps, k at the 32 rd codes, tp_ns (T_P of the offset run's last window, which sets T_DIS), tau_d_ns and pole_hz at rd 12, i_tail_ua and itrd_v from the operating point, rc_count and cs_code from the RC timer, and the three supply currents over the offset run's last window. kpd_v_per_rad, kpd_n10, kpd_n12, kpd_n14, tp_n10_ns and tp_n14_ns are no longer printed.

The parent deck's last figures at tt (signoff sim of the parent commit, schematic) were kpd_v_per_rad 0.11628 V/rad at N = 12, kpd_n10 0.1400, kpd_n14 0.10096, tp_n10_ns 1.0178 and tp_n14_ns 0.7199. A comparison of the model's K_PD with the transistors at N = 10, 12 and 14 now needs a run of its own.
