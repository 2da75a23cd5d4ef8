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
voltage vctrl sets the regulator that supplies the ring. A TSPC ÷N counter acquires frequency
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

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (slowest band at win_lo) | at most 500 MHz | 293.6 | 195.2 | 455.5 | ring bench, schematic |
| range_high (fastest band at win_hi) | at least 700 MHz | 1030.9 | 740.1 | 1402.1 | ring bench, schematic |
| band_overlap | at least 15 % | 93.9 | 92.8 | 94.8 | ring bench, schematic |
| k_factor (all 16 rd codes) | 0.3 to 0.5 | 0.392 to 0.437 | 0.325 to 0.367 | 0.427 to 0.471 | detector bench, schematic |
| phase_offset_corners | ±50 ps | 0.73 | 1.62 | 0.81 | detector bench, schematic |
| phase_offset, 3σ of 30 mismatch samples | ±50 ps | -33.9 to 37.2 | | | detector bench, tt, schematic |
| duty_cycle_corners | 46 to 54 % | 49.56 | 50.56 | 48.96 | buffer bench, schematic |
| duty_cycle, 3σ of 30 mismatch samples | 46 to 54 % | 48.53 to 50.71 | | | buffer bench, tt, schematic |
| lock_typical_frequency, lock_frequency | at most 100 ppm | 9.2 | 22.5 | 0.2 | loop bench, schematic |
| lock_typical_phase, lock_phase | at most 20 ps | 0.92 | 8.02 | 0.33 | loop bench, schematic |
| reference_spur (stretch -35 dBc) | at most -33 dBc | -55.4 | -57.6 | -58.5 | loop bench, schematic |
| power (stretch 5 mW) | at most 9 mW | 2.49 | | | loop bench, tt, schematic |
| bandwidth, phase margin, lock time | model rows | not built | | | |
| jitter | at most 15 ps | not built | | | |
| model_agreement | at most 20 % | not built | | | |
| logic bench, reset test, flow | logic rows | not built | | | |

The figures come from one `signoff run signoff/cspll.toml` on this version. Rows not built
are listed in `signoff/pending` with their reasons, so the run ends in SIGNOFF OPEN, not PASS.

Every figure above is a schematic simulation (no layout exists yet) of the bench and corner
named. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, slow devices, resistors and capacitors
high) and ff (1.89 V, -40 °C, fast, low). The loop bench measures the regulated ring in the whole
`cspll` deck, picks the band and vctrl for 600 MHz within 2 mV, sets rd from the measured ring
gain as the bandwidth trim would, starts the ring from its latched common-mode state with the
reference a quarter VCO period from lock, and runs the whole transistor loop for 4 µs with trap
integration. Frequency error and phase drift are taken over the last 20 reference cycles, the
spur from the last 1 µs of clk_out, and power from vdd over the last 20 reference cycles. The
spur figure is that of a noiseless transient and says nothing about random jitter.

![lock transient](doc/figures/lock_transient_tt.png)

The plot is made by `make loop` (loop bench, tt, schematic). The lower trace is the delay from
each reference edge to the next clk_out edge, relative to its final value.

## Tools and commands

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with `venv`, make,
and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/cspll.toml` is signed off. `SIGNOFF OPEN` means that every item that failed
is listed in `signoff/pending`, each with its reason.

| command | what it does |
|---|---|
| `make loop` | sets up `build/venv`, runs the loop bench at tt and writes `doc/figures/lock_transient_tt.png` |
| `make check` | sets up `build/venv`, runs the unit tests, then `signoff run signoff/cspll.toml` whole, and prints `signoff/pending` |

`.ci/run` installs what the machine lacks and calls `make check`. `make model` runs the
behavioural loop of `model/loop.sp` (ideal blocks with the planned gains, K_VCO 500 MHz/V, not yet
fitted to the transistors), which locks from the same quarter-period error in about 1 µs and ends
at 2.3 ppm and 0.9 ps of drift over its last 20 reference cycles; `make blocks` the block benches at `CORNER` (tt by default), and
`make slice` times a 200 ns slice of the loop.

A 200 ns slice of the whole transistor loop at tt took 63 s of CPU, of which about 12 s is
loading and the operating point, so the loop runs at about 255 s of CPU per simulated µs with
ngspice's KLU solver on one thread. The 4 µs runs of the last sign-off took 1190 s at tt,
1071 s at ss and 1107 s at ff, side by side, and the whole `signoff run` took 31 to 33 minutes on
8 cores. The disabled divider accounts for more than half of the loop's CPU time, because its
306 transistors are evaluated at every step.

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
| win_hi, win_lo | out | vctrl above or below the window: 0.693 and 0.567 of vdd (narrow, for acquisition) or 0.873 and 0.416 of vdd (wide, for loss of lock) |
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
