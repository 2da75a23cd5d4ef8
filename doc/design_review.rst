Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked as a concrete case, and the plan was changed to fix it. The
last column says whether the test or run that covers the finding exists and was run, or is not
built yet. Runs named here are on schematics at the typical corner unless stated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Hand-over after ±1 of 128 ÷N periods leaves up to 11 MHz of error at N = 14, far outside
       the roughly ±1.5 MHz that the detector loop pulls in without slipping.
     - The divider's count and a 2-bit Gray wrap count are captured in the ring's clock domain at
       each reference edge, so the logic counts ring cycles and hands over within 0.8 MHz.
     - Run: divider bench at tt, ss and ff, 12 ring cycles between every pair of captures at
       600 MHz and 15 at 750 MHz. Not built: lock_time rows (model) and the logic case.
   * - R2
     - serious
     - A 16-cycle ÷N count resolves 31 to 44 MHz, so the band search leaves the target outside
       the chosen band in about a quarter of acquisitions.
     - Ring-cycle counts, and steering that steps the band by one at a window edge, twice at
       most.
     - Not built: logic bench cases with the target at a band edge and outside every band.
   * - R3
     - serious
     - Trim through R trips a comparator on the I·R step, and its counts are too coarse.
     - Preset switches drive vctrl and C1 to ladder taps 60 mV either side of mid-window, with
       128-cycle ring counts at each.
     - Run: filter bench (tap settling, leakage, injection) and window bench (taps 119.8 mV
       apart at tt). Not built: bandwidth and phase-margin rows (model), logic trim case.
   * - R4
     - serious
     - R_D·C_S spans 1.83× from ss to ff, more than the 1.67× that k = 0.3 to 0.5 allows.
     - rccal, a replica res_high_po·MIM timer, sets the C_S corner step cs[1:0].
     - Run: rccal bench, τ = 0.815 µs at tt (1.090 at ss, 0.609 at ff); detector bench k at every
       rd code with cs chosen per corner, 0.392 to 0.437 at tt.
   * - R5
     - serious
     - Bandwidth after trim falls to 1.4 to 1.5 MHz at the low edge.
     - Local slope over ±60 mV, ring-cycle counts, bandwidth centred at 2.2 MHz.
     - Not built: bandwidth and phase-margin rows (model), N = 10, 12, 14.
   * - R6
     - serious
     - A 1 % mirror mismatch at 2 µA branches gives about 100 ps of static phase offset.
     - V/I output branches of 0.2 to 0.3 µA with long-channel mirrors, at most 3 nA σ at the
       filter node including switch leakage.
     - Run: V/I bench with inputs shorted at the detector's common mode, -0.024 nA at tt and
       -0.117 nA at ss (no mismatch); filter bench leakage 1.8 pA at tt, 45 pA at ss. Not run:
       phase_offset with 30 mismatch samples.
   * - R7
     - moderate
     - Spur mechanisms all land at 50 MHz offset and add in amplitude.
     - Supply coupling cut to -45 dBc, budget summed in amplitude.
     - Run: spur_dbc of the loop bench at tt.
   * - R8
     - moderate
     - A separate agreement bench would run a second transistor loop, about 30 minutes in series.
     - One transistor run per corner gives every loop figure; a 200 ns slice is timed first.
     - Run: loop bench at tt with its slice timing in the README. Not built: step_error_pct.
   * - R9
     - moderate
     - A mid-window preset can start half a band from lock, so 4 µs ends unlocked.
     - The loop bench presets band, codes, C1 and C2 from the ring measured at that corner,
       within ±2 mV, with a quarter-period phase error.
     - Run: loop bench at tt.
   * - R10
     - moderate
     - K_PD moves with T_P and device drive, which the trim cannot see.
     - Switched tail current from the bias, so K_PD follows I_T·R_D/N.
     - Run: detector bench K_PD 0.225, 0.248 and 0.209 V/rad at tt, ss and ff.
   * - R11
     - moderate
     - The vctrl window misses cycle slips and a wrong harmonic.
     - A confirming 128-cycle count after hand-over and every 4096 reference cycles.
     - Not built: logic bench cases.
   * - R12
     - moderate
     - A four-stage pseudo-differential ring can hold a latched common-mode state.
     - Cross-coupling sized to make that state unstable; every ring run starts from it.
     - Run: ring bench at tt, ss and ff and every ring measurement of the loop bench start from
       the latched state and oscillate.
   * - R13
     - moderate
     - Cold start can deadlock when ref_clk depends on a bias that the sequencer enables.
     - Unbiased CMOS reference buffer; en is a pin.
     - Built: pulsegen has no bias input and en is a pin of cspll. Not built: logic cold-start
       case and lock_time.
   * - R14
     - moderate
     - The TSPC divider's state leaks away while disabled, and a counter without reset carries X
       into the logic.
     - Static reset while disabled, self-starting sequence, asynchronous reset on every logic
       register.
     - Run: divider bench reset_ok and random_start_ok at tt, ss and ff. Not built: logic_reset.
   * - R15
     - moderate
     - The detector output sits 0.08 to 0.45 V below vdd, which an NMOS pair with a PMOS mirror
       cannot accept.
     - V/I input accepts vdd-0.5 V to vdd.
     - Run: V/I bench at vdd-0.15 and vdd-0.45 V common mode, tt and ss.
   * - R16
     - minor
     - Power without the pass device's drop is low by 0.5 mW, and the ring's jitter share needs
       an oscillator FoM near 155 dB.
     - Power budget restated at about 4 mW, ring FoM stated in the jitter budget.
     - Run: power_mw of the loop bench at tt. Not built: noise bench.

Second review
-------------

A second reading of the plan and the specification gave five more cases. Nothing was simulated
for them at the time. The project's pending list carries each one that is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - serious
     - No bench runs the acquisition circuits (divider, capture, rccal, presets, window
       comparators) as transistors at every corner, so each row can pass on a part that never
       acquires.
     - An acquisition bench on transistors at each corner at the highest searched frequency,
       whose counts feed the model and fail on a wrong count.
     - Run: divider bench at 750 MHz at tt, ss and ff, rccal, window and filter benches at tt,
       ss and ff. Not built: the acquisition bench at every corner that feeds the model.
   * - S2
     - serious
     - The preset ladder is too high in impedance to charge C1 within the trim's time, so the
       counts see less than the 120 mV step and R_D is set high.
     - A low-impedance tap driver powered only during acquisition, its output resistance and C1
       in the model, and settling time in the trim budget.
     - Run: filter bench, a 60 mV tap step settles to 2 mV in 12.6 µs at tt (13.8 at ss), which
       confirms the case. Open.
   * - S3
     - moderate
     - The window taps follow vdd, so a loop locked at 1.71 V flags loss of lock when the supply
       drifts to 1.89 V although vctrl has not moved.
     - Narrower taps for acquisition than for loss of lock, separated by the drift of vctrl and
       the taps; model cases that lock at one extreme and drift to the other.
     - Window bench trip points move from 0.904 V (ss) to 0.999 V (ff) on the low side, which
       shows the drift. Open; not built in the logic or the model.
   * - S4
     - serious
     - A constant-gm tail current makes I_T·R_D follow temperature well beyond the ±12 % budget,
       so bandwidth and phase margin leave their rows at the hot and cold ends.
     - I_T from a reference voltage across a res_high_po resistor that matches R_D.
     - Bias bench: i_cspd 3.84 µA at ss and -40 °C against 7.04 µA at ff and 125 °C (crossing
       runs outside the signed-off corners). Open.
   * - S5
     - serious
     - With a 10 MHz reference the ring runs at 600 MHz, 60 mod 48 = 12 ring cycles a reference
       period, and acquisition reports lock on the 60th harmonic.
     - Report failure when the RC timer's count lies outside its resistor and capacitor spread;
       a 10 MHz case in the logic bench.
     - Not built: logic and its bench.
