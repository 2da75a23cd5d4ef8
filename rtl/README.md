# cspll_ctrl: control logic

`cspll_ctrl` runs the start-up sequence, the frequency acquisition, the bandwidth trim, the hand-over to the detector and the lock watch of cspll, and holds a small register block. It is clocked by ref_clk (50 MHz). The reset is asserted asynchronously and released through a two-flop synchroniser, and every flip-flop has a reset value, so every output is known from the first reset on. win_hi, win_lo and rc_done pass two-flop synchronisers. Every output to the analog blocks comes straight from a flip-flop.

div_state is sampled once at each rising edge of ref_clk, without a synchroniser. The divider captures it in the ring's clock domain a few ring cycles after each reference edge and holds it for the rest of the period, so the logic reads the previous edge's capture. The flow must constrain div_state as an input that is stable around the rising edge of ref_clk.

| file | contents |
|---|---|
| `cspll_ctrl.sv` | top: reset synchroniser, flag synchronisers, registers and sequencer |
| `cspll_seq.sv` | sequencer and acquisition state machine |
| `cspll_ring_count.sv` | ring-cycle counter from the captured divider state |
| `cspll_ratio.sv` | shift-and-add and compare engine for the rd code |
| `cspll_quotient.sv` | shift-and-add and restoring divider for the push gain |
| `cspll_regs.sv` | register block |
| `cspll_sync.sv`, `cspll_reset_sync.sv` | synchronisers |
| `rtl.mk` | make targets `lint`, `reset-test` and `rtl-test` |

## Ring-cycle counts

Each capture is decoded to a position p = wrap·N + (N − count) in [0, 4N), with wrap = 2·g1 + (g1 xor g0) from the Gray bits (g1 = div_state[5], g0 = div_state[4]) and count = div_state[3:0]. The ring cycles in one reference period are (p_now − p_previous) mod 4N, and a count of M periods is the sum of M such differences. A difference outside [0, 4N) reads as zero. A count is compared with its target M·N, and its error is e = count − M·N. A count starts after a settling wait, because the first captures after div_en rises, after a band change or after a push do not yet show the new frequency.

## Acquisition

Acquisition starts on its own after reset. Its steps are given in the order in which they run.

1. **Start-up.** All outputs are idle for START_WAIT cycles while bias and regulator start.
2. **RC timer.** rc_start, div_en and preset mid-window (01) go high. The count is the number of ref_clk rising edges after rc_start rises, up to and including the first edge at which rc_done is high. The synchroniser delays rc_done by two edges, and the logic subtracts them. A count of 24 to 66 sets cs by the table below and rc_start falls. A count below 24, or no rc_done by the 67th edge, ends acquisition with a failure (a 10 MHz reference gives about 8).
3. **Band search.** A binary search from band 8 with 16-cycle counts at mid-window. A trial whose count reaches 16·N keeps its bit (the slower half). The result is the slowest band that reaches 16·N, or band 0 if none does. The first trial waits max(PRESET_SETTLE, BAND_SETTLE, DIV_SETTLE) cycles, the others BAND_SETTLE.
4. **Bandwidth trim.** Preset 10 (tap low), a wait of max(PRESET_SETTLE, BAND_SETTLE), a 128-cycle count C_lo; preset 11 (tap high), a wait of PRESET_SETTLE, a count C_hi. With dC = C_hi − C_lo, rd = clamp(round(819.2·N/dC − 20), 0, 31), rounded half up. A dC of zero or less is a failure. The line through the two counts predicts the lock voltage as an offset x = ((C_lo + C_hi)/2 − 128·N)/dC from mid-window, in tap spans (positive below mid-window, where the ring is fast). While rd and the push gain are found, preset goes for PRESET_SETTLE cycles to tap low when x > 1/4, to tap high when x < −1/4, and to mid-window otherwise, and that tap's count scaled to 32 cycles (C_lo/4, C_hi/4 or (C_lo + C_hi)/8) stands for the first steering count. When x > NARROW_LOW/16 and band is not 15, or x < −NARROW_HIGH/16 and band is not 0, the lock voltage lies beyond a narrow window edge, and that first count takes a band step (step 6) before any push.
5. **Steering.** Preset is off and track low. Each count is evaluated as follows, in this order.
   - vctrl outside the narrow window and not pulled back by the error (win_hi with e ≤ 0, or win_lo with e ≥ 0), or the first count after the trim with a lock voltage predicted beyond an edge: band step, below.
   - a 128-cycle count with |e| ≤ 1, vctrl inside the window: hand-over.
   - a 32-cycle count with |e| ≤ FINE_ENTRY, vctrl inside the window: the next count is a 128-cycle count, without a push.
   - otherwise a push: steer_up when e < 0 (ring slow), steer_dn when e > 0, for round(|e|·gain/16) cycles after a 32-cycle count or round(|e|·gain/64) after a 128-cycle count, at least 1 and at most STEER_MAX. STEER_SETTLE cycles later the next count starts. It is a 128-cycle count when the last one was and |e| ≤ FINE_EXIT, otherwise a 32-cycle count. So the last measurement before the hand-over is always a 128-cycle count, and the last push is sized from its signed error.

   gain starts at round(STEER_GAIN·307.2/dC) for each acquisition, the push for the measured K_VCO (dC is 307.2 at 1000 MHz/V on vreg), within STEER_GAIN/4 to 4·STEER_GAIN. When two counts of the same length follow a push whose error was ADAPT_MIN or more and the new error is more than half the old one, gain is halved if the sign changed and raised by half if it did not, within STEER_GAIN/4 to 4·STEER_GAIN (at most 255). Sixteen pushes without a hand-over end acquisition with a failure.
6. **Band step.** band − 1 for win_hi or a lock voltage predicted above the window, band + 1 for win_lo or one predicted below it. After BAND_SETTLE cycles a 32-cycle count Ca is taken at the same vctrl, and rd is rescaled as (rd_new + 20) = round((rd_old + 20)·Cb/Ca), clamped to 0 to 31, with Cb the count evaluated before the step (scaled by 1/4 when it was a 128-cycle count). gain is scaled to round(gain·Cb/Ca) within the same limits. Ca is then evaluated as the next steering count, and the push count starts again. A step past band 0 or 15, or a third step in one acquisition, is a failure.
7. **Hand-over.** track goes high, and after PULLIN_WAIT cycles a 128-cycle count confirms lock when |e| ≤ 1. div_en then goes low, wide high and locked high. A confirming count that misses takes track low again, counts as a push, and is evaluated as a steering count.

| RC count | 24–28 | 29–31 | 32–34 | 35–38 | 39–43 | 44–49 | 50–58 | 59–66 |
|---|---|---|---|---|---|---|---|---|
| cs | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |

## Lock, loss of lock and failure

In lock the wide window is watched, after WIDE_SETTLE cycles of blanking while its comparators switch taps. Every CONFIRM_PERIOD cycles, when the control register's confirm bit is set (the default), div_en goes high for DIV_SETTLE cycles and a 128-cycle count. A count off by more than 1 from 128·N is a loss of lock, and so is a synchronised win_hi or win_lo. locked stays high during the confirming count. The check catches a wrong harmonic or a loop slipping cycles inside the window.

After a loss of lock, locked, track, wide and div_en fall, the status bit lost is set, and acquisition restarts from the start-up wait with the RC timer, as after a restart. n, tp and the control bits are kept. lost stays set until it is cleared, so a loss remains visible after the loop has locked again.

A failure sets fail and the failure code, and takes div_en, track, steer_up, steer_dn, preset, rc_start and wide low. band, rd and cs keep their last values for reading. The logic stays there until a restart (control bit 0, or a legal write of n) or a reset. A restart clears fail and the failure code.

| code | failure |
|---|---|
| 0 | none |
| 1 | RC count below 24 (reference too slow, such as 10 MHz) |
| 2 | RC count above 66, or no rc_done |
| 3 | band step past band 0 (reference above every band) |
| 4 | band step past band 15 (reference below every band) |
| 5 | no hand-over after 16 pushes |
| 6 | trim count difference zero or negative |
| 7 | a third band step |

## Registers

Writes take effect at the rising edge of clk while reg_we is high. reg_rdata is combinational from reg_addr. Unused bits and addresses read 0, and writes to them are ignored.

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

## Parameters

The parameters of `cspll_ctrl` are passed down to the sequencer. Waits are in reference cycles. The hand-over and lock tolerance (±1 count of 128·N), the RC count range (24 to 66), the 16 pushes and the two band steps are fixed in `cspll_seq.sv`.

| parameter | default | meaning |
|---|---|---|
| START_WAIT | 32 | start-up wait for bias and regulator |
| PRESET_SETTLE | 25 | wait after a preset change, 0.5 µs for 1 mV |
| DIV_SETTLE | 6 | wait after div_en rises before a count |
| BAND_SETTLE | 6 | wait after a band change before a count |
| STEER_SETTLE | 4 | wait after a push before a count |
| STEER_GAIN | 36 | starting push length, in sixteenths of a cycle per count of a 32-cycle error (1 to 63) |
| STEER_MAX | 255 | longest push |
| FINE_ENTRY | 1 | largest 32-cycle error that moves on to 128-cycle counts |
| FINE_EXIT | 16 | largest 128-cycle error that stays with 128-cycle counts |
| ADAPT_MIN | 4 | smallest pushed error that adjusts the gain |
| NARROW_LOW | 17 | narrow window's low edge below mid-window, in sixteenths of the tap span |
| NARROW_HIGH | 12 | narrow window's high edge above mid-window, in sixteenths of the tap span |
| PULLIN_WAIT | 100 | pull-in time after track rises, before the confirming count |
| WIDE_SETTLE | 8 | blanking of the window flags after wide rises (at most 255) |
| CONFIRM_PERIOD | 4096 | cycles between confirming counts in lock |

STEER_GAIN follows from the steering current. About 4 µA into 150 pF moves vctrl by 26.7 mV/µs. The regulator puts 9/7 of vctrl on the ring, so 1000 MHz/V on vreg is 1286 MHz/V on vctrl, and the push moves the ring by 0.69 MHz per reference cycle. One count of a 32-cycle error is 1.5625 MHz, so a count needs 2.28 cycles of push (36/16). The trim taps lie 7/9 as far apart as the ring's own 120 mV, so dC and the rd code do not change with the regulator's gain, but the push does. NARROW_LOW and NARROW_HIGH lie between the window ladder's ratios (16.9 and 11.6) and the trip points measured at every corner (17.6 to 17.9 and 12.8 to 13.1).

## Verification

| command | what runs | result |
|---|---|---|
| `make lint` | Yosys `read_slang`, `hierarchy -top cspll_ctrl`, `proc`, `check -assert`, then `verilator --lint-only -Wall` | no warning from either |
| `make reset-test` | `tests/rtl/reset_tb.sv` in Icarus: random X-free inputs, alternating with a crude counting ring that takes the sequencer through every state, a reset at the start and one in mid-run | `unknown_outputs = 0` over 60006 cycles |
| `make rtl-test` | `tests/rtl/ratio_tb.sv` (13096 rd cases and 15499 push gain cases against integer references of the trim, rescale and gain rules) and `tests/rtl/ctrl_tb.sv` (the logic around a behavioural ring, divider, filter, window and RC timer) | `failures = 0` in both |

The three targets fail when a tool is missing, a simulation does not run to its summary line, or a figure is not zero. `ctrl_tb.sv` covers a cold start at N = 10 to 14, steering gains of 0.4 to 2.5 times nominal, RC counts against ceil(τ/20 ns) and the cs table, RC counts out of range, a 10 MHz reference, a reference above and below every band, one and two band steps with the rd rescale, a band step predicted by the trim beyond either edge and none inside the low edge, a third step, illegal and legal writes of n, an exit from the wide window, a wrong harmonic and a 6 MHz step found by the confirming count, the confirming count switched off, a restart and a reset during acquisition. It checks the frequency error at every hand-over against 0.8 MHz. Lock times in its behavioural ring (K_VCO about 1000 MHz/V on vreg, 9/7 of that on vctrl, no loop dynamics) are 21.9 to 22.4 µs from reset or restart at N = 10 to 14. They say nothing of the lock time of the model bench.

`tests/faults/logic_handover.patch` widens the hand-over test to ±8 counts, and `make rtl-test` fails on it.

A Yosys synthesis (`synth`, then `dfflibmap` and `abc` with sky130_fd_sc_hd at tt, 25 °C, 1.80 V) gives 304 flip-flops and 25 743 µm² of cell area, before placement.
