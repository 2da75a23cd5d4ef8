Crossing runs
=============

Written by ``make crossings`` (scripts/crossings.py) from the block benches of benches/crossings.toml on the schematics. Each figure is the last value a bench printed under that name; a bench that failed to run is marked so.

- corners: signoff sim exit code 0
- slow_cold samples: signoff sim exit code 0

buffer
------

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - delay_ps
     - 525.6
     - 358.6
     - 466.8
     - 308.9
   * - duty_pct
     - 49.54
     - 50.74
     - 50.99
     - 50.5
   * - f_mhz
     - 600
     - 600
     - 600
     - 600
   * - power_mw
     - 0.5273
     - 0.5722
     - 0.5422
     - 0.694

ring_vctrl
----------

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - band_600
     - 2
     - 6
     - 2
     - 10
   * - f_600_mhz
     - 600
     - 600.2
     - 600
     - 600
   * - i_ldo_ma
     - 0.04537
     - 0.04547
     - 0.04482
     - 0.04735
   * - i_ring_ma
     - 0.6827
     - 1.116
     - 0.7706
     - 1.581
   * - kvco_mhz_per_v
     - 1617
     - 942.2
     - 1059
     - 993.7
   * - p_ring_mw
     - 0.7466
     - 1.199
     - 0.8442
     - 1.905
   * - step_overshoot_pct
     - 3.3
     - 2.401
     - 3.925
     - 2.676
   * - step_rise_ns
     - 4.839
     - 6.79
     - 5.862
     - 5.074
   * - vreg_error_mv
     - -0.1515
     - 4.261
     - 2.627
     - -0.7416
   * - vreg_ripple_mv
     - 2.087
     - 2.45
     - 3.094
     - 3.837

detector
--------

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - cs_code
     - 1
     - 5
     - 5
     - 1
   * - i_cspd_ua
     - 26.28
     - 33.77
     - 34.96
     - 28
   * - i_pulsegen_ua
     - 74.07
     - 137.2
     - 93.56
     - 126
   * - i_tail_ua
     - 21.58
     - 25.45
     - 25.83
     - 23.13
   * - i_vi_ua
     - 5.16
     - 9.027
     - 9.491
     - 5.099
   * - itrd_v
     - 4.516
     - 4.479
     - 4.407
     - 4.996
   * - k
     - 0.4443 0.4541 0.4609 0.4635 0.4702 0.47 0.469 0.4661 0.4637 0.4618 0.4593 0.4554 0.4543 0.4501 0.4458 0.4409 0.4481 0.4453 0.4422 0.4383 0.4362 0.4321 0.4279 0.4232 0.4189 0.415 0.411 0.4067 0.4036 0.3994 0.3952 0.3908
     - 0.3715 0.3815 0.3896 0.3943 0.4035 0.4059 0.4077 0.4078 0.4073 0.408 0.4084 0.4074 0.4095 0.408 0.4065 0.4043 0.4077 0.4071 0.4063 0.4046 0.4052 0.4032 0.4013 0.3988 0.3963 0.3944 0.3925 0.3901 0.3892 0.3868 0.3844 0.3817
     - 0.395 0.4056 0.4141 0.419 0.4286 0.4311 0.4329 0.433 0.4322 0.4329 0.4332 0.4322 0.4342 0.4326 0.4309 0.4284 0.4304 0.4299 0.429 0.4273 0.4278 0.4257 0.4236 0.421 0.4181 0.416 0.4139 0.4113 0.4103 0.4077 0.4051 0.4022
     - 0.4311 0.4411 0.448 0.4511 0.4581 0.4583 0.4576 0.4552 0.4525 0.451 0.4489 0.4455 0.4447 0.4409 0.437 0.4324 0.4387 0.4363 0.4335 0.4299 0.4281 0.4243 0.4204 0.4161 0.4118 0.4082 0.4045 0.4005 0.3976 0.3936 0.3897 0.3856
   * - kpd_n10
     - 0.1318
     - 0.1285
     - 0.1307
     - 0.146
   * - kpd_n12
     - 0.1142
     - 0.1078
     - 0.1093
     - 0.1199
   * - kpd_n14
     - 0.09791
     - 0.09349
     - 0.09573
     - 0.1056
   * - kpd_v_per_rad
     - 0.1142
     - 0.1078
     - 0.1093
     - 0.1199
   * - offset_ps
     - -7.397
     - -2.719
     - -8.818
     - 0.7961
   * - pole_hz
     - 3.773e+06
     - 3.403e+06
     - 3.607e+06
     - 3.695e+06
   * - rc_count
     - 50
     - 34
     - 33
     - 52
   * - t_done
     - 1.197e-06
     - 8.624e-07
     - 8.418e-07
     - 1.231e-06
   * - t_start
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2e-07
   * - tau_d_ns
     - 42.18
     - 46.77
     - 44.12
     - 43.07
   * - tp_n10_ns
     - 1.008
     - 1.021
     - 1.007
     - 1.03
   * - tp_n14_ns
     - 0.7054
     - 0.7232
     - 0.7091
     - 0.7283
   * - tp_ns
     - 0.8357
     - 0.8495
     - 0.842
     - 0.8468
   * - tpf
     - 3.999e-09 2.238e-07 2.238e-07 4.22e-09 1.64e-07 1.64e-07 3.858e-09 1.637e-07 1.637e-07 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09 3.856e-09
     - 3.655e-09 2.236e-07 2.236e-07 3.856e-09 1.638e-07 1.638e-07 3.521e-09 1.634e-07 1.634e-07 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09 3.533e-09
     - 3.895e-09 2.238e-07 2.238e-07 4.102e-09 1.64e-07 1.64e-07 3.738e-09 1.636e-07 1.636e-07 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09 3.777e-09
     - 3.586e-09 2.235e-07 2.235e-07 3.802e-09 1.637e-07 1.637e-07 3.447e-09 1.634e-07 1.634e-07 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09 3.453e-09
   * - tpr
     - 3.016e-09 2.23e-07 2.23e-07 3.056e-09 1.63e-07 1.63e-07 3e-09 1.63e-07 1.63e-07
     - 2.735e-09 2.227e-07 2.227e-07 2.767e-09 1.628e-07 1.628e-07 2.718e-09 1.627e-07 1.627e-07
     - 2.939e-09 2.229e-07 2.229e-07 2.978e-09 1.63e-07 1.63e-07 2.908e-09 1.629e-07 1.629e-07
     - 2.666e-09 2.227e-07 2.227e-07 2.703e-09 1.627e-07 1.627e-07 2.645e-09 1.626e-07 1.626e-07
   * - tr1
     - 1.13e-08 1.078e-08 1.018e-08 1.105e-08 1.045e-08 1.051e-08 1.191e-08 1.061e-08 1.216e-08 1.004e-08 1.104e-08 1.027e-08 1.11e-08
     - 1.06e-08 1.109e-08 1.159e-08 1.042e-08 1.112e-08 1.069e-08 1.111e-08 1.153e-08 1.012e-08 1.13e-08 1.105e-08 1.049e-08 1.007e-08 1.104e-08
     - 1.02e-08 1.049e-08 1.155e-08 1.122e-08 1.012e-08 1.108e-08 1.166e-08 1.104e-08 1.2e-08 1.022e-08 1.052e-08 1.017e-08
     - 1.047e-08 1.16e-08 1.047e-08 1.118e-08 1.014e-08 1.201e-08 1.149e-08 1.077e-08 1.005e-08 1.116e-08 1.039e-08 1.097e-08 1.029e-08
   * - tr2
     - 1.363e-08 1.222e-08 1.181e-08 1.284e-08 1.241e-08 1.218e-08 1.387e-08 1.277e-08 1.449e-08 1.206e-08 1.232e-08 1.181e-08 1.253e-08
     - 1.218e-08 1.275e-08 1.332e-08 1.225e-08 1.279e-08 1.258e-08 1.308e-08 1.358e-08 1.229e-08 1.33e-08 1.249e-08 1.185e-08 1.156e-08 1.247e-08
     - 1.225e-08 1.223e-08 1.318e-08 1.304e-08 1.179e-08 1.291e-08 1.36e-08 1.322e-08 1.399e-08 1.165e-08 1.182e-08 1.16e-08
     - 1.175e-08 1.324e-08 1.22e-08 1.299e-08 1.181e-08 1.401e-08 1.341e-08 1.29e-08 1.206e-08 1.253e-08 1.185e-08 1.249e-08 1.172e-08
   * - trl
     - 2.301e-08 2.381e-08 2.314e-08 2.363e-08 2.393e-08 2.384e-08 2.378e-08 2.357e-08 2.394e-08 2.205e-08 2.387e-08 2.38e-08 2.393e-08
     - 2.329e-08 2.273e-08 2.375e-08 2.322e-08 2.279e-08 2.393e-08 2.292e-08 2.38e-08 2.312e-08 2.33e-08 2.397e-08 2.273e-08 2.351e-08 2.389e-08
     - 2.253e-08 2.267e-08 2.3e-08 2.218e-08 2.345e-08 2.398e-08 2.336e-08 2.196e-08 2.4e-08 2.313e-08 2.358e-08 2.303e-08
     - 2.323e-08 2.307e-08 2.258e-08 2.391e-08 2.348e-08 2.204e-08 2.298e-08 2.353e-08 2.205e-08 2.345e-08 2.35e-08 2.308e-08 2.315e-08
   * - tx
     - 2.853e-09 2.235e-07 2.234e-07 3.186e-09 1.636e-07 1.635e-07 4.043e-09 1.634e-07 1.633e-07
     - 2.85e-09 2.232e-07 2.231e-07 3.183e-09 1.633e-07 1.633e-07 2.611e-09 1.631e-07 1.631e-07
     - 2.85e-09 2.234e-07 2.233e-07 3.183e-09 1.635e-07 1.634e-07 4.04e-09 1.633e-07 1.632e-07
     - 2.853e-09 2.231e-07 2.231e-07 3.186e-09 1.633e-07 1.632e-07 2.614e-09 1.63e-07 1.63e-07
   * - vd1
     - 0.02164 0.02295 0.02421 0.02539 0.02664 0.02774 0.02882 0.02982 0.03084 0.03185 0.03283 0.03374 0.03472 0.03559 0.03644 0.03723 0.03866 0.03956 0.04043 0.04124 0.04211 0.04288 0.04363 0.04433 0.04504 0.04576 0.04645 0.0471 0.04781 0.04843 0.04904 0.04961
     - 0.01841 0.01954 0.02065 0.0217 0.02284 0.02384 0.02482 0.02575 0.02664 0.02759 0.02851 0.02938 0.03034 0.03118 0.03201 0.0328 0.03363 0.03449 0.03533 0.03613 0.037 0.03777 0.03853 0.03925 0.03994 0.04068 0.0414 0.04208 0.04283 0.0435 0.04415 0.04477
     - 0.01901 0.02023 0.02141 0.02253 0.02375 0.02483 0.02589 0.02689 0.02786 0.02888 0.02987 0.03082 0.03186 0.03277 0.03367 0.03452 0.03542 0.03636 0.03728 0.03815 0.03911 0.03995 0.04078 0.04156 0.04233 0.04313 0.04392 0.04467 0.04549 0.04622 0.04694 0.04762
     - 0.02225 0.0236 0.02491 0.02613 0.02744 0.02858 0.0297 0.03074 0.03178 0.03283 0.03385 0.0348 0.03584 0.03675 0.03763 0.03846 0.03989 0.04083 0.04174 0.04259 0.04351 0.04432 0.0451 0.04584 0.04657 0.04732 0.04805 0.04874 0.04949 0.05014 0.05079 0.05139
   * - vd2
     - 0.01361 0.01429 0.01497 0.01565 0.01631 0.01699 0.01766 0.01833 0.01901 0.01967 0.02033 0.02097 0.02161 0.02225 0.02288 0.0235 0.02422 0.02485 0.02548 0.0261 0.02671 0.02732 0.02792 0.0285 0.02909 0.02968 0.03025 0.03081 0.03138 0.03193 0.03247 0.033
     - 0.01249 0.01312 0.01375 0.01437 0.01498 0.0156 0.01621 0.01682 0.01741 0.01801 0.01861 0.0192 0.01978 0.02036 0.02094 0.0215 0.02197 0.02255 0.02312 0.02368 0.02424 0.02479 0.02534 0.02588 0.02641 0.02694 0.02748 0.028 0.02852 0.02904 0.02955 0.03005
     - 0.01259 0.01324 0.0139 0.01455 0.01518 0.01583 0.01647 0.01711 0.01774 0.01838 0.01901 0.01963 0.02024 0.02086 0.02147 0.02207 0.0226 0.02321 0.02382 0.02442 0.02502 0.02561 0.0262 0.02678 0.02736 0.02793 0.02851 0.02907 0.02964 0.0302 0.03075 0.03129
     - 0.01418 0.01489 0.0156 0.01631 0.017 0.01771 0.01842 0.01911 0.01981 0.0205 0.02118 0.02186 0.02253 0.02319 0.02384 0.02449 0.02523 0.02589 0.02654 0.02718 0.02783 0.02845 0.02908 0.02969 0.0303 0.0309 0.0315 0.03208 0.03267 0.03324 0.03381 0.03436

vi
--

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - gvi_cm_high_ua_per_v
     - 0.9566
     - 0.9798
     - 1.087
     - 0.8979
   * - gvi_cm_low_ua_per_v
     - 0.9403
     - 1.021
     - 1.077
     - 0.8898
   * - gvi_ua_per_v
     - 0.9528
     - 1.026
     - 1.088
     - 0.8987
   * - i_dn_ua
     - 4.011
     - 4.009
     - 4.007
     - 4.022
   * - i_error_cm_high_na
     - -0.3391
     - -0.5979
     - -1.278
     - -0.04656
   * - i_error_cm_low_na
     - 1.456
     - -0.7463
     - -0.9089
     - 0.009292
   * - i_error_na
     - 0.1153
     - -0.8698
     - -1.228
     - -0.03254
   * - i_error_out_high_na
     - -0.524
     - -5.748
     - -6.104
     - -1.577
   * - i_error_out_low_na
     - 0.4358
     - -0.732
     - -0.9673
     - 0.0113
   * - i_off_na
     - -0.0007354
     - 0.09962
     - 0.1056
     - -0.000813
   * - i_supply_ua
     - 6.63
     - 6.69
     - 6.458
     - 6.964
   * - i_up_ua
     - 3.763
     - 4.058
     - 3.879
     - 4.004
   * - power_uw
     - 14.76
     - 14.86
     - 14.46
     - 16.94

rccal
-----

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - i_count_ua
     - 10.5
     - 11.22
     - 11.12
     - 11.32
   * - i_idle_na
     - 0.01616
     - 505.1
     - 18.08
     - 0.178
   * - rc_cycles
     - 49.76
     - 33.26
     - 32.26
     - 51.47
   * - rc_nominal_us
     - 0.9784
     - 0.6492
     - 0.6291
     - 1.01
   * - t_done
     - 1.495e-06
     - 1.165e-06
     - 1.145e-06
     - 1.529e-06
   * - t_start
     - 5.001e-07
     - 5.001e-07
     - 5.001e-07
     - 5e-07
   * - tau_us
     - 0.9951
     - 0.6651
     - 0.6451
     - 1.029

divider
-------

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - div_ratio
     - 12
     - 12
     - 12
     - 12
   * - div_ratio_750
     - 12
     - 12
     - 12
     - 12
   * - i_off_na
     - 0.2555
     - 4286
     - 200.6
     - 1.638
   * - i_run_ua
     - 170
     - 194.3
     - 184.5
     - 194
   * - random_start_ok
     - 1
     - 1
     - 1
     - 1
   * - reset_ok
     - 1
     - 1
     - 1
     - 1
   * - ring_cycles_1
     - 12
     - 12
     - 12
     - 12
   * - ring_cycles_2
     - 12
     - 12
     - 12
     - 12
   * - ring_cycles_3
     - 12
     - 12
     - 12
     - 12
   * - ring_cycles_4
     - 12
     - 12
     - 12
     - 12
   * - ring_cycles_5
     - 12
     - 12
     - 12
     - 12
   * - ring_cycles_750_1
     - 15
     - 15
     - 15
     - 15
   * - ring_cycles_750_2
     - 15
     - 15
     - 15
     - 15
   * - ring_cycles_750_3
     - 15
     - 15
     - 15
     - 15
   * - ring_cycles_750_4
     - 15
     - 15
     - 15
     - 15
   * - state_1
     - 25
     - 24
     - 25
     - 24
   * - state_2
     - 57
     - 56
     - 57
     - 56
   * - state_3
     - 41
     - 40
     - 41
     - 40
   * - state_4
     - 9
     - 8
     - 9
     - 8
   * - state_5
     - 25
     - 24
     - 25
     - 24
   * - state_6
     - 57
     - 56
     - 57
     - 56

bias
----

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - compliance_pct
     - 0.1214 0.1214
     - 0.09836 0.09836
     - 0.08948 0.08948
     - 0.1038 0.1038
   * - i_cspd_ua
     - 3.844
     - 6.94
     - 7.964
     - 3.522
   * - i_ldo_ua
     - 7.686
     - 13.88
     - 15.92
     - 7.043
   * - i_off_na
     - 0.07368
     - 1.658
     - 1.287
     - 0.08529
   * - i_pg_ua
     - 1.538
     - 2.777
     - 3.186
     - 1.409
   * - i_pre_ua
     - 1.538
     - 2.777
     - 3.186
     - 1.409
   * - i_rc_ua
     - 0.7689
     - 1.388
     - 1.593
     - 0.7045
   * - i_supply_ua
     - 23.07
     - 41.32
     - 46.96
     - 21.72
   * - i_vi_ua
     - 1.538
     - 2.777
     - 3.186
     - 1.409
   * - i_win_ua
     - 1.538
     - 2.777
     - 3.186
     - 1.409
   * - start_ns
     - 280.8
     - 243.4
     - 263.8
     - 234.8
   * - t_en
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07

window
------

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - decision_hi_ns
     - 22.31
     - 38.42
     - 31.9
     - 24.96
   * - decision_lo_ns
     - 24.02
     - 40.02
     - 30.76
     - 18.1
   * - hysteresis_mv
     - 15.96
     - 12.04
     - 18.24
     - 18.35
   * - i_supply_ua
     - 20.48
     - 24.39
     - 24.37
     - 22.11
   * - narrow_hi_ratio
     - 0.6928
     - 0.6978
     - 0.6936
     - 0.693
   * - narrow_hi_release_v
     - 1.169 1.169
     - 1.181 1.181
     - 1.17 1.17
     - 1.292 1.292
   * - narrow_hi_v
     - 1.185 1.185
     - 1.193 1.193
     - 1.186 1.186
     - 1.31 1.31
   * - narrow_lo_ratio
     - 0.5673
     - 0.5625
     - 0.5665
     - 0.5672
   * - narrow_lo_release_v
     - 0.9855 0.9855
     - 0.9739 0.9739
     - 0.986 0.986
     - 1.09 1.09
   * - narrow_lo_v
     - 0.97 0.97
     - 0.9619 0.9619
     - 0.9687 0.9687
     - 1.072 1.072
   * - t_hi
     - 1.023e-06
     - 1.039e-06
     - 1.032e-06
     - 1.025e-06
   * - t_lo
     - 3.025e-06
     - 3.041e-06
     - 3.031e-06
     - 3.019e-06
   * - tap_hi_v
     - 1.151 1.151
     - 1.151 1.151
     - 1.151 1.151
     - 1.273 1.273
   * - tap_lo_v
     - 1.037 1.037
     - 1.038 1.038
     - 1.038 1.038
     - 1.147 1.147
   * - tap_mid_v
     - 1.094 1.094
     - 1.095 1.095
     - 1.095 1.095
     - 1.21 1.21
   * - trim_span_mv
     - 114
     - 113.7
     - 113.7
     - 126
   * - wide_hi_ratio
     - 0.8724
     - 0.8775
     - 0.8731
     - 0.8724
   * - wide_hi_release_v
     - 1.48 1.48
     - 1.49 1.49
     - 1.479 1.479
     - 1.634 1.634
   * - wide_hi_v
     - 1.492 1.492
     - 1.501 1.501
     - 1.493 1.493
     - 1.649 1.649
   * - wide_lo_ratio
     - 0.4169
     - 0.4128
     - 0.4161
     - 0.4169
   * - wide_lo_release_v
     - 0.7289 0.7289
     - 0.7177 0.7177
     - 0.7298 0.7298
     - 0.8063 0.8063
   * - wide_lo_v
     - 0.713 0.713
     - 0.7059 0.7059
     - 0.7115 0.7115
     - 0.788 0.788
   * - window_order_ok
     - 1
     - 1
     - 1
     - 1

lpf
---

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - c1_after
     - 1.094
     - 1.097
     - 1.096
     - 1.211
   * - i_leak_hi_pa
     - 0.7525
     - 47.66
     - 30.55
     - 0.8317
   * - i_leak_lo_pa
     - -8.482
     - -27.23
     - -10.9
     - -9.377
   * - i_leak_pa
     - 8.482
     - 47.66
     - 30.55
     - 9.377
   * - i_off_na
     - 0.1882
     - 15.5
     - 12.04
     - 0.2262
   * - i_on_ua
     - 270.9
     - 517.1
     - 571.9
     - 266.9
   * - offset_mv
     - -0.664
     - -0.073
     - -0.662
     - -0.123
   * - release_mv
     - 0.479
     - 2.794
     - 1.846
     - 1.592
   * - s_hi
     - 6.338e-06
     - 6.201e-06
     - 6.189e-06
     - 6.346e-06
   * - s_hi_v
     - 6.343e-06
     - 6.203e-06
     - 6.191e-06
     - 6.349e-06
   * - s_lo
     - 4.244e-06
     - 4.171e-06
     - 4.162e-06
     - 4.285e-06
   * - s_lo_v
     - 4.252e-06
     - 4.173e-06
     - 4.165e-06
     - 4.289e-06
   * - s_mid
     - 8.269e-06
     - 8.168e-06
     - 8.158e-06
     - 8.283e-06
   * - s_mid_v
     - 8.275e-06
     - 8.17e-06
     - 8.161e-06
     - 8.286e-06
   * - s_start
     - 1.468e-06
     - 1.274e-06
     - 1.253e-06
     - 1.563e-06
   * - settle_hi_us
     - 0.3434
     - 0.2028
     - 0.191
     - 0.3491
   * - settle_lo_us
     - 0.2517
     - 0.1731
     - 0.1646
     - 0.2888
   * - settle_mid_us
     - 0.2754
     - 0.1702
     - 0.1606
     - 0.2861
   * - settle_start_us
     - 0.4679
     - 0.2739
     - 0.2535
     - 0.5626
   * - settle_us
     - 0.3434
     - 0.2028
     - 0.191
     - 0.3491
   * - t_hi
     - 1.151
     - 1.151
     - 1.151
     - 1.273
   * - t_lo
     - 1.037
     - 1.038
     - 1.038
     - 1.147
   * - t_mid
     - 1.094
     - 1.095
     - 1.095
     - 1.21
   * - tap_step_mv
     - 114
     - 113.7
     - 113.7
     - 126
   * - trim_step_error_pct
     - -0.2771
     - -0.5513
     - -0.5838
     - -0.2388
   * - trim_step_mv
     - 113.7
     - 113.1
     - 113.1
     - 125.7
   * - v_hi
     - 1.151
     - 1.151
     - 1.15
     - 1.272
   * - v_lo
     - 1.037
     - 1.038
     - 1.037
     - 1.147
   * - v_mid
     - 1.094
     - 1.095
     - 1.094
     - 1.209
   * - v_mid2
     - 1.094
     - 1.095
     - 1.094
     - 1.209

Buffer, 30 mismatch samples at slow_cold
-----------------------------------------

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | output duty cycle at 3 sigma mismatch into 200 fF (transistors, buffer bench) | at least 46, at most 54 | 47.585 | % | slow_cold, 3sigma of 30 samples | 47.585 | 51.627 | met on the schematic |
