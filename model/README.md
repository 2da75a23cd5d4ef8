# Behavioural loop model

The model is the whole loop in ngspice with every analog block reduced to its equation. The ring is a Verilog-A module compiled by OpenVAF, and the control logic `cspll_ctrl` runs in the same transient through d_cosim, compiled by Verilator together with a behavioural TSPC divider and its capture. `loopmodel.py` writes the parameters of each run from the measured block figures, runs ngspice and measures the result. It also gives the trim that the logic makes and the linear phase-domain loop after that trim.

## Blocks

| block | model | parameters |
|---|---|---|
| reference | pulse at f_ref (50 MHz unless given), 10 ps edges, for the detector window; the logic gets it as events at the edge mid-points | |
| bias and regulator start | one pole after en, within 5 % at bias_settle_s, started again when en falls | startup.bias_settle_s |
| regulator | one pole from vctrl to the ring's control input | regulator.pole_hz |
| ring (`ring.va`) | f(vring, band): a cubic per band fitted to the measured table, straight on with the end slope beyond it, at least 1 MHz. Phase in cycles integrated by ddt on an internal node. Outputs phase, sin(2π·phase) and a square clock | ring.vctrl, ring.f_hz, window.tap_mid_v |
| detector | window P of width T_P at each rising reference edge; during P each side takes i_t·(1 ± w)/2 with the steering w = tanh(sin(2π·phase)/σ)/tanh(1/σ), and C_S·dx/dt = i − x/R_D with x the drop from vdd | detector.* |
| V/I converter | G_VI with its first pole, the lead zero and the other poles; drives vctrl while track is high, steering currents while it is low | vi.* |
| V/I start-up | error current into vctrl while track is high: vi_error_a until vi_start_s after en, then vi_error_a·exp(−(t − t_en − vi_start_s)/vi_tau_s), started again when en falls | startup.vi_error_a, startup.vi_start_s, startup.vi_tau_s |
| hand-over | charge handover_charge_c into vctrl at each rising edge of track, spread over about 1 ns | startup.handover_charge_c |
| filter | R in series with C1, C2 across both | filter.* |
| preset buffer | vctrl and C1 pulled to the selected tap with one time constant | preset.settle_s, window.tap_*_v |
| window comparators | narrow or wide thresholds selected by wide | window.narrow_*_v, window.wide_*_v |
| RC timer | ramp from rc_start, rc_done at tau_s | rccal.tau_s |
| divider (`cspll_ctrl_cosim.sv`) | counts N down to 1 on the ring clock with a Gray wrap count, captured a few ring cycles after each reference edge, held in reset while div_en is low | divider.max_hz (checked) |

The steered current i_t is set so that the mean differential output per radian of VCO phase equals the measured K_PD, K_PD = R_D·i_t·w(sin(π·f·T_P))/(π·N). The shape σ of the steering comes from the detector's output a quarter period either side of its zero (`detector.quarter_ratio`, that output over K_PD·1 rad): a ratio of 1 is a sine (σ large) and π/2 the triangle of a fully switched pair (σ small). σ is kept within 0.01 to 100, and a parameter file without `detector.shape` gives the sine. K_PD scales with R_D, so i_t is the same at every rd code. The detector pole and the lead zero scale with m(cs)/m(rccal.cs).

K_PD is therefore the period mean of vs_p − vs_n per radian, which is what the V/I converter passes at DC, and the linear loop takes the same figure as the DC gain of its detector term (a unit test holds the loop open at a small phase error and finds that mean within 2 % of K_PD). A K_PD read at one instant of the R_D·C_S decay is a different figure. Its low point just before a window is below the mean by (τ/T)(e^(T/τ) − 1), about 1.24 at tt, and such a figure would put the model's loop gain low by that ratio.

The V/I converter's output is cut from the filter while track is low, so its start-up error reaches the filter only after a hand-over. Before vi_start_s, while the converter only steers, the error is held at vi_error_a.

## Parameters

The parameters follow the model parameter file (`model/params/CORNER.json`). The model reads them as follows.

- `detector.kpd_v_per_rad` and `detector.tp_s` are interpolated as K_PD·N and T_P·N, linearly in N. T_P is taken at tp code 4, and a step run at another tp code is refused.
- `detector.pole_hz` and `vi.zero_hz` are taken at the cs code `rccal.cs`.
- `preset.settle_s` is the time in which a 60 mV tap step settles to within 1 mV.
- `vi.poles_hz` lists one or more poles. The first is placed before the lead zero.
- `startup` gives the cold start from the corner's own block runs: `bias_settle_s` (en to the bias outputs within 5 %), `vi_error_a` (the V/I converter's output current error at `vi_start_s` after en, positive into the filter), `vi_start_s` (where the converter's own exponential decay begins or, for a start-up that rings out, where the envelope last reaches 10 nA; vi_error_a is then ±10 nA with the error's sign there and vi_tau_s the envelope's time constant down to 1 nA), `vi_tau_s` (its time constant) and `handover_charge_c` (the charge into the filter when track rises, positive into the filter). Only runs that start from en need this section. A step run starts in track with the start-up behind it.
- The ring may never run above `divider.max_hz` while div_en is high, or the cold start fails.

A missing key raises KeyError, and a value that is not a positive finite number where one is needed raises ValueError.

## Functions

| function | result |
|---|---|
| `trim(params, n)` | band, rd, cs, tp, vctrl_lock, kvco_hz_per_v, the counts that the logic would take and the alternatives after a search count within one cycle of its threshold: binary search from band 8 on 16-cycle counts at the mid tap, rd from 128-cycle counts at the two trim taps, band steps with the rd rescale when the lock voltage lies outside the narrow window, cs from ceil(tau_s/20 ns) |
| `linear(params, n)` | unity_gain_mhz, phase_margin_deg, bandwidth_mhz (closed loop, -3 dB), peaking_db, the codes and every gain term of the loop after `trim` |
| `linear_at(params, n, codes)` | the same at the band, rd, cs and tp codes given (tp must be 4), with K_VCO at the band's lock voltage |
| `code_mismatches(chosen, trimmed)` | what separates the logic's codes from the trim's outcome in the logic's band: band, cs and tp must agree and rd lie within one code |
| `lock_time(params, n, work)` | µs from en until locked is asserted and the edge offset stays within 10 ps of its final value, in a cold start with the logic |
| `lock_run(params, n, work)` | that lock time, the band, rd and cs the logic set at the end of the same run (ended 1 µs after lock), tp read through the register port, and the final vctrl |
| `cold_start(params, n, work, f_ref, ...)` | waveforms and final codes of a cold start, ended 4 µs after lock, on fail, or at its stop |
| `start_up(params, work, track, stop_s, resets)` | a run with the codes of the trim, the window shut and en and track driven, so that only the start-up reaches the filter; waveforms with the charge put into the filter |
| `vi_start_error(params, since_en)` | the V/I error current that the model puts into the filter at a time after en |
| `run_logic(params, n, work, ...)` | a run with the logic and the test inputs below, with the reference edges and the register reads |
| `register_value(run, address, time)` | the last value read from a register at or before a time |
| `step_response(params, n, state, phase_step_s, stop_s, work, step_edges, step_error_s)` | reference edge times and the delay from each to the next ring edge, in track mode from a phase error at the first window; with step_edges, the reference then moves later by as much as puts the error at the next window at step_error_s, and the edges are returned from there on |

## Test inputs

`run_logic` takes the following inputs for the logic bench. None changes a run that does not use it.

| input | effect |
|---|---|
| `f_ref`, `ref_step` (time, f) | reference frequency, and a step to f at the first rising edge from that time on. The detector window follows the new edges. |
| `writes` (time, address, data) | register writes, each held for one reference cycle from the next falling edge |
| `resets` (start, stop) | en low, which resets the logic, the bias and regulator start and the V/I start-up |
| `reads` | addresses put on the register port in turn, each for `READ_HOLD` (4) reference cycles. The read data is sampled 1 ns before the address changes. |
| `ring_scale` (time, factor) | PWL factor on the ring's frequency. Given as a PWL fraction x and one factor a band, the factor is 1 + x·(factor − 1) in the band the logic has set. |
| `window_shift` (time, low, high) | PWL shift in volts of the low and the high thresholds of the window comparators, narrow and wide alike |
| `force` (start, stop, volts) | vctrl and C1 held at a voltage, or at one voltage a band, through 10 mS each |
| `initial` | node voltages at the start in place of zero |

The run ends `after_lock_s` after locked rises (counted again after each reset), `after_relock_s` after locked rises again following a loss of lock, `after_fail_s` after fail, or at `stop_s`.

The wrapper's output vector carries `reg_rdata` in place of tp and n, because the vlnggen shim cannot pass a vector wider than 32 bits. n and tp are read through the register port.

The loop gain is T(s) = K_PD·H_D(s)·G_VI(s)·Z(s)·H_reg(s)·2π·K_VCO/s·exp(−s·T_ref/2), with the detector pole in H_D, the lead zero and other poles in G_VI, the filter impedance Z and the regulator pole H_reg. K_VCO is the slope of the fitted ring at the lock voltage of the band, and K_PD is taken at the rd code, both from the trim in `linear` and from the codes given in `linear_at`.

## Runs

`make -f model/model.mk model-build` compiles `ring.va` into `build/model/ring.osdi` and the wrapper with the logic of `RTL_DIR` (default `rtl`) into `build/model/cspll_ctrl_cosim.so`. Both targets fail when a tool or the logic is missing.

Every run uses one thread, trapezoidal integration and `uic` with each state set by `.ic`. A run that spends its step budget (one accepted point per 20 ps of simulated time), reports an error or ends short raises RuntimeError. Runs without the logic use reltol = 1e-5, and the ring bounds the time step to 1/40 of its period inside the detector window, with at most 0.2 ns elsewhere. Runs with the logic use reltol = 1e-4 and trtol = 7 (ngspice would lower it to 1 for the XSPICE devices), the ring bounds the step to 1/20 of its period inside the window, 1/10 while the divider counts and 1/12 while it counts during the 2 ns before each reference edge, the step is at most 1 ns elsewhere, and the ring's sine output is held at zero outside the window. The design note on the cold start cost gives the accuracy of each.

The CPU time of a run grows with the simulated time, as the table shows for N = 12 (ngspice CPU time on the shared machine, which varies by up to a third with its load).

| run | parameters | simulated | accepted points | CPU (s) | CPU per simulated µs (s) |
|---|---|---|---|---|---|
| cold start with the logic | previous tt file with the start-up section of the test file | 30 µs | 299 818 | 61.8 | 2.06 |
| cold start with the logic | `tests/cases/params_tt.json` | 30 µs | 274 232 | 48.2 | 1.61 |
| step in track | previous tt file | 4 µs | 31 024 | 3.6 | 0.91 |
| step in track | `tests/cases/params_tt.json` | 4 µs | 30 779 | 2.9 | 0.73 |
| cold start with the logic, to 1 µs after lock, steps of runs with the logic but a third of a period while counting | tt file of the previous clean-clone sign-off | 26 µs | 110 784 | 20 to 30 | 0.8 to 1.2 |

The transistor loop of the loop bench takes 728 to 953 s of CPU time for 0.96 to 1.16 µs, about 760 to 820 s per simulated µs, so the model runs about 1000 times faster both in a cold start and in track. A cold start of the model bench, ended 1 µs after lock, simulates 19.0 to 24.4 µs, and the model bench's five cold starts and block runs took 441 to 531 s of CPU a corner in the clean-clone sign-off run D (README). The register reads of `run_logic` add 0.6 % to the time points of a cold start (236 048 against 234 748, N = 12, to 4 µs after lock). The step response follows the linear loop to within 5 % of the step after the first 0.1 µs (unit tests).

## Model bench

`model/bench.py` is the command of the bench `model`. It measures the blocks at the corner it is given (`model/blocks.py`), prints their figures, and then runs a cold start with the logic at N = 10, 11, 12, 13 and 14. Each cold start gives `lock_time_us`, and `bandwidth_mhz` and `phase_margin_deg` come from `linear_at` at the band, rd, cs and tp codes that the logic had set at the end of that same run. The blocks are measured at N = 10, 12 and 14 only, so K_PD and T_P at N = 11 and 13 are interpolated linearly in N·K_PD and N·T_P, and the bench says so in its comment lines.

The bench prints the figures of every N that ran and then exits with status 1 when a cold start failed, or when the codes of the logic leave the trim's. band, cs and tp must agree with `trim`, and rd must lie within one code of it. The rd tolerance allows for one count of the 128-cycle difference, which flips rd in about half of the cases, and for a capture a count off. A 16-cycle count of the band search has the same ambiguity, since a span of, for example, 175.84 ring cycles closes on 175 or 176 edges depending on the ring's phase at the capture. Where the trim finds a search count within one cycle of its threshold, it follows the other outcome of that count too and lists the codes it leads to under `alternatives`. The logic's codes are then compared with the outcome that has the logic's band, and a band that no outcome reaches fails the bench.

The model bench on this version's blocks (the model-params runs that wrote the committed files, model) gave the following.

| corner | N | lock time (µs) | codes of the logic (band, rd, cs, tp) | bandwidth (MHz) | phase margin (°) |
|---|---|---|---|---|---|
| tt | 10, 11, 12, 13, 14 | 22.29, 18.15, 24.99, 22.05, 19.23 | (9, 8), (8, 9), (6, 8), (5, 9), (4, 9), cs 3, tp 4 | 2.135, 2.120, 2.113, 2.170, 2.141 | 71.23, 71.28, 71.31, 71.11, 71.21 |
| ss | 10, 11, 12, 13, 14 | 18.43, 19.83, 19.71, 21.17, 22.29 | (4, 9), (2, 8), (1, 9), (1, 11), (0, 12), cs 1, tp 4 | 2.145, 2.207, 2.250, 2.216, 2.267 | 70.18, 69.92, 69.74, 69.89, 69.67 |
| ff | 10, 11, 12, 13, 14 | 22.51, 21.89, 20.69, 19.35, 22.47 | (15, 5), (15, 8), (15, 10), (12, 9), (11, 10), cs 6, tp 4 | 2.083, 2.105, 2.023, 2.037, 2.030 | 71.20, 71.14, 71.36, 71.32, 71.34 |

The block runs took 364, 398 and 416 s of CPU time at tt, ss and ff, and each cold start 42 to 62 s. With the steps of runs with the logic, a later run of the bench at tt and ff gave the same figures to the last printed digit, with cold starts of 17 to 28 s. At ss and N = 10 the logic kept band 4 on a search count within one cycle of its threshold, where the trim's floor gives band 3, and the bench took it as the trim's alternative.

An earlier run on the previous tt file, with the start-up section of `tests/cases/params_tt.json` added, gave the same codes and lock times within 0.08 µs with and without the start-up (vi_error_a and handover_charge_c zero, 222 ns bias settling). There the hand-over charge of −25 fC moved the edge by about 520 ps, which the loop took back within 0.5 µs, well before locked is asserted. The V/I converter of this version settles in 5.6 to 7 µs after en and gives a hand-over charge of −2.9 to +1.7 fC.

With `tests/faults/filter_resistor_short.patch` (the filter resistor drawn 20.96 µm long instead of 40.96 µm), the linear loop on this version's files with R scaled by that ratio gives 1.02 to 1.14 MHz at every corner and N, which misses bandwidth_low. The faults phase of the sign-off runs the model bench itself on the patched copy.

## Logic bench

`model/logic_bench.py` is the command of the bench `logic`. It compiles `tests/rtl/reset_tb.sv` with `rtl/*.sv` in Icarus and prints `unknown_outputs`, then runs the cases below around the model, one after another, each ngspice run on one thread, and prints `failures`, the number of cases that failed. Each case prints one comment line (`# case NAME: pass` or `FAIL`, with what it found). Any error, an ngspice error included, fails the case, and a tool or run failure of the reset test ends the bench with a non-zero status.

The cases take their parameters from `model/params/tt.json`, `ss.json` and `ff.json`, and the drift cases from `tt_1v71_m40.json` and `tt_1v89_125.json`, the model bench's blocks at tt and those supplies and temperatures. `make model-params` writes all five, and the bench stops with an error when one is missing. `--params FILE` puts one file in place of all three, for development only, and `--cases` and `-j` select cases and workers.

Every case also checks that steer_up and steer_dn are never high together or with track, and that at each hand-over the ring's mean frequency over the count the logic handed over on lies within 2.05 ring cycles in 128 reference periods of N·f_ref (0.80 MHz at 50 MHz). That count closes five reference edges before track rises. Lock must come within 30 µs of en, of the release of a reset or of a loss of lock, hold to the end of the run, and leave the ring within the same tolerance over the last 1 µs. Over that last 1 µs the phase error, the ring's phase in cycles less N times the number of reference edges, must also stay within ±0.25 cycle of its value at the first edge, and a ring that slips cycles fails even when its mean frequency is close. Because single written samples of the ring's phase can be off by up to 0.9 cycle, the phase error at each edge is the median over five edges. A phase record that is not finite, not increasing in time or shorter than the interval fails the case.

| case | parameters | stimulus | pass when |
|---|---|---|---|
| `lock_nN_CORNER` | each corner, N = 10, 12, 14 | cold start | lock as above, no fail |
| `outside_bands` | tt | reference and N chosen so that N·f_ref lies 2 % or more beyond the outermost band at the edge of the narrow window, with an RC count of 24 to 66 | fail with code 3 (or 4) in band 0 (or 15), never locked |
| `reference_10mhz` | tt | 10 MHz reference, N = 12 | fail code 1, RC count register equal to ceil(τ·10 MHz), divider and track off |
| `band_edge` | tt | ring scaled 0.1 µs into the trim so that the target lies 3 % beyond the low edge of the narrow window in the searched band | one band step to the next slower band, rd within 1 of the rescale by the ring's ratio at the edge, lock |
| `band_edge_window` | tt | window thresholds moved 0.1 µs into the trim so that the low edge lies midway between the lock voltages of the searched band and the next slower one | as `band_edge` |
| `handover_edge` | tt | the count before the first hand-over of an undisturbed run shaped by the ring scale to 128·N + 1 at its largest error (+0.72 MHz) | hand-over on that count, lock |
| `handover_beyond` | tt | the same count shaped to 128·N + 2 (+1.11 MHz) | no hand-over and a push down on that count, lock later |
| `frequency_step` | tt | reference from 50 to 51 MHz 31 µs after en | lock lost within 4376 cycles, lost flagged, relock at 612 MHz |
| `wrong_harmonic` | tt | vctrl held for 1 µs, 31 µs after en, where the ring in its band runs at the neighbouring harmonic deepest inside the wide window | ring at that harmonic, lock lost within 4376 cycles, lost flagged, relock at N |
| `drift_tt_cold_to_hot`, `drift_tt_hot_to_cold` | tt at 1.71 V and -40 °C, then at 1.89 V and 125 °C, and the reverse | lock at N = 12 on the first file, then the ring scaled in its band so that its lock voltage moves to the second file's at 0.7 of the fastest rate the locked loop can follow (about 0.5 mV/µs), and the wide thresholds moved to the second file's, for at least 4376 reference cycles from the start of the ramp | lock held, at least one confirming count in the drift, lost not flagged, no fail, phase error within ±0.25 cycle of its value at the start of the ramp from there to the end of the run and over the last 1 µs as above, ring at 600 MHz at the end |
| `reset_acquisition` | tt | en low from 8.0 to 8.2 µs | the reset comes in acquisition, outputs at their reset values during it, lock after it |
| `illegal_n` | tt | n written with 9 at 5 µs, with 15 and 0x1c at 31 µs | n reads 12, illegal_n set from the first write on, no restart, lock held, ring at N·f_ref and phase error within ±0.25 cycle over the last 1 µs |

With `tests/cases/params_tt.json` for every corner, all 21 cases passed, in 1474 s of ngspice CPU time and 402 s of wall time with four workers. With `tests/faults/logic_handover.patch` applied to a copy, the same run failed 5 cases (hand-overs at 1.09 to 1.83 MHz, and a hand-over on the count of 128·N + 2). Both runs predate the phase-error check and were not repeated with it.

On the committed parameter files of this version (all five from the model bench's blocks with the detector's steering shape), all 21 cases passed in one run of the model with two workers, in 1932 s of ngspice CPU time and 1301 s of wall time. Over the last 1 µs the phase error stayed within ±0.002 cycle in every case but the two drift cases, where it reached +0.005 and −0.006 cycle. Through the drift ramps it reached −0.119 cycle cold to hot and +0.124 cycle hot to cold (43° and 45°, the steady lag of a ramp at 0.7 of the slew limit), with vctrl 356 and 382 mV from the nearest wide threshold. With the steps of runs with the logic (design note on the cold start cost) and the drift cases lengthened to a confirming count, all 21 cases passed on the same files one after another, in 966 s of ngspice CPU time and 988 s of wall time, each drift case with one confirming count in the drift. With the parameter files before these, 4 of the 21 cases failed, the cold starts at N = 14 on ss and at N = 10, 12 and 14 on ff, because the ss and ff files predated the preset buffer and the narrow window.

On an earlier version, with its measured parameters, 16 of the 21 cases failed: the cold starts at tt and ff, N = 14 at ss, and every case that needs a lock by 31 µs, because the preset settles in 12 to 20 µs (design note on acquisition with the measured preset), and the two drift cases, because the ss and ff files differ in process (design note on the drift cases). `outside_bands`, `reference_10mhz`, `reset_acquisition` and the cold starts at ss with N = 10 and 12 passed. That run took 1693 s of ngspice CPU time and 460 s of wall time with four workers.
