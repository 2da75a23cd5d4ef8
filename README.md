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

The figures below come from `signoff run signoff/cspll.toml` on a clean clone of this version
(`.ci/run`, HOME empty), which ended in SIGNOFF OPEN in 76 minutes on 8 cores (lock passed, spec 30 of 36 items, faults
3 of 3): every item that failed is listed in `signoff/pending`. Every figure is a schematic simulation. Corners are tt (1.8 V, 27 °C), ss
(1.71 V, 125 °C, slow devices, resistors and capacitors high) and ff (1.89 V, -40 °C, fast, low).

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (slowest band at win_lo) | at most 500 MHz | 295.6 | 194.4 | 461.9 | ring bench |
| range_high (fastest band at win_hi) | at least 700 MHz | 1090.9 | 783.1 | 1485.3 | ring bench |
| band_overlap | at least 15 % | 79.3 | 78.0 | 81.0 | ring bench |
| k_factor (all 32 rd codes) | 0.3 to 0.5 | 0.388 to 0.432 | 0.353 to 0.426 | 0.378 to 0.426 | detector bench |
| phase_offset_corners | ±50 ps | -2.5 | -10.1 | -1.3 | detector bench |
| phase_offset (30 samples at tt, 3σ about the mean) | ±50 ps | mean -4.2, σ 6.3, -23.0 to +14.7 | | | detector bench, statistics read from the sample logs |
| duty_cycle_corners | 46 to 54 % | 50.9 | 51.0 | 50.5 | buffer bench |
| duty_cycle (30 samples at tt, 3σ about the mean) | 46 to 54 % | mean 50.9, σ 0.45, 49.5 to 52.3 | | | buffer bench, statistics read from the sample logs |
| bandwidth_low, bandwidth_high (N = 10, 12, 14) | 1.5 to 3.5 MHz | 1.82, 1.78, 1.86 | 1.89, 1.87, 1.95 | 1.74, 1.68, 1.69 | model bench |
| phase_margin (N = 10, 12, 14) | at least 50° | 73.1, 73.3, 73.0 | 72.4, 72.5, 72.1 | 73.1, 73.3, 73.3 | model bench |
| lock_time (N = 10, 12, 14) | at most 30 µs | 22.5, 19.6, 21.9 | 20.2, 23.1, 22.2 | 24.0, 18.9, 19.0 | model bench with the logic |
| acquisition rows (count, RC count, settling, trim step, leakage, window order) | own rows | met, RC count 41, settle 0.26 µs | met, 55, 0.34 µs | met, 31, 0.20 µs | acquisition bench |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 3.4 | 7.9 | 11.3 | loop bench |
| lock_typical_phase, lock_phase | at most 20 ps | 0.77 | 2.2 | 3.8 | loop bench |
| reference_spur (stretch -35 dBc) | at most -33 dBc | -56.3 | -64.9 | -51.5 | loop bench |
| power (stretch 5 mW) | at most 9 mW | 2.99 | | | loop bench |
| model_agreement | at most 20 % | 8.7 | 11.9 | 10.5 | loop bench with the model |
| lead_zero (every cs code) | own row, ±8 % | 0.3 | 2.0 | -3.2 | vi_ac bench |
| rc_timer_cycles | own row, 24 to 66 | 40.7 | 54.5 | 30.5 | rccal bench |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 of 21 cases fail, 0 unknown | | | logic bench on the committed parameter files |
| jitter, flow rows | | not built | | | |

In the model bench at tt the V/I converter's lead zero (3.336 MHz) sits on the detector pole (3.341 MHz). In the
loop bench the trim chose rd 10, 12 and 12, the RC timer cs 3, 1 and 6, and the band search
bands 6, 1 and 15 at tt, ss and ff. The loop locks at every corner, and the output edge settles
to within 1.1, 4.2 and 4.2 ps over 0.5 µs at 1.16, 0.96 and 1.16 µs after the step at tt, ss and ff. Both the transistors and the model
close the loop at the operating point for eight reference edges and then take a quarter-period
step of the reference. The model's detector steering follows the measured large-signal shape
of the detector (quarter-period runs of the detector block), and its response stays within 8.7,
11.9 and 10.5 % of the transistors' at tt, ss and ff.

The crossing corners of the specification's ranges are run by `make crossings` and recorded in
`doc/crossings.rst`. Every block bench works there, and the clock buffer's duty cycle at
slow-cold spans 47.6 to 51.6 % at 3σ of 30 samples, inside the duty_cycle row.

The loop bench measures the regulated ring in the whole `cspll` deck, takes cs from the replica
RC timer simulated at the corner, picks the band by a binary search with vctrl held at the mid
tap by the preset buffer, sets rd from the ring counts at the two trim taps as the logic does,
corrects the preset to within 0.5 MHz of 600 MHz, starts the ring from its latched common-mode
state with the window on the ring's crossing, closes the loop for eight reference edges, moves
the reference by a quarter VCO period, and runs the whole transistor loop with trap integration
until the output edge has moved by no more than 5 ps over the last 0.5 µs (checked every 0.1 µs
from 0.8 µs after the step on, 2.5 µs at most). While it runs, the model's block figures are
measured on another core, and the model is run from the transistors' own phase step, starting
at its own lock point in the same band, for step_error_pct. Frequency error and phase drift are
taken over the last 20 reference cycles, the spur over the settled 0.5 µs of clk_out, and power
from vdd over the last 20 reference cycles. The spur figure is that of a noiseless transient and
says nothing about random jitter.

![lock transient](doc/figures/lock_transient_tt.png)

The plot comes from the loop bench at tt (schematic) in the sign-off run of this version, and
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
| `make check` | sets up `build/venv`, runs the unit tests, then `signoff run signoff/cspll.toml` whole, and prints `signoff/pending` |

| `make test` | lints the logic (Yosys read_slang, Verilator), runs its testbenches in Icarus, builds the model (OpenVAF, Verilator through ngspice vlnggen) and runs the Python unit tests |
| `make model-params` | runs the model bench at tt, ss and ff and at tt with 1.71 V and -40 °C and with 1.89 V and 125 °C, and writes the five files of `model/params` that the logic bench reads |
| `make blocks` | the block benches at `CORNER` (tt by default) |
| `make crossings` | the block benches at the crossing corners of `benches/crossings.toml` on `CROSSINGS_CORES` cores (8 by default), recorded in `doc/crossings.rst` |
| `make slice` | times a 200 ns slice of the transistor loop |

`.ci/run` installs what the machine lacks and calls `make check`. The model parameter files are
generated files, written by `model/bench.py` from the transistor blocks at each corner through
`make model-params`, and all five come from this version's blocks.

The whole transistor loop costs about 760 to 820 s of CPU per simulated µs (1002 MOSFETs, 6051
equations, about 31 s to load), against about 255 s on the first loop. The loop bench therefore
drives ngspice as a shared library: the band search and the trim taps run in one load, the
alignment and the lock in a second, and the lock stops once settled. In the sign-off run the lock
took 929, 728 and 953 s of CPU at tt, ss and ff, with the model's block figures (917 to 964 s) on
a second core. The model runs a 30 µs cold start with the logic in about 40 s of CPU and a 4 µs
step in 3 to 4 s (model notes); the two were not timed side by side on one machine load.

The whole sign-off on a clean clone took 76 minutes of wall time on 8 cores: about 3 minutes of
set-up and unit tests, 73 in the specification's runs and half a minute in the faults, two of
which are judged by block benches (vi_ac and rccal) and one by the logic testbench. Runs start in the order of the specification's rows, so the
three loop runs wait 39 minutes behind the model bench, the detector's corners and its 30
mismatch samples (about 300 s of CPU each), and then take 33 minutes on a fully loaded machine.
The time steps of a detector sample and what they buy are recorded in
`doc/notes/detector-bench-cost.md`.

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
