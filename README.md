# cspll: charge-sampling ring PLL in SKY130

cspll is the forwarded-clock PLL of a die-to-die link. From a 50 MHz reference it makes
500 to 700 MHz on integer channels N = 10 to 14 (600 MHz at N = 12) and drives the link's clock
tree, taken as 200 fF. It is built in SKY130 (sky130A) for 1.8 V ±5 % and -40 to 125 °C.

The phase detector is a charge-sampling detector after J. Gong et al., "A Low-Jitter and Low-Spur
Charge-Sampling PLL" (IEEE Journal of Solid-State Circuits, 2022, Section II), driven straight
from one stage of a supply-regulated four-stage ring, with no feedback divider and no isolation
buffer in lock. During a window P of about half a VCO period at each reference edge, a switched
tail current is steered by an nfet_01v8_lvt pair whose gates are ring stage 1, and the charge is
held on C_S and leaks through R_D between windows. A V/I converter feeds an R-C1-C2 filter, whose
voltage vctrl sets the regulator that supplies the ring with vreg = 9/7·vctrl, a gain that keeps
vctrl inside the V/I converter's output range over the whole loss-of-lock window. A TSPC ÷N counter acquires frequency
first and is gated off in lock.

## Block diagram

```
 ref_in ─► pulsegen ──p, pb──► cspd ◄── ring stage 1 (ph1, phb1)
              │ ref_clk          │ vs_p, vs_n
              ▼                  ▼
            logic ─track/steer─► vi ──► lpf (R, C1, C2) ──vctrl──► ldo ──vreg──► ring ──stage 3──► clkbuf ──► clk_out (200 fF)
             ▲ ▲ ▲                        ▲ preset taps     │                     ▲ band             │ clk_div
             │ │ └── win_hi, win_lo ── window ◄────────────┘                     rd, cs (cspd)       ▼
             │ └──── rc_done ── rccal                                                            divider (÷N, TSPC)
             └────── div_out, ds[5:0] ◄──────────────────────────────────────────────────────────────┘
 bias ─► 5 µA cspd, 2 µA vi, 10 µA ldo, 2 µA window, 1 µA rccal
```

Each block is a hand-written subcircuit in `circuits/`, and `circuits/cspll.sp` wires them. The
pulse generator is drawn by `layout/pulsegen.py` (klayout.db), passes DRC in KLayout and Magic
and LVS in Magic and Netgen, and every bench of `signoff/cspll.toml` simulates its extracted
netlist (capacitance only). The other blocks are simulated as schematics with estimated wire
loads. The
logic `cspll_ctrl` (`rtl/`, SystemVerilog, clocked by ref_clk) runs the start-up sequence, the RC
timer that sets cs, the binary band search, the bandwidth trim that sets rd from the measured ring
gain, the steering with band steps, the hand-over to the detector and the lock watch. Its sequence,
failure codes and parameters are described in `rtl/README.md`. The transistor loop bench sets the
codes as the logic would, and the behavioural model in `model/` runs the logic itself.

The V/I converter carries a lead zero on the detector's R_D·C_S pole: a MIM capacitor across its
res_high_po degeneration, switched by the same cs code as C_S. The detector's tail current is a
reference voltage across a res_high_po resistor matched to R_D, so K_PD follows I_T·R_D/N with
little process and temperature spread. The pulse generator times its window with replica ring
stages on a replica regulator fed from vctrl and the band code, so T_P follows half the ring
period at every corner and ratio and through drift after lock.

## Results

The figures below come from `signoff run signoff/cspll.toml` in `.ci/run` on a clean clone of this
version (HOME empty, 8 cores), run F in the cost table below, which ended in SIGNOFF OPEN with every
failure on `signoff/pending`, and `signoff run signoff/pulsegen.toml` in the same run, which ended
in SIGNOFF PASS. Every figure is a simulation of the schematics with the pulse generator's
extracted layout, and the bandwidth, phase margin and lock time come from the model. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C,
slow devices, resistors and capacitors high) and ff (1.89 V, -40 °C, fast, low).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (slowest band at win_lo) | at most 500 MHz | 292.6 | 194.2 | 454.9 | ring bench |
| range_high (fastest band at win_hi) | at least 700 MHz | 1110.7 | 807.2 | 1503.5 | ring bench |
| band_overlap | at least 15 % | 80.7 | 78.5 | 82.6 | ring bench |
| k_factor (all 32 rd codes) | 0.3 to 0.5 | 0.386 to 0.431 | 0.343 to 0.419 | 0.379 to 0.427 | detector bench |
| phase_offset_corners | ±50 ps | 3.7 | 0.7 (trapezoid source, see below) | 2.1 | detector bench, ring stage 1 replaced by a trapezoid source behind 2 kohm |
| phase_offset (30 samples at tt, 3σ about the mean) | ±50 ps | -18.4 to +24.1 | | | detector bench, ring stage 1 replaced by a trapezoid source behind 2 kohm, offset-only samples |
| duty_cycle_corners | 46 to 54 % | 50.9 | 51.0 | 50.5 | buffer bench |
| duty_cycle (30 samples at tt, 3σ about the mean) | 46 to 54 % | 49.5 to 52.3 | | | buffer bench |
| bandwidth_low, bandwidth_high (N = 10, 11, 12, 13, 14) | 1.5 to 3.5 MHz | 2.10, 2.08, 2.07, 2.12, 2.09 | 2.09, 2.13, 2.17, 2.13, 2.17 | 2.05, 2.08, 2.00, 1.99, 2.02 | model bench, at the logic's codes |
| phase_margin (N = 10 to 14) | at least 50° | 71.3 to 71.5 | 70.2 to 70.5 | 71.2 to 71.4 | model bench, at the logic's codes |
| lock_time (N = 10, 11, 12, 13, 14) | at most 30 µs | 22.3, 18.2, 22.3, 22.0, 22.0 | 18.4, 19.8, 19.7, 22.1, 22.3 | 23.4, 21.9, 20.7, 18.0, 21.6 | model bench with the logic |
| acquisition rows (count, RC count, settling, trim step, leakage, window order) | own rows | met, RC count 41, settle 0.23 µs | met, 55, 0.30 µs | met, 31, 0.18 µs | acquisition bench |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 15.3 | 9.3 | 1.3 | loop bench (ff: settling run) |
| lock_typical_phase, lock_phase | at most 20 ps | 3.6 | 3.0 | 4.4 | loop bench (ff: settling run) |
| reference_spur (stretch -35 dBc) | at most -33 dBc | -42.9 | -48.1 | -42.7 | loop bench (ff: settling run) |
| power (stretch 5 mW) | at most 9 mW | 3.23 | | | loop bench |
| model_agreement | at most 20 % | 3.6 | 11.7 | 8.0 | loop bench with the model (ff: ten transistor cycles) |
| lead_zero (every cs code at rd 12, replica RC) | own row, ±8 % | -0.8 | -2.3 | -3.5 | vi_ac bench |
| lead_zero_detector (every rd code against the zero of its rd range, the detector's own R_D·C_S) | own row, ±8 % | +3.8 | -4.5 | -6.5 | vi_ac bench |
| vi_start (en to the V/I output within 3 nA) | own row, at most 13 µs | 5.7 | 7.0 | 5.6 | vi_start bench |
| vi_compliance (V/I error over the whole wide window) | own row, at most 3 nA | 0.16 | 1.34 | 0.08 | vi bench |
| rc_timer_cycles | own row, 24 to 66 | 40.7 | 54.5 | 30.5 | rccal bench |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 of 21 cases fail, 0 unknown | | | logic bench on the committed parameter files |
| window_ratio (own row of `signoff/pulsegen.toml`, T_P against half the period, worst of N = 10 and 14) | ±10 % | +1.4 | -4.0 | +4.4 | pulsegen bench, extracted pulse generator |
| window_trim_range (own row, smaller shift from tp code 4 to codes 0 and 7) | at least 25 % | 35.1 | 49.7 | 25.4 | pulsegen bench, extracted pulse generator |
| pulsegen.area_um2 | | 18,049 µm² | | | signoff's LVS of the drawn pulse generator |
| jitter, flow rows | | not built | | | |

The detector bench drives the pair from a trapezoid source behind 2 kohm, with 40 fF on each
input, in place of ring stage 1, so phase_offset_corners and phase_offset give the detector's
offset with that source, not its offset in the loop. The ss figure is 0.7 ps with the trapezoid
source; the offset with ring stage 1 driving the detector is not measured by the project.

In the loop bench the trim chose rd 9, 10 and 11, the RC timer cs 3, 1 and 6, and the band
search bands 6, 1 and 15 at tt, ss and ff. The loop locks at every corner. On transistors the
output edge settles to within 5 ps over 0.5 µs at 1.86 µs into the lock run at tt (1.70 µs after
the step) and 0.94 µs at ss (0.78 µs), and the settling run at ff settles at 1.04 µs (0.88 µs).
The slow part of the response is the loop's own pole beside the filter zero, which sits at 0.074 of the unity-gain frequency at tt and 0.10
at ff (loop step tail note), and how much of the step it carries depends on the frequency error
left by the alignment, so the lock run's length varies between runs (1.02 µs at tt in run D, the clean-clone run of the previous version).
Both the transistors and the model close the loop at the operating point for eight reference
edges and then take a quarter-period step of the reference, and the model's response stays
within 3.6 and 11.7 % of the transistors' at tt and ss and within 8.0 % over the ten transistor
cycles at ff.

The regulator puts vreg = 9/7·vctrl on the ring, so the highest locked vctrl after drift is
about 1.16 V at 1.71 V, inside the V/I converter's output range. The window ladder sits at 7/9
of its former shares of vdd and the filter resistor is 9.71 kΩ, so the ring's range, the
windows in vreg terms and the loop gain are as before (regulator gain note).

The crossing corners of the specification's ranges are run by `make crossings` and recorded in
`doc/crossings.rst`, which was made on the previous version and not regenerated for this one.
Of the blocks changed here, the ring bench was run at the four crossing corners and at ss with
its wire estimates doubled (ss_wiring, 725.3 MHz in the fastest band against 909.8 MHz bare), and
the filter's preset buffer and the window at slow-cold and fast-hot. At slow-cold the regulator
holds vreg within 0.7 % of 9/7·vctrl only down to 0.616 V, and is 14 % high at the bottom of the
wide window (0.556 V), a case that is open (regulator input note).

The loop bench measures the regulated ring in the whole `cspll` deck, takes cs from the replica
RC timer simulated at the corner, picks the band by a binary search with vctrl held at the mid
tap by the preset buffer, sets rd from the ring counts at the two trim taps as the logic does,
corrects the preset to within 0.5 MHz of 600 MHz, starts the ring from its latched common-mode
state with the window on the ring's crossing, closes the loop for eight reference edges, moves
the reference by a quarter VCO period, and runs the whole transistor loop with trap integration
until the output edge has moved by no more than 5 ps over the last 0.5 µs (checked at every
reference period from 0.6 µs after the step on, 2.5 µs at most). While it runs, the model's block figures are
measured on another core, and the model is run from the transistors' own phase step, starting
at its own lock point in the same band, for step_error_pct. Frequency error and phase drift are
taken over the last 20 reference cycles, the spur over the settled 0.5 µs of clk_out, and power
from vdd over the last 20 reference cycles. The spur figure is that of a noiseless transient and
says nothing about random jitter.

At ff the single transistor run took 2,492 s of CPU in run D, the previous version's clean-clone run, over the 30 minutes a corner
that the specification allows, so the bench uses the specification's two-run form there. The
settling run is the whole deck with the regulator, ring, clock buffer and divider replaced by a
behavioural ring stage (`model/ring_stage.va`) fitted to the ring's block runs at ff, every other
block as transistors. It starts as the single run does and runs until settled, and gives
freq_error_ppm, phase_drift_ps and spur_dbc. The ten-cycle run is the transistor deck after the
alignment, the pre-roll and the quarter-period step, stopped after exactly ten reference cycles.
The bench fails unless each of those cycles holds N output cycles (counted from half a ring period
before the locked output edge) and the correction has the right sign, and it takes power_mw and
step_error_pct, over those ten cycles, from this run (loop two-run form note).

![lock transient](doc/figures/lock_transient_tt.png)

The plot comes from the loop bench at tt (schematics, extracted pulse generator) in run F, and
`make loop` makes it again. The lower trace is the delay from each reference edge to the next
clk_out edge, relative to its final value. The first eight edges are the closed-loop lead-in
from the operating point, and the reference then moves by a quarter VCO period.

## Tools and commands

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with `venv`, make,
and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/cspll.toml` is signed off. `SIGNOFF OPEN` means that every item that failed
is listed in `signoff/pending`, each with its reason.

| command | what it does |
|---|---|
| `make loop` | sets up `build/venv`, runs the loop bench at tt and writes `doc/figures/lock_transient_tt.png` |
| `make check` | sets up `build/venv`, runs the unit tests, builds the layouts, then runs `signoff run signoff/cspll.toml` whole with each drawn block's own configuration (`signoff/pulsegen.toml`, on two cores) beside it, prints the block configurations' logs and `signoff/pending` |
| `make test` | lints the logic (Yosys read_slang, Verilator), runs its testbenches in Icarus, builds the model (OpenVAF, Verilator through ngspice vlnggen) and runs the Python unit tests |
| `make model-params` | runs the model bench at tt, ss and ff and at tt with 1.71 V and -40 °C and with 1.89 V and 125 °C, and writes the five files of `model/params` that the logic bench reads |
| `make blocks` | the block benches at `CORNER` (tt by default) |
| `make crossings` | the block benches at the crossing corners of `benches/crossings.toml` on `CROSSINGS_CORES` cores (8 by default), recorded in `doc/crossings.rst` |
| `make slice` | times a 200 ns slice of the transistor loop |
| `make layout` | writes the GDS of every drawn block to `build/layout` with `$PYTHON_EXE` (the tools' Python, which has klayout.db) |
| `make layout-png` | renders each drawn block's GDS to `doc/figures/layout_BLOCK.png` |
| `python3 scripts/cpu_by_run.py record OUT.csv --pid PID` | records the CPU time of every run under the project while the process PID (a sign-off) runs; `table OUT.csv` prints it |

`.ci/run` installs what the machine lacks and calls `make check`. The model parameter files are
generated files, written by `model/bench.py` from the transistor blocks at each corner through
`make model-params`, and all five come from this version's blocks.

## Cost of the sign-off

The table gives the CPU time of every run of run F, the clean-clone `.ci/run` of this version
whose figures are in the results table, sampled from /proc every second by
`scripts/cpu_by_run.py`, so a process loses at most one second. Run F took 27.5 minutes of wall
time and 143 CPU-minutes (user and system time of `.ci/run`, 8,577 s): about 1 minute of set-up,
unit tests and layout, 22 in the specification's runs of `signoff/cspll.toml` and 4.4 in its
faults, with `signoff/pulsegen.toml` running beside them on two cores for 18 minutes.

| bench | tt | ss | ff | samples (30 at tt) |
|---|---|---|---|---|
| loop (tt, ss: one transistor run and the model on a second thread; ff: two-run form) | 1008 | 654 | 495 + 122 (settling run) | |
| detector | 147 | 129 | 228 | 1350 (33 to 60 s each) |
| model (blocks and five cold starts) | 290 | 272 | 318 | |
| acquisition (three decks) | 50 | 38 | 62 | |
| ring | 32 | 26 | 39 | |
| vi_ac, vi, vi_start | 28, 12, 2 | 25, 10, 3 | 33, 14, 3 | |
| buffer | 1 | 1 | 1 | 30 |
| rccal | 0 | not sampled | not sampled | |
| logic (21 cases, no corners) | 609 | | | |
| faults: filter resistor (model bench), rccal capacitor | 246, 0 | 240, 0 | 302, not sampled | |
| `signoff/pulsegen.toml`: detector, pulsegen | 146, 358 | 127, 330 | 217, 327 | |
| make, unit tests, signoff | 46 | | | |

All figures are CPU seconds, and the runs sum to 139.5 CPU-minutes; "not sampled" marks an rccal
run that ended between two samples, so it took under a second. Both ceilings are met: the
sign-off aims at 45 minutes of wall time and 265 CPU-minutes with the drawn blocks. Run F ran
alone on the machine. Run E (57 minutes, 301 CPU-minutes, the previous version's clean-clone run,
beside two engineering runs), with the same benches and the same figures as far as this README
gives them, took 1.6 to 2.6 times the CPU of run F bench by bench: the transistor loop at tt ran its 1.86 µs lock at 403 s
of CPU per simulated µs in run F against about 830 s in run E. The cause of that factor was not
traced, so the ceilings are met on an idle machine and were missed on a loaded one. The longest
chain is the transistor loop at tt. The pulsegen bench takes 327 to 358 s a corner, mostly in a
band search and vctrl steps of 36 ns ring runs each reloaded, and a shorter form of it is not yet
in this version. The faults check took 262 s; the model bench runs its independent block runs
and its cold starts three at a time.

The model's step runs in the same loop benches took 0.66 s per simulated µs in run F, about 600
times less than the transistors. The loop bench drives ngspice as a shared library: the band search
runs as one transient with the band pins changed at pauses, the trim taps from the operating point
in the same load, the alignment and the lock in a second load, and the lock stops once settled.
Its model thread measures only what the step needs (the band found by the transistors' search,
the detector at N = 12), and at ff it goes on into the settling run, whose behavioural ring
stage cost 87 s of CPU per simulated µs in run F (125 to 150 s in the runs of the loop two-run
form note).

A mismatch sample of the detector bench measures only the offset, in one transient read at the
eighth and eleventh reference windows (detector sample cost note). The model bench's block runs
took 195 to 235 s of CPU a corner in run F with the extracted pulse generator in every detector
run, and its five cold starts 82 to 89 s together (model block cost and cold start cost notes).
The acquisition bench runs three decks, each with only the blocks it measures.

## Register map of cspll_ctrl

Writes take effect at the rising edge of ref_clk while reg_we is high, and read data is
combinational from the address. Unused bits and addresses read 0. Failure codes are listed in
`rtl/README.md`.

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x0 | control | 0 restart | 0 | W, reads 0 | 1 restarts acquisition from the start-up wait |
| | | 1 confirm | 1 | R/W | periodic confirming count in lock |
| 0x1 | n | 3:0 | 12 | R/W | ratio N. A written byte outside 10 to 14 is refused, n keeps its value and illegal_n is set. A legal write restarts acquisition. |
| 0x2 | tp | 2:0 | 4 | R/W | T_P code |
| 0x3 | status | 0 locked | 0 | R | the locked output |
| | | 1 fail | 0 | R | the fail output |
| | | 2 lost | 0 | R/W1C | a loss of lock since last cleared |
| | | 3 illegal_n | 0 | R/W1C | an illegal n was written since last cleared |
| | | 7:4 phase | 0 | R | 0 start-up, 1 RC timer, 2 band search, 3 trim, 4 steering and band steps, 5 hand-over, 6 locked, 7 failed |
| 0x4 | fail_code | 3:0 | 0 | R | failure code, above |
| 0x5 | band | 3:0 | 8 | R | the band output |
| 0x6 | rd | 4:0 | 12 | R | the rd output |
| 0x7 | cs | 2:0 | 3 | R | the cs output |
| 0x8 | rc_count | 7:0 | 0 | R | last RC timer count (67 after a time-out) |
| 0x9 | trim_low | 7:0 | 0 | R | dC bits 7:0 |
| 0xA | trim_high | 7:0 | 0 | R | dC bits 13:8, sign-extended |
| 0xB | steering | 4:0 pushes, 6:5 steps | 0 | R | pushes since the last trim or band step, band steps in this acquisition |
| 0xC–0xF | | | 0 | R | unused |

## Files

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top `cspll` |
| `layout/` | one klayout.db script a drawn block |
| `benches/` | ngspice decks of the block benches |
| `rtl/` | the logic cspll_ctrl and its make targets |
| `scripts/` | the loop bench, the crossing runs and the measurements they print |
| `model/` | the behavioural loop (Verilog-A ring, logic through d_cosim), its parameters at each corner, the model and logic benches |
| `tests/` | unit tests of the measurements and the model, the logic testbenches and the fault patches |
| `signoff/` | the sign-off configuration, the copy of the specification's limits and the pending list |
| `doc/` | design review table, design-failure notes and figures |

## Ports of cspll

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5 % |
| ref_in | in | 50 MHz reference, CMOS levels |
| en | in | enables bias and regulator |
| clk_out | out | output clock into 200 fF |
| ref_clk | out | buffered reference, the logic's clock |
| div_out, ds0 to ds5 | out | ÷N output; captured count (ds3..ds0, binary, N down to 1) and Gray wrap count (ds5, ds4) |
| win_hi, win_lo | out | vctrl above or below the window: 0.5367 and 0.4434 of vdd (narrow, for acquisition) or 0.6767 and 0.3267 of vdd (wide, for loss of lock) |
| rc_done | out | replica RC timer has reached its threshold |
| band0 to band3 | in | ring band, 0 fastest |
| rd0 to rd4 | in | R_D code, R_D = R_0·(1 + code/20), 32 codes; C_S switches with R_D so that R_D·C_S holds |
| cs0 to cs2 | in | C_S corner step, C_S × (0.64 + 0.12·code); the V/I converter's lead-zero capacitor follows it |
| tp0 to tp2 | in | ratio of T_P to half the ring period, 1.0 at code 4 |
| n0 to n3 | in | ratio N, 10 to 14 |
| div_en | in | divider and its clock tap on |
| track | in | detector drives the filter |
| steer_up, steer_dn | in | about 4 µA into or out of the filter while track is low |
| preset0, preset1 | in | vctrl and C1 to off, mid-window, trim tap low, trim tap high |
| rc_start | in | starts the replica RC timer |
| wide | in | selects the wide loss-of-lock thresholds of the window |
