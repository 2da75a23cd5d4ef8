"""Closed-loop transistor bench of cspll."""

import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, loopmodel, rules  # noqa: E402
from scripts import measure, ngshared  # noqa: E402

F_REF = 50e6
N_RATIO = 12
F_TARGET = N_RATIO * F_REF
LOCK_US = float(os.environ.get("LOOP_SLICE_NS", "2500")) / 1e3
TOLERANCE_HZ = 0.5e6
STEP = 1 / (F_TARGET * 50)

# the lock run stops once the output edge has moved by no more than a quarter of the
# 20 ps phase row over the last 0.5 us, checked at every reference period from 0.6 us after
# the step on, or at 2.5 us; the spur is taken over that same last window
SETTLE_MIN = 0.6e-6
SETTLE_STEP = 1 / F_REF
SETTLE_WINDOW = 0.5e-6
SETTLED_PS = 5.0
SPICE = None
LOCK_SAVES = ["v(clk_out)", "v(ref_in)", "i(vsup)", "v(xdut.vctrl)"]

# The closed loop runs from the operating point with the window on the ring's crossing for
# PREROLL_EDGES reference edges, and only then does the reference move by a quarter period.
# The pulse generator's replica regulator takes about 150 ns from the first edge to settle
# the window's width and delay, and the regulator and ring start up over about 100 ns; a step
# at the operating point puts all of that into the response. Track stays high throughout,
# because raising it costs the V/I converter about 25 fC into the filter, a few hundred ps
# of phase.
REF_START = 10e-9
PREROLL_EDGES = 8

TP_CODE = 4

# Open-loop ring runs. A start from the operating point leaves the regulator 0.5 MHz short
# of its settled frequency after 20 ns and 0.2 MHz after 30 ns, while a band change settles
# to 0.2 MHz within 2 ns. The band search therefore runs in one transient, and its 10 ns
# windows hold the settled frequency to 0.1 MHz against the reference's kicks. The trim taps
# start from the operating point with vctrl at the tap, because the preset buffer would take
# over 200 ns to move it, and their common start-up error cancels in the count difference.
RING_SAVES = ["v(xdut.ph3)", "v(xdut.phb3)", "v(xdut.vctrl)"]
BAND_START = 30e-9
BAND_SETTLE = 4e-9
BAND_WINDOW = 10e-9
TAP_START = 20e-9
TAP_WINDOW = 1 / F_REF

# Corners in the specification's two-run form. The single transistor run at ff took 2492 s of
# CPU (lock 1.98 us), over the 30 minutes (1800 s) a corner may take, and tt and ss took 1414 and
# 1292 s. There a settling run with a behavioural ring gives the lock figures, and ten
# reference cycles on transistors alone, started in lock, show the count and the correction.
TWO_RUN_CORNERS = ("ff",)
TEN_CYCLES = 10
# the model's step against ten cycles runs on to its own lock point
MODEL_SETTLE = 3e-6

# Settling run. The ring, its regulator, the clock buffer and the idle divider give way to
# model/ring_stage.va, fitted to the ring's block runs. Its stage pair drives ph1 and phb1
# through 2 kohm and 40 fF as in the detector's block runs, and rests at mid-swing outside the
# live span, from LIVE_LEAD before each detector window to LIVE_TRAIL after it, where the
# step is held to 1/50 of the ring period. Elsewhere the step may grow to SETTLE_MAX_STEP.
STAGE_OSDI = ROOT / "build" / "model" / "ring_stage.osdi"
SETTLE_MAX_STEP = float(os.environ.get("LOOP_SETTLE_MAX_STEP", "1e-9"))
LIVE_STEPS = float(os.environ.get("LOOP_SETTLE_LIVE_STEPS", "50"))
LIVE_LEAD = 2.5e-9
LIVE_TRAIL = 0.5e-9
LIVE_EDGE = 0.2e-9
SETTLE_ALIGN = 70e-9
SETTLE_SAVES = ["v(xdut.phase)", "v(ref_in)", "v(xdut.vctrl)", "v(xdut.p)"]
SETTLE_DROPPED = ("xldo", "xring", "xbuf", "xdiv", "cw_ph3", "cw_phb3", "cw_vreg", "cw_clk_div")

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
TWO_RUN = CORNER in TWO_RUN_CORNERS
TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))

PORTS = ("vdd 0 ref_in en clk_out ref_clk div_out ds0 ds1 ds2 ds3 ds4 ds5 win_hi win_lo rc_done "
         "band0 band1 band2 band3 rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 tp0 tp1 tp2 n0 n1 n2 n3 "
         "div_en track steer_up steer_dn preset0 preset1 rc_start wide")


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


CODES = {"rd": 0, "cs": 0, "tp": TP_CODE}


def levels(band, track, preset):
    pins = {"en": 1, "div_en": 0, "track": track, "steer_up": 0, "steer_dn": 0, "rc_start": 0, "wide": 0}
    pins.update(bits("preset", preset, 2))
    pins.update(bits("band", band, 4))
    pins.update(bits("rd", CODES["rd"], 5))
    pins.update(bits("cs", CODES["cs"], 3))
    pins.update(bits("tp", CODES["tp"], 3))
    pins.update(bits("n", N_RATIO, 4))
    return pins


def reference(ref_delay):
    """Arguments of the reference source's pulse."""
    return f"0 {VDD} {ref_delay:.4e} 1e-10 1e-10 {0.5 / F_REF - 100e-12:.4e} {1 / F_REF:.4e}"


def stimulus(band, track, preset, ref_delay):
    lines = [f"vsup vdd 0 {VDD}", f"vref ref_src 0 pulse({reference(ref_delay)})", "rref ref_src ref_in 50"]
    for pin, level in levels(band, track, preset).items():
        lines.append(f"v_{pin} d_{pin} 0 {VDD * level}")
        lines.append(f"r_{pin} d_{pin} {pin} 1k")
    lines += ["cload clk_out 0 200f", "cref_clk ref_clk 0 30f", "cdiv div_out 0 5f",
              "cflags win_hi 0 5f", "cflag_lo win_lo 0 5f", "cflag_rc rc_done 0 5f"]
    lines += [f"cds{k} ds{k} 0 5f" for k in range(6)]
    lines.append(f"xdut {PORTS} cspll")
    return lines


def initial_state(vctrl, ring_level):
    # ring from its latched common-mode state; the filter preset only when given
    state = {} if vctrl is None else {"xdut.vctrl": vctrl, "xdut.xlpf.c1": vctrl}
    for stage in range(4):
        level = 0.0 if stage % 2 == 0 else ring_level
        state[f"xdut.ph{stage}"] = level
        state[f"xdut.phb{stage}"] = level
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in state.items())


def load(name, band, track, preset, ref_delay, vctrl):
    lines = [f"cspll loop bench {name}",
             f".include {HEADER}", f".include {NETLIST}", f".include {ROOT / 'circuits' / 'cspll.sp'}"]
    lines += stimulus(band, track, preset, ref_delay)
    lines.append(initial_state(vctrl, 0.64 * VDD if vctrl is None else blocks.REGULATOR_GAIN * vctrl))
    # klu: about half the time of the default solver on the whole deck. Device bypass is left
    # off: it saved a third of the time but let the locked phase wander by 100 ps.
    lines += [".options method=trap klu", ".end"]
    deck = WORK / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    clock = ngshared.Clock()
    SPICE.load(deck)
    report(f"load {name}", clock)


def set_pins(**pins):
    for pin, level in pins.items():
        SPICE.command(f"alter @v_{pin}[dc] = {VDD * level}")


def set_band(band):
    set_pins(**bits("band", band, 4))


def report(name, clock, simulated=None):
    wall, cpu = clock.lap()
    rate = f", {cpu / (simulated * 1e6):.0f} s cpu per simulated us" if simulated else ""
    length = f" for {simulated * 1e9:.0f} ns" if simulated else ""
    print(f"# {name}: {wall:.0f} s wall, {cpu:.0f} s cpu{length}{rate}", flush=True)


def transient(name, stop, saves):
    clock = ngshared.Clock()
    SPICE.transient(STEP, stop, saves)
    report(name, clock, SPICE.now())


def waves(*names):
    t = SPICE.vector("time")
    return t, [SPICE.vector(name) for name in names]


def rc_timer():
    """cs code from the replica RC timer at this corner, as the logic sets it."""
    session = blocks.Session(WORK / "rc_timer", HEADER, NETLIST, VDD)
    blocks.measure_bias(session)
    timer = blocks.measure_rccal(session)
    if not rules.rc_count_valid(timer["count"]):
        raise RuntimeError(f"RC timer count {timer['count']} is outside its valid range")
    print(f"# rc timer {timer['tau_s'] * 1e6:.3f} us, count {timer['count']}, cs code {timer['cs']}",
          flush=True)
    return timer["cs"]


def ring_measure(t_start, t_stop):
    """Ring frequency and mean vctrl over a window of the run so far."""
    t, (ph3, phb3, vctrl) = waves(*RING_SAVES)
    edges = measure.crossings(t, ph3 - phb3, 0.0)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero((edges >= t_start) & (edges <= t_stop)) < 3:
        return 0.0, float(np.mean(vctrl[inside]))
    return measure.mean_frequency(edges, t_start, t_stop), float(np.mean(vctrl[inside]))


def ring_frequency(name):
    """Ring frequency and mean vctrl of a short open-loop run from the operating point."""
    stop = TAP_START + TAP_WINDOW
    transient(name, stop, RING_SAVES)
    return ring_measure(TAP_START, stop)


def choose_band():
    """Binary band search with vctrl held at the mid tap, then the nearer of the last two bands.

    Every band runs in one transient, changed at a pause, so only the first pays the start-up."""
    low, high = 0, 15
    measured = {}
    band = (low + high) // 2
    set_band(band)
    clock = ngshared.Clock()
    end = BAND_START + BAND_WINDOW
    limit = end + 5 * (BAND_SETTLE + BAND_WINDOW)
    SPICE.transient(STEP, limit, RING_SAVES, end)
    while True:
        measured[band] = ring_measure(end - BAND_WINDOW, end)
        print(f"# band {band} at {measured[band][1]:.4f} V: {measured[band][0] / 1e6:.1f} MHz", flush=True)
        if low < high:
            if measured[band][0] > F_TARGET:
                low = band + 1
            else:
                high = band
        if low < high:
            band = (low + high) // 2
        elif low not in measured:
            band = low
        else:
            break
        set_band(band)
        end = SPICE.now() + BAND_SETTLE + BAND_WINDOW
        SPICE.resume(RING_SAVES, end, limit)
    report("band search", clock, SPICE.now())
    candidates = [b for b in (low - 1, low) if b in measured]
    band = min(candidates, key=lambda b: abs(measured[b][0] - F_TARGET))
    return band, measured[band]


def trim(band, mid):
    """Ring at the trim taps through the preset buffer: the lock point by a quadratic fit, rd as the logic sets it."""
    set_band(band)
    points = {}
    for preset, name in ((2, "low"), (3, "high")):
        set_pins(**bits("preset", preset, 2))
        points[name] = ring_frequency(f"trim_{name}")
    points["mid"] = mid
    taps = [points[name][1] for name in ("low", "mid", "high")]
    freqs = [points[name][0] for name in ("low", "mid", "high")]
    for v, f in zip(taps, freqs):
        print(f"# band {band} vctrl {v:.4f} V: {f / 1e6:.2f} MHz", flush=True)
    if min(freqs) <= 0:
        raise RuntimeError("the ring did not oscillate at a trim tap")
    counts = [int(f * 128 / F_REF) for f in freqs]
    CODES["rd"] = rules.rd_from_counts(counts[0], counts[2], N_RATIO)
    fit = np.polyfit(taps, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, F_TARGET]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and taps[0] - 0.2 < r.real < taps[-1] + 0.2]
    if not roots:
        raise RuntimeError(f"{F_TARGET / 1e6:.0f} MHz is not reached in the chosen band")
    vlock = min(roots, key=lambda r: abs(r - taps[1]))
    slope = np.polyval(np.polyder(fit), vlock)
    print(f"# band {band}, lock near {vlock:.4f} V, K_VCO {slope / 1e6:.0f} MHz/V, trim counts "
          f"{counts[0]} and {counts[2]}, rd code {CODES['rd']}", flush=True)
    return vlock, slope


def align(band, vlock, slope):
    """Correct the preset from the measured frequency, then find the windows against the detector's ring stage."""
    period = 1 / F_TARGET
    for attempt in range(4):
        load(f"align{attempt}", band, 0, 0, 10e-9, vlock)
        saves = ["v(xdut.ph1)", "v(xdut.phb1)", "v(xdut.p)"]
        transient(f"align{attempt}", 90e-9, saves)
        t, (ph1, phb1, p) = waves(*saves)
        rises = measure.crossings(t, ph1 - phb1, 0.0)
        rises = rises[rises > 30e-9]
        error = measure.mean_frequency(rises, 30e-9, 90e-9) - F_TARGET
        print(f"# align {attempt}: vctrl {vlock:.5f} V, {error / 1e6:+.3f} MHz from lock", flush=True)
        if abs(error) <= TOLERANCE_HZ:
            break
        vlock -= error / slope
    else:
        raise RuntimeError(f"vctrl preset not within {TOLERANCE_HZ / 1e6:.1f} MHz of lock")
    starts = measure.crossings(t, p, VDD / 2, "rise")
    ends = measure.crossings(t, p, VDD / 2, "fall")
    centre = None
    for start in starts[starts > 50e-9]:
        after = ends[ends > start]
        if after.size:
            centre = 0.5 * (start + after[0])
            break
    if centre is None:
        raise RuntimeError("no detector window found in the alignment run")
    before = rises[rises < centre]
    offset = (centre - before[-1]) % period
    shift = -offset % period
    print(f"# window centre {offset * 1e12:.0f} ps after a rising crossing, ref moved by "
          f"{shift * 1e12:.0f} ps onto it, {error / 1e6:+.3f} MHz from lock", flush=True)
    return vlock, shift, error


def settled_drift(t_now, switch):
    """Peak-to-peak output edge against the reference over the settling window, in ps."""
    t, (clk, ref) = waves("v(clk_out)", "v(ref_in)")
    out_edges = measure.crossings(t, clk, VDD / 2, "rise")
    ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
    period = 1 / F_TARGET
    refs = ref_edges[ref_edges < t_now - period]
    offsets = measure.edge_offsets(out_edges, refs, refs[0], refs[-1], period)
    np.savetxt(WORK / "lock_offsets.txt", np.column_stack([refs, offsets]), fmt="%.6e",
               header=f"reference edge (s), output edge after it (s), unwrapped; step at {switch:.6e} s")
    return measure.phase_drift_ps(out_edges, ref_edges, t_now - SETTLE_WINDOW, t_now - period, period)


def closed_loop_start(shift):
    """Track on and the reference at its aligned delay; that delay, and the time of the step
    after the pre-roll edges, while the reference is low under both timings."""
    set_pins(track=1)
    delay = REF_START + shift
    SPICE.command(f"alter @vref[pulse] = [ {reference(delay)} ]")
    return delay, delay + (PREROLL_EDGES - 1) / F_REF + 12e-9


def lock_run(shift):
    """Closed loop from the operating point with the window on the ring's crossing, then a
    quarter-period step of the reference, until the phase has settled."""
    delay, switch = closed_loop_start(shift)
    stop = LOCK_US * 1e-6
    clock = ngshared.Clock()
    if stop <= switch:
        transient("lock", stop, LOCK_SAVES)
        return switch, None
    SPICE.transient(STEP, stop, LOCK_SAVES, switch)
    SPICE.command(f"alter @vref[pulse] = [ {reference(delay + 0.25 / F_TARGET)} ]")
    if LOCK_US < 1.0:
        SPICE.resume(LOCK_SAVES, None, stop)
        report("lock", clock, SPICE.now())
        return switch, None
    run_until_settled("lock", LOCK_SAVES, switch, stop, lambda pause: settled_drift(pause, switch), clock)
    report("lock", clock, SPICE.now())
    return switch, waves(*LOCK_SAVES)


def run_until_settled(label, saves, switch, stop, drift_at, clock):
    """Resume the paused transient one reference period at a time from SETTLE_MIN after the
    step until drift_at(pause) is SETTLED_PS or less, or the stop."""
    pause = min(switch + SETTLE_MIN, stop)
    SPICE.resume(saves, pause, stop)
    while True:
        drift = drift_at(pause)
        print(f"# {label} at {pause * 1e6:.2f} us: {drift:.1f} ps over the last {SETTLE_WINDOW * 1e6:.2f} us, "
              f"{ngshared.Clock.thread_cpu() - clock.cpu:.0f} s cpu", flush=True)
        if drift <= SETTLED_PS or pause >= stop * (1 - 1e-9):
            return
        pause = min(pause + SETTLE_STEP, stop)
        SPICE.resume(saves, pause if pause < stop else None, stop)


def figures(t, clk, supply, out_edges, ref_edges):
    stop = t[-1]
    last = stop - 20 / F_REF
    return {
        "freq_error_ppm": abs(measure.freq_error_ppm(out_edges, last, stop, F_TARGET)),
        "phase_drift_ps": measure.phase_drift_ps(out_edges, ref_edges, last, stop - 1 / F_TARGET,
                                                 1 / F_TARGET),
        "spur_dbc": measure.spur_dbc(t, clk, F_TARGET, F_REF, stop - SETTLE_WINDOW, stop),
        "power_mw": measure.power_mw(t, -supply, VDD, last, stop),
    }


def step_error(params, band, vlock, start, out_edges, ref_edges, lock=None):
    """The model from the transistors' own start and phase step, against their response.

    With lock, the transistors' lock point, their run is short of settling: the model then
    runs on until MODEL_SETTLE after the step, and each response is taken against its own lock
    point instead of its last edge."""
    period = 1 / F_TARGET
    switch, stop, error = start
    ref_edges = ref_edges[ref_edges < stop - period]
    offsets = measure.edge_offsets(out_edges, ref_edges, ref_edges[0], ref_edges[-1], period)
    after = ref_edges > switch
    first = int(np.argmax(after))
    # the model starts from its own lock point in the band, since its ring table comes from the
    # ring block alone and the transistors' vctrl would start it several MHz away, moved by the
    # frequency error that the transistors' ring showed at this start
    ring = loopmodel.Ring(params)
    try:
        point = ring.vctrl_for(band, F_TARGET)
        vctrl = ring.vctrl_for(band, F_TARGET + error)
    except loopmodel.TrimError as failure:
        raise RuntimeError(f"the model's band {band} does not reach {F_TARGET / 1e6:.0f} MHz") from failure
    print(f"# model lock point {point:.4f} V against {vlock:.4f} V on transistors, started at "
          f"{vctrl:.4f} V", flush=True)
    state = dict(CODES, band=band, vctrl=vctrl)
    final = offsets[-1] if lock is None else lock
    model_stop = stop + 2 / F_REF if lock is None else switch + MODEL_SETTLE
    start_error, step = offsets[0] - final, offsets[first] - final
    times = ref_edges[after] - ref_edges[first]
    # neither loop has quite reached its lock point by the end, and each response is taken
    # from its own last edge, so the model's step is set once more from its first run
    target = step
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for _ in range(2):
        model_refs, model_offsets = loopmodel.step_response(
            params, N_RATIO, state, start_error, model_stop, WORK / "step",
            step_edges=first, step_error_s=target)
        model_times = model_refs - model_refs[0]
        kept = model_times < times[-1] + 1 / F_REF
        model_final = model_offsets[kept][-1] if lock is None else model_offsets[-1]
        target += step - (model_offsets[0] - model_final)
    # the model thread has ended by now, so every child since is a step run
    after_runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after_runs.ru_utime + after_runs.ru_stime) - (children.ru_utime + children.ru_stime)
    simulated = 2 * model_stop
    print(f"# model step runs: {cpu:.1f} s cpu for {simulated * 1e6:.2f} us, "
          f"{cpu / (simulated * 1e6):.2f} s cpu per simulated us", flush=True)
    print(f"# phase {start_error * 1e12:.0f} ps at the start, step to {step * 1e12:.0f} ps after "
          f"{first} edges; the model's first offset {(model_offsets[0] - model_final) * 1e12:.0f} ps",
          flush=True)
    if lock is None:
        return measure.step_error_pct(times, offsets[after], model_times[kept], model_offsets[kept])
    return measure.step_error_pct(times, offsets[after], model_times[kept], model_offsets[kept],
                                  final, model_final)


def ten_cycles(shift):
    """Closed loop as in lock_run up to the reference step, then exactly ten reference cycles."""
    delay, switch = closed_loop_start(shift)
    first = delay + 0.25 / F_TARGET + PREROLL_EDGES / F_REF
    # one output edge past the last reference edge gives its offset; the stop is on a 10 ps
    # grid, which the transient's four printed digits hold exactly
    stop = np.ceil((first + TEN_CYCLES / F_REF + 1.5 / F_TARGET) / 10e-12) * 10e-12
    clock = ngshared.Clock()
    SPICE.transient(STEP, stop, LOCK_SAVES, switch)
    SPICE.command(f"alter @vref[pulse] = [ {reference(delay + 0.25 / F_TARGET)} ]")
    SPICE.resume(LOCK_SAVES, None, stop)
    report("ten cycles", clock, SPICE.now())
    return switch, waves(*LOCK_SAVES)


def ten_cycle_checks(t, vctrl, out_edges, ref_edges, switch, kvco):
    """Output edges in each of the ten reference cycles after the step, and the correction's
    sign; the lock point is the mean offset of the last two edges before the step.

    Each cycle is counted from half a ring period before the locked output edge, one reference
    period on. Counted from the reference edge itself, a cycle gains or loses an edge wherever
    the returning output edge crosses it, which a correction does whenever the locked edge
    lies within the step of the reference edge."""
    period = 1 / F_TARGET
    before = ref_edges[ref_edges < switch]
    after = ref_edges[ref_edges > switch][:TEN_CYCLES + 1]
    if before.size < 3 or after.size < TEN_CYCLES + 1:
        raise measure.MeasureError(f"{before.size} reference edges before the step and {after.size} "
                                   f"after it, against {TEN_CYCLES + 1} needed")
    refs = np.concatenate([before, after])
    offsets = measure.edge_offsets(out_edges, refs, refs[0], refs[-1], period)
    lock = float(np.mean(offsets[before.size - 2:before.size]))
    errors = offsets[before.size:] - lock
    counts = measure.cycle_counts(out_edges, after + lock - period / 2)
    at_edges = measure.cycle_counts(out_edges, after)
    change = (measure.window_mean(t, vctrl, after[-2], after[-1])
              - measure.window_mean(t, vctrl, before[-2], before[-1]))
    shrinks, steers = measure.correction(errors, change, kvco)
    right = bool(np.all(counts == N_RATIO))
    print(f"# ten cycles, transistors: clk_out rising edges in each reference cycle after the step, counted "
          f"from {(lock - period / 2) * 1e12:.0f} ps after each reference edge, half a ring period before the "
          f"locked output edge: {' '.join(str(c) for c in counts)} (N = {N_RATIO}): "
          f"{'right' if right else 'WRONG'}; counted from the reference edges {' '.join(str(c) for c in at_edges)}",
          flush=True)
    print(f"# ten cycles, transistors: error {errors[0] * 1e12:+.1f} ps at the first reference edge after "
          f"the step, {errors[-1] * 1e12:+.1f} ps at the tenth ({'shrinks' if shrinks else 'WRONG, does not shrink'}); "
          f"vctrl moved by {change * 1e3:+.2f} mV with K_VCO {kvco / 1e6:+.0f} MHz/V "
          f"({'right sign' if steers else 'WRONG sign'})", flush=True)
    return right and shrinks and steers, lock


def live_source(delay, window):
    """The live span's pulse for a reference at delay, window (start, end) after its edge."""
    start = delay + window[0] - LIVE_LEAD
    while start < 0:
        start += 1 / F_REF
    width = window[1] - window[0] + LIVE_LEAD + LIVE_TRAIL
    return f"0 1 {start:.4e} {LIVE_EDGE:.4e} {LIVE_EDGE:.4e} {width:.4e} {1 / F_REF:.4e}"


def settle_subckt():
    """The top with the ring, regulator, clock buffer and divider replaced by the stage model."""
    lines, dropped = [], []
    for line in (ROOT / "circuits" / "cspll.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in SETTLE_DROPPED:
            dropped.append(words[0].lower())
            continue
        if words[:2] == [".subckt", "cspll"]:
            line = line.replace(".subckt cspll", ".subckt cspll_settle", 1)
        if words and words[0].lower() == ".ends":
            lines += [
                "* behavioural ring: the regulator's pole, then the stage model",
                "breg 0 vring i = v(vctrl) - v(vring)",
                "creg vring 0 {tau_reg}",
                "nstage vring live run stage_p stage_n clock phase ring_stage",
                "rstage_p stage_p ph1 2k", "rstage_n stage_n phb1 2k",
                "cstage_p ph1 vss 40f", "cstage_n phb1 vss 40f",
                f"bclk clk_out vss v = {VDD} * v(clock)",
                "* the divider's outputs at rest",
                *[f"rrest_{pin} {pin} vss 1meg" for pin in ("div_out", "ds0", "ds1", "ds2", "ds3", "ds4", "ds5")],
            ]
            line = ".ends cspll_settle"
        lines.append(line)
    if sorted(dropped) != sorted(SETTLE_DROPPED):
        raise RuntimeError(f"the top's ring and divider lines changed: dropped {dropped}")
    # the stage's live and run inputs come from the bench
    head = next(k for k, line in enumerate(lines) if line.startswith(".subckt cspll_settle"))
    end = head + 1
    while lines[end].startswith("+"):
        end += 1
    lines.insert(end, "+ live run")
    return lines


def stage_card(params, band, phase0):
    """The stage model's card: the band's cubic from the ring table, the swing from its vreg."""
    ring = loopmodel.Ring(params)
    grid = np.asarray(params["ring"]["vctrl"], dtype=float)
    vreg = np.asarray(params["ring"]["vreg_v"][str(band)], dtype=float)
    a1, a0 = np.polyfit(grid, vreg, 1)
    values = {"vcentre": ring.vcentre, "vlow": ring.vlow, "vhigh": ring.vhigh, "fmin": ring.FMIN,
              "a0": a0, "a1": a1, "phase0": phase0, "live_steps": LIVE_STEPS}
    values.update({f"c{k}": c for k, c in enumerate(ring.coefficients[band])})
    fields = " ".join(f"{key}={value:.12g}" for key, value in values.items())
    # a parenthesis touching the type name drops the first parameter
    return f".model ring_stage cspll_ring_stage ( {fields} )"


def build_stage():
    source = ROOT / "model" / "ring_stage.va"
    if STAGE_OSDI.exists() and STAGE_OSDI.stat().st_mtime >= source.stat().st_mtime:
        return
    STAGE_OSDI.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["openvaf", str(source), "-o", str(STAGE_OSDI)], check=True, capture_output=True)
    if not STAGE_OSDI.exists():
        raise RuntimeError(f"openvaf did not write {STAGE_OSDI}")


def settle_load(name, params, band, vctrl, ref_delay):
    lines = [f"cspll loop bench {name}, behavioural ring",
             f".include {HEADER}", f".include {NETLIST}", f".include {ROOT / 'circuits' / 'cspll.sp'}"]
    lines += settle_subckt()
    lines.append(f".param tau_reg={1 / (2 * np.pi * params['regulator']['pole_hz']):.6e}")
    lines.append(stage_card(params, band, 0.0))
    for line in stimulus(band, 0, 0, ref_delay):
        if line.startswith("xdut "):
            line = f"xdut {PORTS} live run cspll_settle"
        elif line.startswith("cload "):
            # the stage model's clock drives clk_out ideally
            continue
        lines.append(line)
    lines += ["vlive live 0 pulse(1 1 0 1e-10 1e-10 1 2)", "vrun run 0 pulse(0 1 0 1e-12 1e-12 1 2)"]
    lines.append(".ic " + " ".join(f"v({node})={vctrl:.5f}" for node in ("xdut.vctrl", "xdut.xlpf.c1", "xdut.vring")))
    lines += [".options method=trap klu", ".end"]
    deck = WORK / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    clock = ngshared.Clock()
    SPICE.load(deck)
    report(f"load {name}", clock)


def phase_edges(t, phase):
    """Rising crossings of the stage model's clock: the phase through whole cycles."""
    return loopmodel.ring_edges(t, phase)


def settle_align(params, band):
    """The preset at the stage model's own lock point, corrected from its frequency, and the
    reference moved so that the window lies on the crossing of ph1 and phb1."""
    ring = loopmodel.Ring(params)
    vlock = ring.vctrl_for(band, F_TARGET)
    slope = ring.slope(band, vlock)
    period = 1 / F_TARGET
    saves = ["v(xdut.ph1)", "v(xdut.phb1)", "v(xdut.p)", "v(xdut.phase)", "v(ref_in)"]
    for attempt in range(4):
        settle_load(f"settle_align{attempt}", params, band, vlock, REF_START)
        clock = ngshared.Clock()
        SPICE.transient(STEP, SETTLE_ALIGN, saves)
        report(f"settling alignment {attempt}", clock, SPICE.now())
        t, (ph1, phb1, p, phase, ref) = waves(*saves)
        error = measure.mean_frequency(phase_edges(t, phase), 30e-9, SETTLE_ALIGN) - F_TARGET
        print(f"# settling alignment {attempt}: vctrl {vlock:.5f} V, {error / 1e6:+.3f} MHz from lock", flush=True)
        if abs(error) <= TOLERANCE_HZ:
            break
        vlock -= error / slope
    else:
        raise RuntimeError(f"vctrl preset not within {TOLERANCE_HZ / 1e6:.1f} MHz of lock")
    rises = measure.crossings(t, ph1 - phb1, 0.0)
    refs = measure.crossings(t, ref, VDD / 2, "rise")
    starts = measure.crossings(t, p, VDD / 2, "rise")
    ends = measure.crossings(t, p, VDD / 2, "fall")
    start = starts[starts > 30e-9]
    if not start.size or not ends[ends > start[0]].size:
        raise RuntimeError("no detector window found in the settling alignment run")
    start, end = start[0], ends[ends > start[0]][0]
    edge = refs[refs < start][-1]
    centre = 0.5 * (start + end)
    offset = (centre - rises[rises < centre][-1]) % period
    shift = -offset % period
    window = (start - edge, end - edge)
    print(f"# settling window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns after the reference edge, "
          f"centre {offset * 1e12:.0f} ps after a rising crossing, ref moved by {shift * 1e12:.0f} ps onto it",
          flush=True)
    return vlock, shift, window


def settle_run(params, band, shift, window):
    """Closed loop from the aligned start, the quarter-period step, and on until settled."""
    delay, switch = closed_loop_start(shift)
    SPICE.command(f"alter @vlive[pulse] = [ {live_source(delay, window)} ]")
    stop = LOCK_US * 1e-6
    period = 1 / F_TARGET
    clock = ngshared.Clock()
    SPICE.transient(SETTLE_MAX_STEP, stop, SETTLE_SAVES, switch)
    SPICE.command(f"alter @vref[pulse] = [ {reference(delay + 0.25 / F_TARGET)} ]")
    SPICE.command(f"alter @vlive[pulse] = [ {live_source(delay + 0.25 / F_TARGET, window)} ]")

    def drift_at(pause):
        t, (phase, ref) = waves("v(xdut.phase)", "v(ref_in)")
        out_edges = phase_edges(t, phase)
        ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
        return measure.phase_drift_ps(out_edges, ref_edges, pause - SETTLE_WINDOW, pause - period, period)

    run_until_settled("settling", SETTLE_SAVES, switch, stop, drift_at, clock)
    report("settling", clock, SPICE.now())
    t, (phase, ref, vctrl, p) = waves(*SETTLE_SAVES)
    check_live(t, p, delay + 0.25 / F_TARGET, window, switch)
    return switch, t, phase, ref, vctrl


def check_live(t, p, delay, window, switch):
    """Every detector window after the step inside its live span, the lead's ring period spare."""
    starts = measure.crossings(t, p, VDD / 2, "rise")
    ends = measure.crossings(t, p, VDD / 2, "fall")
    starts = starts[starts > switch]
    ends = ends[ends > starts[0]][:starts.size]
    phase_start = ((starts - delay) * F_REF) % 1 / F_REF
    phase_end = ((ends - delay) * F_REF) % 1 / F_REF
    lead = phase_start - (window[0] - LIVE_LEAD)
    trail = window[1] + LIVE_TRAIL - phase_end
    print(f"# settling windows after the step: live span from {lead.min() * 1e9:.2f} ns before each and to "
          f"{trail.min() * 1e9:.2f} ns after it at the least", flush=True)
    if lead.min() < 1 / F_TARGET + LIVE_EDGE or trail.min() < LIVE_EDGE:
        raise RuntimeError("a detector window moved out of the stage model's live span")


def settle_main(job_path):
    """The settling run in a process of its own, since ngspice's library holds one circuit."""
    global SPICE
    job = json.loads(Path(job_path).read_text())
    WORK.mkdir(parents=True, exist_ok=True)
    build_stage()
    SPICE = ngshared.Ngspice(WORK / "ngspice.log")
    SPICE.command(f"osdi {STAGE_OSDI}")
    params, band = job["params"], job["band"]
    CODES.update(job["codes"])
    vlock, shift, window = settle_align(params, band)
    switch, t, phase, ref, vctrl = settle_run(params, band, shift, window)
    out_edges = phase_edges(t, phase)
    ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
    stop = t[-1]
    last = stop - 20 / F_REF
    # the spur from a sine of the stage model's phase, on the spur's own grid
    grid = np.linspace(stop - SETTLE_WINDOW, stop, int(round(SETTLE_WINDOW * F_TARGET * 64)) + 1)
    sine = np.sin(2 * np.pi * np.interp(grid, t, phase))
    result = {
        "freq_error_ppm": abs(measure.freq_error_ppm(out_edges, last, stop, F_TARGET)),
        "phase_drift_ps": measure.phase_drift_ps(out_edges, ref_edges, last, stop - 1 / F_TARGET, 1 / F_TARGET),
        "spur_dbc": measure.spur_dbc(grid, sine, F_TARGET, F_REF, stop - SETTLE_WINDOW, stop),
        "settled_us": (stop - switch) * 1e6, "stop_us": stop * 1e6, "vlock": vlock,
        "cpu_s": sum(resource.getrusage(resource.RUSAGE_SELF)[:2]),
    }
    period = 1 / F_TARGET
    refs = ref_edges[ref_edges < stop - period]
    offsets = measure.edge_offsets(out_edges, refs, refs[0], refs[-1], period)
    np.savetxt(WORK / "lock_offsets.txt", np.column_stack([refs, offsets]), fmt="%.6e",
               header=f"reference edge (s), output edge after it (s), unwrapped; step at {switch:.6e} s")
    plot(t, vctrl, out_edges, ref_edges, WORK / "lock_transient.png", "behavioural ring")
    Path(job["result"]).write_text(json.dumps(result, indent=1) + "\n")


def settling(params, band, codes):
    """Run the settling run as a child process, its lines passed on, and read its figures."""
    work = WORK / "settle"
    work.mkdir(parents=True, exist_ok=True)
    job, result = work / "job.json", work / "result.json"
    result.unlink(missing_ok=True)
    job.write_text(json.dumps({"params": params, "band": band, "codes": codes, "result": str(result)}))
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    child = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--settle", str(job)],
                             env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in child.stdout:
        print(f"# settling run| {line.rstrip().removeprefix('# ')}", flush=True)
    if child.wait() != 0 or not result.exists():
        raise RuntimeError(f"the settling run failed (exit {child.returncode})")
    return json.loads(result.read_text())


def model_and_settling(band, codes):
    """The model's block figures, then the settling run that its ring table fits."""
    params, cpu = blocks.measure_step(WORK / "model", HEADER, NETLIST, CORNER, VDD, TEMP, band, N_RATIO)
    print(f"# model blocks: {sum(cpu.values()):.0f} s cpu in {len(cpu)} ngspice runs "
          f"({', '.join(f'{name} {seconds:.0f}' for name, seconds in cpu.items())})", flush=True)
    (WORK / "model" / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params, settling(params, band(), codes())


def main_two_run():
    """Settling run with the behavioural ring on one thread after the model's blocks, and the
    ten transistor cycles on the other."""
    global SPICE
    SPICE = ngshared.Ngspice(WORK / "ngspice.log")
    found, coded = Future(), Future()
    begin = time.time()
    with ThreadPoolExecutor(1) as pool:
        model = pool.submit(model_and_settling, found.result, coded.result)
        try:
            CODES["cs"] = rc_timer()
            load("trim", 0, 0, 1, 10e-9, None)
            band, mid = choose_band()
        except BaseException as error:
            found.set_exception(error)
            coded.set_exception(error)
            raise
        found.set_result(band)
        try:
            vlock, slope = trim(band, mid)
        except BaseException as error:
            coded.set_exception(error)
            raise
        coded.set_result(dict(CODES))
        print(f"# rd code {CODES['rd']}, cs code {CODES['cs']}, tp code {CODES['tp']}", flush=True)
        vlock, shift, offset_hz = align(band, vlock, slope)
        switch, (t, (clk, ref, supply, vctrl)) = ten_cycles(shift)
        print(f"# transistor thread: {ngshared.Clock.thread_cpu():.0f} s cpu, done {time.time() - begin:.0f} s "
              "after the start", flush=True)
        out_edges = measure.crossings(t, clk, VDD / 2, "rise")
        ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
        right, lock = ten_cycle_checks(t, vctrl, out_edges, ref_edges, switch, slope)
        params, settled = model.result()
    print(f"# model thread done {time.time() - begin:.0f} s after the start", flush=True)
    print(f"# settling run (behavioural ring and divider, every other block as transistors): "
          f"{settled['cpu_s']:.0f} s cpu, settled {settled['settled_us']:.2f} us after the step", flush=True)
    print("# freq_error_ppm, phase_drift_ps and spur_dbc: settling run; power_mw and step_error_pct: "
          "ten transistor cycles", flush=True)
    for name in ("freq_error_ppm", "phase_drift_ps", "spur_dbc"):
        print(f"{name} = {settled[name]:.6g}")
    # power over the last ten reference cycles, started in lock
    first = ref_edges[ref_edges > switch][0]
    print(f"power_mw = {measure.power_mw(t, -supply, VDD, first, first + TEN_CYCLES / F_REF):.6g}")
    error = step_error(params, band, vlock, (switch, t[-1], offset_hz), out_edges, ref_edges, lock)
    print("# step_error_pct covers the ten reference cycles after the step")
    print(f"step_error_pct = {error:.6g}")
    plot(t, vctrl, out_edges, ref_edges, WORK / "lock_transient.png")
    if not right:
        raise SystemExit("the ten transistor cycles show a wrong count or a correction of the wrong sign")


def plot(t, vctrl, out_edges, ref_edges, path, ring="transistors"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    period = 1 / F_TARGET
    ref_edges = ref_edges[ref_edges < out_edges[-1] - period]
    offsets = measure.edge_offsets(out_edges, ref_edges, ref_edges[0], ref_edges[-1], period)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(t * 1e6, vctrl * 1e3 - vctrl[0] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl change (mV)")
    bottom.plot(ref_edges * 1e6, (offsets - offsets[-1]) * 1e12, ".", markersize=2)
    bottom.set_ylabel("output edge vs ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"cspll lock transient, {ring}, {CORNER}, N = {N_RATIO}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    global SPICE
    if not HEADER or not NETLIST:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if sys.argv[1:2] == ["--settle"]:
        settle_main(sys.argv[2])
        return
    WORK.mkdir(parents=True, exist_ok=True)
    if TWO_RUN:
        main_two_run()
        return
    SPICE = ngshared.Ngspice(WORK / "ngspice.log")
    # the model's block figures are measured on another core while the transistor loop runs;
    # its ring and detector runs wait for the band that the transistors' search chooses
    found = Future()
    begin = time.time()
    with ThreadPoolExecutor(1) as pool:
        model = None
        if LOCK_US >= 1.0:
            model = pool.submit(blocks.measure_step, WORK / "model", HEADER, NETLIST, CORNER, VDD, TEMP,
                                found.result, N_RATIO)
            model.add_done_callback(lambda _: print(f"# model blocks done {time.time() - begin:.0f} s "
                                                    "after the start", flush=True))
        try:
            CODES["cs"] = rc_timer()
            load("trim", 0, 0, 1, 10e-9, None)
            band, mid = choose_band()
        except BaseException as error:
            found.set_exception(error)
            raise
        found.set_result(band)
        vlock, slope = trim(band, mid)
        print(f"# rd code {CODES['rd']}, cs code {CODES['cs']}, tp code {CODES['tp']}", flush=True)
        vlock, shift, offset_hz = align(band, vlock, slope)
        switch, result = lock_run(shift)
        if model is None:
            print(f"# slice of {LOCK_US * 1e3:.0f} ns only, no figures")
            return
        t, (clk, ref, supply, vctrl) = result
        try:
            params, cpu = model.result()
        except blocks.FAILURES as error:
            # the transistor figures stand on their own; step_error_pct is left unmeasured
            params = None
            print(f"# model blocks failed, no step_error_pct: {error}", flush=True)
        else:
            print(f"# model blocks: {sum(cpu.values()):.0f} s cpu in {len(cpu)} ngspice runs "
                  f"({', '.join(f'{name} {seconds:.0f}' for name, seconds in cpu.items())})", flush=True)
            (WORK / "model" / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"# transistor thread: {ngshared.Clock.thread_cpu():.0f} s cpu", flush=True)
    print("# every loop figure comes from the one transistor run", flush=True)
    out_edges = measure.crossings(t, clk, VDD / 2, "rise")
    ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
    for name, value in figures(t, clk, supply, out_edges, ref_edges).items():
        print(f"{name} = {value:.6g}")
    if params is not None:
        error = step_error(params, band, vlock, (switch, t[-1], offset_hz), out_edges, ref_edges)
        print(f"step_error_pct = {error:.6g}")
    plot(t, vctrl, out_edges, ref_edges, WORK / "lock_transient.png")


if __name__ == "__main__":
    main()
