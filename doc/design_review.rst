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
       600 MHz and 15 at 750 MHz; acquisition bench count_error at tt, ss and ff; lock_time
       rows (model bench) and the logic bench's hand-over cases.
   * - R2
     - serious
     - A 16-cycle ÷N count resolves 31 to 44 MHz, so the band search leaves the target outside
       the chosen band in about a quarter of acquisitions.
     - Ring-cycle counts, and steering that steps the band by one at a window edge, twice at
       most.
     - Run: logic bench cases band_edge, band_edge_window and outside_bands.
   * - R3
     - serious
     - Trim through R trips a comparator on the I·R step, and its counts are too coarse.
     - Preset switches drive vctrl and C1 to ladder taps 60 mV either side of mid-window, with
       128-cycle ring counts at each.
     - Run: filter bench (tap settling, leakage, injection) and window bench (taps 119.8 mV
       apart at tt); acquisition bench trim_step_error_pct; bandwidth and phase-margin rows
       (model bench).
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
     - Run: bandwidth and phase-margin rows (model bench), N = 10, 12, 14, at tt, ss and ff.
   * - R6
     - serious
     - A 1 % mirror mismatch at 2 µA branches gives about 100 ps of static phase offset.
     - V/I output branches of 0.2 to 0.3 µA with long-channel mirrors, at most 3 nA σ at the
       filter node including switch leakage.
     - Run: V/I bench with inputs shorted at the detector's common mode, -0.024 nA at tt and
       -0.117 nA at ss (no mismatch); filter bench leakage 1.8 pA at tt, 45 pA at ss;
       phase_offset over 30 mismatch samples of the detector bench, which carries the V/I
       converter, in the sign-off run. The detector bench drives the pair from a trapezoid
       source behind 2 kohm in place of ring stage 1; the offset with ring stage 1 driving the
       detector is not measured by the project. 30 samples of the V/I bench at ff (scratch run)
       give 3.0 nA σ, at the budget, listed in the pending list.
   * - R7
     - moderate
     - Spur mechanisms all land at 50 MHz offset and add in amplitude.
     - Supply coupling cut to -45 dBc, budget summed in amplitude.
     - Run: spur_dbc of the loop bench at tt.
   * - R8
     - moderate
     - A separate agreement bench would run a second transistor loop, about 30 minutes in series.
     - One transistor run per corner gives every loop figure; a 200 ns slice is timed first.
     - Run: loop bench at tt, ss and ff, whose model thread measures the blocks and runs the
       model from the transistors' own start and step: step_error_pct 8.7, 11.9 and 10.5 %
       against the 20 % of model_agreement.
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
     - Run: model bench K_PD at N = 10, 12 and 14 at tt, ss and ff, from the detector's block
       runs (the detector bench measures k and the offset only).
   * - R11
     - moderate
     - The vctrl window misses cycle slips and a wrong harmonic.
     - A confirming 128-cycle count after hand-over and every 4096 reference cycles.
     - Run: logic bench cases frequency_step and wrong_harmonic.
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
     - Built: the reference buffer of pulsegen takes no bias and en is a pin of cspll. Run:
       lock_time (model bench, from en) and the logic bench's cold starts.
   * - R14
     - moderate
     - The TSPC divider's state leaks away while disabled, and a counter without reset carries X
       into the logic.
     - Static reset while disabled, self-starting sequence, asynchronous reset on every logic
       register.
     - Run: divider bench reset_ok and random_start_ok at tt, ss and ff; logic_reset (Icarus
       reset test in the logic bench).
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

A second reading of the plan and the specification gave five more cases. The project's pending
list carries each one that is still open.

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
     - Run: acquisition bench at tt, ss and ff with its own rows (count, RC count, preset
       settling, trim step, leakage, window order); the model bench measures the same blocks.
   * - S2
     - serious
     - The preset ladder is too high in impedance to charge C1 within the trim's time, so the
       counts see less than the 120 mV step and R_D is set high.
     - A low-impedance tap driver powered only during acquisition, its output resistance and C1
       in the model, and settling time in the trim budget.
     - Run: acquisition bench settle_us (0.27 µs at tt) at tt, ss and ff, against its 0.5 µs
       row. make crossings: 0.34 µs at slow-cold, 0.35 µs at fast with high passives.
   * - S3
     - moderate
     - The window taps follow vdd, so a loop locked at 1.71 V flags loss of lock when the supply
       drifts to 1.89 V although vctrl has not moved.
     - Narrower taps for acquisition than for loss of lock, separated by the drift of vctrl and
       the taps; model cases that lock at one extreme and drift to the other.
     - Built: narrow and wide thresholds (wide pin), separated by the measured drift of vctrl at
       lock (at most 162 mV, doc/notes/window-drift.md); acquisition bench window order at tt,
       ss and ff; logic bench drift cases within tt between 1.71 V and -40 °C and 1.89 V and
       125 °C, both ways, with no loss of lock flagged.
   * - S4
     - serious
     - A constant-gm tail current makes I_T·R_D follow temperature well beyond the ±12 % budget,
       so bandwidth and phase margin leave their rows at the hot and cold ends.
     - I_T from a reference voltage across a res_high_po resistor that matches R_D.
     - Built: I_T = V_T/R_T with R_T of the R_D unit, V_T a fraction of vdd. Run: detector bench
       i_tail_ua and itrd_v at tt, ss and ff; make crossings: I_T 21.6 to 25.8 µA and I_T·R_D
       4.41 to 5.00 V at the four crossing corners, -7 % to +5 % of tt.
   * - S5
     - serious
     - With a 10 MHz reference the ring runs at 600 MHz, 60 mod 48 = 12 ring cycles a reference
       period, and acquisition reports lock on the 60th harmonic.
     - Report failure when the RC timer's count lies outside its resistor and capacitor spread;
       a 10 MHz case in the logic bench.
     - Run: logic bench case reference_10mhz (failure code 1, RC count 9).

Review of the first loop
------------------------

The first transistor loop was read as netlists and waveforms, its short benches were run at four
crossing corners, and a phase-domain model was fed with the block figures measured at tt, ss and
ff. The runs named below are those of the sign-off configuration on this version (schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - serious
     - Phase margin 28° to 53° over tt, ss, ff and N = 10 to 14, with the detector pole and a
       V/I pole near 6 MHz taking the phase and rd at its lowest code.
     - Lead zero in the V/I converter on the detector pole, switched by cs; V/I's other poles at
       20 MHz or more; trim R_D ∝ N/K_VCO over 32 codes (2.55 to 1 in steps of 5 % or less).
     - Run: vi_ac bench (zero within 3.3 % of the replica R·C at tt, ss and ff; lowest pole
       19.8 MHz at ss and cs 7, a code the RC timer does not select at ss, 23.6 MHz at the ss
       code); model bench at tt, ss and ff, phase margin 72.1° to 73.4° and bandwidth 1.68 to
       1.95 MHz at N = 10, 12 and 14 (model-params runs on the revised ring).
   * - F2
     - serious
     - T_P spans 0.56 to 1.24 ns at one code over corners, so K_PD at ss and N = 14 is 60 % low.
     - T_P from replica ring stages on a replica regulator fed from vctrl, with the ring's band
       code.
     - Run: pulsegen bench at tt, ss and ff (T_P within +2.1/-1.2 % of half the measured ring
       period at N = 10, 12 and 14, and within +2.4/-1.2 % after supply and temperature drift);
       detector bench K_PD at N = 10, 12 and 14.
       Not run in sign-off: the pulsegen bench takes 39 minutes of CPU and is a make blocks bench.
   * - F3
     - serious
     - Tail current -30 %/+59 % at the crossings.
     - As S4.
     - As S4.
   * - F4
     - serious
     - Preset settling fails at slow-cold.
     - As S2.
     - As S2.
   * - F5
     - moderate
     - cs came from a table of corner names (loop bench) and from a k probe (detector bench).
     - Both benches run the replica RC timer at the corner and take cs from its count by the
       logic's table.
     - Run: loop bench and detector bench at tt, ss and ff.
   * - F6
     - moderate
     - The loop bench's supply is ideal.
     - vdd through a package and grid impedance in the loop bench.
     - Not built.
   * - F7
     - moderate
     - C1 is 150 pF of MIM, 0.075 mm².
     - Area budget 0.04 mm², C1 as MOS capacitance under its MIM.
     - Not built.
   * - F8
     - moderate
     - Buffer duty 46.97 % at slow-cold without mismatch; 3σ there not run.
     - Crossing run of the buffer with 30 samples at slow-cold.
     - Run: make crossings (doc/crossings.rst). The first buffer gave 46.97 % at slow-cold and
       45.48 % at 3σ below the mean of 30 samples. With a 2:1 long-diode receiver mirror the duty
       is 49.54 % there and 47.59 to 51.63 % at 3σ of 30 samples, and 50.5 to 51.0 % at tt, ss
       and ff.
   * - F9
     - minor
     - cs at code 0 at both cold crossings and code 3 at both hot ones.
     - cs[2:0], eight codes of C_S × (0.64 + 0.12·code): codes 1, 3 and 6 at ss, tt and ff.
     - Run: detector bench rc_count and cs_code at tt, ss and ff; make crossings gives codes 1, 5,
       5 and 1 at slow-cold, fast-hot, slow with low passives and fast with high passives.
   * - F10
     - minor
     - CI took 31 to 35 minutes because the loop started after the mismatch samples.
     - The loop bench runs its band search and trim in one ngspice load and its alignment and
       lock in a second, and stops the lock once the phase has settled. A mismatch
       sample of the detector bench runs only the offset at N = 12. Runs still start in the
       order of the specification's rows, so the loop follows the samples.
     - Run: loop bench at tt, ss and ff (lock runs of 0.96 to 1.16 µs after the step, 728 to
       953 s of CPU each). The faults are judged by block benches (vi_ac and rccal) and the
       logic testbench and took half a minute. The clean-clone run took 76 minutes: the loop
       started 39 minutes in, behind the model bench, the detector's corners and its 30
       samples (about 300 s of CPU each), and then ran for 33 minutes on a fully loaded
       machine. Over the 60-minute aim. A cheaper detector sample that keeps its figures within
       the deck's own numerical error was not found (detector bench cost note).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - serious
     - A ±2 mV preset is 2.2 MHz at 1112 MHz/V, beyond the re-centred loop's lock-in.
     - The loop bench corrects the preset from the measured frequency to within 0.5 MHz.
     - Run: loop bench at tt, ss and ff (presets 0.07, 0.32 and 0.07 MHz from lock), locked
       at every corner in the sign-off run.
   * - V2
     - serious
     - The gain spread was misadded, and at one corner the terms are systematic.
     - T_P term removed by V3, lead zero within ±8 %, linear sum per corner inside ×0.76 to ×1.26.
     - Run: model bench at tt, ss and ff for N = 10, 12 and 14 (as F1).
   * - V3
     - serious
     - T_P chosen at start-up cannot follow drift after lock.
     - Replica delay line on a replica regulator from vctrl.
     - Run: pulsegen bench drift figures at tt; logic bench drift cases between the tt parameter
       files at 1.71 V and -40 °C and at 1.89 V and 125 °C, both ways, lock held (tracking
       error 46.7° and 47.9°).
   * - V4
     - moderate
     - Two band steps change K_VCO while rd keeps the searched band's value.
     - rd rescaled by the ratio of 32-cycle counts at the same vctrl before and after each step.
     - Run: logic bench band-edge cases; tests/rtl/ctrl_tb.sv.
   * - V5
     - moderate
     - A 32-cycle count cannot see 0.78 to 1.56 MHz, so the hand-over count can fail repeatedly.
     - The last steering measurement is a 128-cycle count that sizes the final push.
     - Run: logic bench hand-over cases (count at 128·N+1 handed over, 128·N+2 refused).

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - serious
     - K_PD was read 0.5 ns before each window, the low point of the R_D·C_S decay, while the
       model and the linear loop use it as the period mean that the V/I converter passes at DC.
       Every model bandwidth was about a quarter low.
     - The model bench's detector runs start from a settled operating point and take K_PD as the
       settled period mean of vs_p − vs_n per radian. At tt and N = 12 it reads 0.1143 V/rad
       against 0.1014 before, and the detector bench reads 2.4 % above it (model K_PD note).
     - Run: model bench at tt, ss and ff (model-params runs of this version), bandwidth 2.11 to
       2.17, 2.15 to 2.27 and 2.02 to 2.10 MHz and phase margin 71.1 to 71.3°, 69.7 to 70.2° and
       71.1 to 71.4° at N = 10 to 14. Loop bench in the clean-clone sign-off: step_error_pct 3.0, 4.6
       and 2.1 % at tt, ss and ff (8.7 to 11.9 % before).
   * - T2
     - serious
     - The V/I converter settled within 3 nA only 18 to 30 µs after its bias, and the model's
       cold start took neither that nor the corner's bias start-up nor the hand-over charge.
     - A buffered gate line for the nmos units, the pf reference closed through a follower and
       timed slew boosts after the bias arrives; the matched units are unchanged. The model takes
       bias settling, the V/I error and its decay and the hand-over charge from block runs at the
       corner.
     - Run: vi_start bench as its own row at tt, ss and ff (5.7, 7.0 and 5.6 µs after en, limit
       13 µs); lock_time rows at N = 10 to 14 with the corner's start-up figures.
   * - T3
     - serious
     - The V/I output lost compliance at the top of the wide window (−208 nA at 0.86·vdd at ss).
     - Regulator with a gain of 9/7 from a res_high_po divider, the replica regulator alike, the
       window ladder and taps moved down by 7/9 and the filter resistor divided by 9/7, so vreg,
       the ring's range and the loop gain stay where they were (regulator gain note).
     - Run: vi bench sweeping out over the ladder's wide window as its own row (vi_compliance);
       ring_vctrl bench, pass device drop 218 mV and vreg within 0.05 % of 9/7·vctrl at the top of
       the wide window at ss. Open: at slow-cold the regulator leaves regulation in the last
       60 mV above the bottom of the wide window.
   * - T4
     - serious
     - T_P against half the period moves once the replica stages are extracted.
     - The pulse generator is drawn (layout/pulsegen.py) with each replica stage laid like a ring
       stage. Its stage outputs extract at 17.4 to 19.5 fF against the ring's estimate of 6.5
       to 8.7 fF, so the fixed capacitor on the start path was sized on the extracted block and
       the tp units were raised to about 125 ps, which moves the window by -50 % and +35 % at tt.
       The pulsegen bench loads p and pb with the detector's pfet switches. Every cspll bench runs
       the extracted pulse generator (layout notes on the replica wiring and the extracted
       window).
     - Run: signoff/pulsegen.toml on the extracted block at tt, ss and ff, row window_ratio
       (T_P against half the period at N = 10 and 14, ±10 %) +1.4, -4.0 and +4.4 %, row
       window_trim_range 35.1, 49.7 and 25.4 % (at least 25 %). Open: the window's centring
       holds only while the ring, which is not drawn, keeps its estimated wiring.
   * - T5
     - serious
     - The detector's tail-charge cancellation rests on a wire estimate.
     - A first drawing of the detector, with the pair and the tail switch on one diffusion
       (0.09 fF of tail wiring) and xm3 and xm4 sized on its extracted netlist (w = 0.42 µm), is
       not yet part of this version: its R_D chain carries 33 to 100 fF of wiring on the taps,
       which puts k below 0.3 at tt and ss. A second drawing, with each segment's units under
       its own C_S column, still leaves k at 0.261 at ss (cspd drawn k note).
     - Run on that first drawing: detector bench on the extracted detector, offset -0.4, -19.3
       and +1.3 ps at tt, ss and ff, 30 samples at tt with 3σ from -27.5 to +26.7 ps, and k
       0.289 to 0.378 at tt and 0.250 to 0.361 at ss. The detector bench drives the pair from a
       trapezoid source behind 2 kohm in place of ring stage 1; the offset with ring stage 1
       driving the detector is not measured by the project. Open: k on the drawn detector, and
       the loop on it.
   * - T6
     - moderate
     - range_high at ss had no margin for an extracted ring's wiring.
     - Wire estimates from a floorplan of one stage and its band banks; a crossing case with
       wiring that slows the bare ring by 20 %; nfets at 0.18 µm, latch pfets at 0.3 µm and a
       2.2 µm band unit (ring floorplan and wired fast-band notes).
     - Run: ring bench at the crossing corner ss_wiring, 725.3 MHz against 909.8 MHz bare;
       ring bench at tt, ss and ff.
   * - T7
     - moderate
     - The lead zero was judged against a replica RC, not the detector's own τ.
     - The vi_ac bench measures the idle detector's R_D·C_S at every rd code and judges the zero
       against it (row lead_zero_detector); the replica comparison stays as lead_zero. The lead
       capacitor steps up by about 5 % with rd4 and again with rd4 and rd3, and the model takes
       the zero and the detector's pole of each rd range (V/I zero against detector tau note).
     - Run: vi_ac bench at tt, ss and ff, +3.8, −4.5 and −6.5 % (−10.0, −14.0 and −7.5 % with
       one zero); lead_zero stays at −0.8 to −3.5 %.
   * - T8
     - serious
     - No circuit fault moved a row of the model.
     - The lead-zero fault is replaced by a filter resistor drawn 20.96 µm long instead of
       40.96 µm, aimed at bandwidth_low through the model bench.
     - Run: the faults phase of the clean-clone sign-off, where the model bench on the patched
       copy gave 1.03 to 1.11 MHz at tt and ss, so bandwidth_low failed and the fault was caught.
   * - T9
     - moderate
     - Bandwidth and phase margin came from a copy of the trim, at N = 10, 12 and 14 only.
     - The linear loop is evaluated at the codes that the co-simulated logic chose in the cold
       start, at N = 10 to 14; the bench fails when band or cs differ from the trim (either
       outcome of a band-search count within one cycle of its threshold) or rd by more than one
       code.
     - Run: model bench at tt, ss and ff.
   * - T10
     - moderate
     - The logic bench did not bound the phase error, so a slowly slipping loop passed.
     - The ring phase against N times the reference stays within ±0.25 cycle over the last µs of
       every lock case and through each drift ramp.
     - Run: logic bench, 21 of 21 cases within the bound on the previous parameter files
       (largest 0.124 cycle on a drift ramp); 0 of 21 failures in the clean-clone sign-off on this
       version's files.
   * - T11
     - serious
     - The sign-off took 71 to 76 minutes and 467 CPU-minutes.
     - Closed-loop rows first; a detector sample measures only the offset; the detector's corner
       runs measure k and the offset only; the acquisition bench runs three decks of only the
       blocks each measures; model block runs without deck resets and with the ring started
       running; cold starts with wider steps where the checks allow; the loop bench's band
       search in one paused transient and its own model at its band and N = 12 only.
     - Run: CPU by run of the clean-clone sign-off run D: 59 minutes and 233 CPU-minutes, of
       which 41 minutes in the specification's runs and 16 in the faults, the transistor loop
       at ff running 1.98 µs at about 1000 s of CPU per simulated µs. The loop bench then took
       the specification's two-run form at ff (1,253 s of CPU in run E against 2,492 s), and
       the model bench its independent runs three at a time (faults 446 s against 950 s). Run E
       (README), with the drawn pulse generator and its own configuration: 57 minutes and 301
       CPU-minutes, so neither ceiling is met; the tt transistor loop (1.86 µs of lock),
       the pulsegen bench and the model's block runs on the extracted pulse generator lead the
       table, and two engineering runs shared the machine. Run F (README), this version alone on
       the machine: 27.5 minutes and 143 CPU-minutes, within both ceilings; the same benches
       took 1.6 to 2.6 times that CPU in run E, for a cause not traced.
   * - T12
     - moderate
     - Detector bench offsets were quoted as the loop's, though a trapezoid source behind 2 kohm
       replaces ring stage 1.
     - Stated as the trapezoid source's figures.
     - Not built: the offset with ring stage 1 driving the detector.
