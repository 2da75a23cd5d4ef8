"""Logic bench of cspll: the Icarus reset test and self-checking cases of cspll_ctrl around the model."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loopmodel, rules  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# tt at 1.71 V and -40 C, and at 1.89 V and 125 C
EXTREMES = ("tt_1v71_m40", "tt_1v89_125")
PARAMS = ROOT / "model" / "params"
WORKERS = 1
F_REF = loopmodel.F_REF
N_NOMINAL = 12

LOCK_LIMIT = 30e-6
AFTER_LOCK = 4e-6
AFTER_FAIL = 40
# a count within one of 128 N leaves less than two ring cycles over 128 reference
# periods; the margin covers the interpolation of the phase
HANDOVER_CYCLES = 2.05
# the capture read at an edge is the previous edge's, and the sum, its
# evaluation and track each take a register, so the count the logic hands over
# on closes five reference edges before track rises
COUNT_END = 5
COUNT_PERIODS = 128
# longest time from a change in lock to the end of the confirming count that sees it
CHECK_CYCLES = 4096 + 2 * 140

# largest excursion of the ring phase against N times the reference phase,
# over the last microsecond of a lock and through a drift ramp
PHASE_LIMIT = 0.25
PHASE_WINDOW = 1e-6
PHASE_MEDIAN = 5
PHASE_EDGES_MIN = 10

# drift ramp against the loop's slew limit, and the hold after it; a faster
# ramp is the harder test, and at 0.7 the phase error stays near 45 degrees
DRIFT_SLEW = 0.7
DRIFT_RAMP_MIN = 10e-6
DRIFT_HOLD = 5e-6

STATUS, FAIL_CODE, N_REG, RC_COUNT, STEERING = 0x3, 0x4, 0x1, 0x8, 0xB
FAIL_RC_SHORT, FAIL_BAND_FAST, FAIL_BAND_SLOW = 1, 3, 4


class BenchError(RuntimeError):
    pass


# waveforms
def crossings(t, v, edge):
    above = np.asarray(v) > 0.5
    index = np.flatnonzero(~above[:-1] & above[1:]) if edge == "rise" else \
        np.flatnonzero(above[:-1] & ~above[1:])
    return t[index + 1]


def phase_at(run, times):
    return np.interp(times, run["t"], run["waves"]["phase"])


def frequency(run, t1, t2):
    return float((phase_at(run, t2) - phase_at(run, t1)) / (t2 - t1))


def phase_error(run, t_from, t_to=None, n=None):
    """Ring phase less n times the reference phase at each reference edge from t_from to t_to, in cycles.

    Returns the edges and the error from its value at the first edge. The
    reference advances one cycle an edge, so a step of its frequency needs no
    correction. The written phase has single samples off by up to 0.9 cycle, so
    each value is the median over PHASE_MEDIAN edges, mirrored at the ends of the record.
    """
    t = np.asarray(run["t"], dtype=float)
    phase = np.asarray(run["waves"]["phase"], dtype=float)
    edges = np.asarray(run["ref_edges"], dtype=float)
    n = run["n"] if n is None else n
    t_to = t[-1] if t_to is None else t_to
    if t.ndim != 1 or phase.shape != t.shape or t.size < 2:
        raise BenchError(f"ring phase record of {phase.shape} points against {t.shape} time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(phase)) and np.all(np.isfinite(edges))):
        raise BenchError("ring phase record or reference edges not finite")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(edges) <= 0):
        raise BenchError("time or reference edges not increasing")
    if t[0] > t_from or t[-1] < t_to - 1e-12:
        raise BenchError(f"ring phase written from {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us, "
                         f"{t_from * 1e6:.3f} to {t_to * 1e6:.3f} us needed")
    inside = np.flatnonzero((edges >= t_from) & (edges <= t_to))
    if inside.size < PHASE_EDGES_MIN:
        raise BenchError(f"{inside.size} reference edges from {t_from * 1e6:.3f} to {t_to * 1e6:.3f} us")

    # written edges either side of the window join the median
    half = PHASE_MEDIAN // 2
    written = np.flatnonzero((edges >= t[0]) & (edges <= t[-1]))
    first = max(inside[0] - half, written[0])
    last = min(inside[-1] + half, written[-1])
    index = np.arange(first, last + 1)
    error = np.interp(edges[index], t, phase) - n * (index - inside[0])
    padded = np.pad(error, half, mode="reflect")
    error = np.median(np.lib.stride_tricks.sliding_window_view(padded, PHASE_MEDIAN), axis=1)
    error = error[inside[0] - first:inside[-1] - first + 1]
    return edges[inside], error - error[0]


def check_phase(verdict, run, t_from, what, n=None):
    """Phase error within PHASE_LIMIT from t_from to the end of the run; its largest excursion."""
    _, error = phase_error(run, t_from, n=n)
    worst = float(error[np.argmax(np.abs(error))])
    if verdict.expect(abs(worst) <= PHASE_LIMIT,
                      f"phase excursion {worst:+.4f} cycle {what}, beyond {PHASE_LIMIT} cycle"):
        verdict.note(f"phase excursion {worst:+.4f} cycle {what}")
    return worst


def level(run, name, when):
    return float(np.interp(when, run["t"], run["waves"][name]))


def f_ref_at(run, when):
    step = run.get("ref_step")
    if step is None:
        return run["f_ref"]
    edges = run["ref_edges"]
    k = int(np.clip(np.searchsorted(edges, when), 1, edges.size - 1))
    return 1.0 / (edges[k] - edges[k - 1])


def count_window(edges, t_rise):
    """Reference edges that open and close the count evaluated at the track rise at t_rise."""
    k = int(np.searchsorted(edges, t_rise)) - 1
    if k - COUNT_END - COUNT_PERIODS < 0:
        raise BenchError(f"track rose at {t_rise * 1e6:.3f} us, before any 128-cycle count")
    return edges[k - COUNT_END - COUNT_PERIODS], edges[k - COUNT_END], k


def ring_count(phase_start, phase_end):
    """Ring cycles the divider capture counts between two reference edges."""
    return int(math.floor(phase_end) - math.floor(phase_start))


def handovers(run):
    """Each hand-over: time of the track rise, ring count over its count window and frequency error."""
    result = []
    for t_rise in crossings(run["t"], run["waves"]["track"], "rise"):
        t_start, t_end, _ = count_window(run["ref_edges"], t_rise)
        start, end = phase_at(run, [t_start, t_end])
        error = (end - start - COUNT_PERIODS * run["n"]) / (t_end - t_start)
        result.append((float(t_rise), ring_count(start, end), float(error)))
    return result


def registers(run, register):
    samples, addresses, values = run["registers"]
    keep = addresses == register
    return samples[keep], values[keep]


def read(run, register, when, since=0.0):
    """Last value read from a register at or before when, read no earlier than since."""
    times, values = registers(run, register)
    index = np.flatnonzero((times <= when) & (times >= since))
    if index.size == 0:
        raise BenchError(f"register {register:#x} not read from {since * 1e6:.3f} to {when * 1e6:.3f} us")
    return int(values[index[-1]])


def status_phases(run):
    """Acquisition phase from the status register, as (time, phase) at each change."""
    times, values = registers(run, STATUS)
    phases = values >> 4
    change = np.flatnonzero(np.diff(phases)) + 1
    index = np.concatenate([[0], change]) if phases.size else change
    return [(float(times[i]), int(phases[i])) for i in index]


class Verdict:
    def __init__(self):
        self.problems = []
        self.notes = []

    def expect(self, condition, problem):
        if not condition:
            self.problems.append(problem)
        return condition

    def note(self, text):
        self.notes.append(text)

    def result(self):
        return (not self.problems, "; ".join(self.problems + self.notes))


def invariants(verdict, run):
    """Rules that hold in every run: steering directions, steering and tracking exclusive, hand-over error."""
    w = run["waves"]
    up, down, track = w["steer_up"] > 0.5, w["steer_dn"] > 0.5, w["track"] > 0.5
    verdict.expect(not np.any(up & down), "steer_up and steer_dn high together")
    verdict.expect(not np.any((up | down) & track), "steering while track is high")
    for t_rise, count, error in handovers(run):
        tolerance = HANDOVER_CYCLES * f_ref_at(run, t_rise) / COUNT_PERIODS
        verdict.expect(abs(error) <= tolerance,
                       f"hand-over at {t_rise * 1e6:.2f} us with {error / 1e6:+.3f} MHz "
                       f"(count {count - COUNT_PERIODS * run['n']:+d}), beyond {tolerance / 1e6:.2f} MHz")


def check_lock(verdict, run, t_from, f_ref=None, n=None):
    """Lock within the limit after t_from, held to the end of the run, at the right frequency."""
    t, w = run["t"], run["waves"]
    n = run["n"] if n is None else n
    f_target = n * (f_ref if f_ref is not None else f_ref_at(run, t[-1]))
    failed = crossings(t, w["fail"], "rise")
    if not verdict.expect(failed.size == 0, f"fail at {failed[0] * 1e6:.2f} us with code "
                          f"{loopmodel.register_value(run, FAIL_CODE, t[-1])}" if failed.size else ""):
        return None
    rises = crossings(t, w["locked"], "rise")
    rises = rises[rises > t_from]
    if not verdict.expect(rises.size > 0, f"no lock {(t[-1] - t_from) * 1e6:.1f} us after "
                          f"{t_from * 1e6:.2f} us"):
        return None
    t_lock = float(rises[0])
    verdict.expect(t_lock - t_from <= LOCK_LIMIT,
                   f"lock {(t_lock - t_from) * 1e6:.2f} us after {t_from * 1e6:.2f} us, beyond 30 us")
    after = t >= t_lock
    dropped = t[after & (w["locked"] < 0.5)]
    verdict.expect(dropped.size == 0, f"locked fell at {dropped[0] * 1e6:.2f} us" if dropped.size else "")
    verdict.expect(t[-1] - t_lock >= AFTER_LOCK - 0.1e-6,
                   f"run ended {(t[-1] - t_lock) * 1e6:.2f} us after lock")
    f_end = frequency(run, t[-1] - 1e-6, t[-1])
    tolerance = HANDOVER_CYCLES * f_target / n / COUNT_PERIODS
    verdict.expect(abs(f_end - f_target) <= tolerance,
                   f"ring at {f_end / 1e6:.4f} MHz at the end, {f_target / 1e6:.4f} MHz wanted")
    check_phase(verdict, run, t[-1] - PHASE_WINDOW, "over the last 1 us", n=n)
    verdict.note(f"locked {(t_lock - t_from) * 1e6:.2f} us after {t_from * 1e6:.2f} us, "
                 f"{f_end / 1e6:.4f} MHz at the end ({(f_end / f_target - 1) * 1e6:+.2f} ppm)")
    return t_lock


def describe_handovers(run):
    found = handovers(run)
    if not found:
        return "no hand-over"
    worst = max(found, key=lambda h: abs(h[2]))
    return f"{len(found)} hand-over(s), largest {worst[2] / 1e6:+.3f} MHz"


def band_at(run, when):
    return round(level(run, "band", when))


def rd_at(run, when, params):
    return round((level(run, "r_d", when) / loopmodel._positive(params, "detector", "r0_ohm") - 1) * 20)


def codes(run):
    c = run["codes"]
    return f"band {c['band']} rd {c['rd']} cs {c['cs']}"


# cases
def case_lock(context, corner, n):
    params = context.params(corner)
    run = context.run(params, n, context.work, stop_s=loopmodel.T_EN + LOCK_LIMIT + AFTER_LOCK,
                      after_fail_s=AFTER_FAIL / F_REF)
    verdict = Verdict()
    invariants(verdict, run)
    check_lock(verdict, run, run["t_en"])
    verdict.note(describe_handovers(run))
    verdict.note(codes(run))
    return verdict.result()


def outside_reference(params):
    """Reference and ratio that put the target outside every band, with an RC count still in range."""
    ring = loopmodel.Ring(params)
    tau = loopmodel._positive(params, "rccal", "tau_s")
    low_count, high_count = rules.RC_COUNT_VALID
    f_lowest, f_highest = (low_count - 1) / tau * 1.001, high_count / tau * 0.999
    top = float(ring.frequency(0, params["window"]["narrow_hi_v"]))
    bottom = float(ring.frequency(loopmodel.BANDS - 1, params["window"]["narrow_lo_v"]))
    for n in range(14, 9, -1):
        low, high = max(top * 1.02 / n, f_lowest), f_highest
        if low < high:
            return 0.5 * (low + high), n, FAIL_BAND_FAST, top
    for n in range(10, 15):
        low, high = f_lowest, min(bottom * 0.98 / n, f_highest)
        if low < high:
            return 0.5 * (low + high), n, FAIL_BAND_SLOW, bottom
    return None


def case_outside_bands(context):
    params = context.params("tt")
    found = outside_reference(params)
    if found is None:
        return False, "no reference with an RC count of 24 to 66 puts the target outside every band"
    f_ref, n, expected, edge = found
    run = context.run(params, n, context.work, f_ref=f_ref, stop_s=60e-6, after_lock_s=None,
                      after_fail_s=AFTER_FAIL / f_ref)
    t, w = run["t"], run["waves"]
    verdict = Verdict()
    invariants(verdict, run)
    failed = crossings(t, w["fail"], "rise")
    verdict.expect(crossings(t, w["locked"], "rise").size == 0, "locked asserted")
    if verdict.expect(failed.size > 0, f"no failure within {t[-1] * 1e6:.1f} us"):
        code, band = read(run, FAIL_CODE, t[-1], failed[0]), band_at(run, t[-1])
        verdict.expect(code == expected, f"fail code {code}, {expected} expected")
        verdict.expect(band == (0 if expected == FAIL_BAND_FAST else 15), f"failed at band {band}")
        verdict.note(f"fail code {code} at {failed[0] * 1e6:.2f} us in band {band}")
    verdict.note(f"reference {f_ref / 1e6:.3f} MHz, N {n}, target {n * f_ref / 1e6:.1f} MHz against "
                 f"{edge / 1e6:.1f} MHz at the edge of the outermost band")
    return verdict.result()


def case_reference_10mhz(context):
    params = context.params("tt")
    f_ref = 10e6
    run = context.run(params, N_NOMINAL, context.work, f_ref=f_ref, stop_s=30e-6, after_lock_s=None,
                      after_fail_s=AFTER_FAIL / f_ref)
    t, w = run["t"], run["waves"]
    expected = rules.rc_count(loopmodel._positive(params, "rccal", "tau_s"), f_ref)
    verdict = Verdict()
    invariants(verdict, run)
    failed = crossings(t, w["fail"], "rise")
    verdict.expect(crossings(t, w["locked"], "rise").size == 0, "locked asserted")
    if verdict.expect(failed.size > 0, f"no failure within {t[-1] * 1e6:.1f} us"):
        code, count = read(run, FAIL_CODE, t[-1], failed[0]), read(run, RC_COUNT, t[-1], failed[0])
        verdict.expect(code == FAIL_RC_SHORT, f"fail code {code}, {FAIL_RC_SHORT} expected")
        verdict.expect(count == expected, f"RC count {count}, {expected} expected")
        end = t >= failed[0] + 0.2e-6
        verdict.expect(not np.any((w["div_en"][end] > 0.5) | (w["track"][end] > 0.5)),
                       "divider or track left on after the failure")
        verdict.note(f"fail code {code} at {failed[0] * 1e6:.2f} us, RC count {count}")
    return verdict.result()


def search_end(context, params, n):
    """Time at which the trim starts in an undisturbed cold start, and the band the search chose."""
    run = context.run(params, n, context.work / "search", stop_s=10e-6, after_lock_s=None,
                      after_fail_s=AFTER_FAIL / F_REF, name="search")
    for when, phase in status_phases(run):
        if phase == 3:
            return when, band_at(run, when)
    raise BenchError("the band search did not end within 10 us")


def case_band_edge(context):
    """Ring moved after the band search so that the target lies past the narrow window of the band."""
    params = context.params("tt")
    n = N_NOMINAL
    target = n * F_REF
    t_trim, band = search_end(context, params, n)
    ring = loopmodel.Ring(params)
    edge = params["window"]["narrow_lo_v"]
    scale = target * 1.03 / float(ring.frequency(band, edge))
    t_scale = t_trim + 0.1e-6
    run = context.run(params, n, context.work, stop_s=loopmodel.T_EN + LOCK_LIMIT + AFTER_LOCK,
                      after_fail_s=AFTER_FAIL / F_REF,
                      ring_scale=[(t_scale, 1.0), (t_scale + loopmodel.T_RAMP, scale)])
    verdict = Verdict()
    check_band_step(verdict, run, params, band, edge, t_scale, scale)
    verdict.note(f"ring x{scale:.4f} at {t_scale * 1e6:.2f} us")
    return verdict.result()


def case_band_edge_window(context):
    """Window thresholds moved after the band search to midway between the lock voltages of two bands."""
    params = context.params("tt")
    n = N_NOMINAL
    target = n * F_REF
    t_trim, band = search_end(context, params, n)
    ring = loopmodel.Ring(params)
    window = params["window"]
    if band == loopmodel.BANDS - 1:
        return False, "the search chose the slowest band, so no step to a slower one is possible"
    here, slower = ring.vctrl_for(band, target), ring.vctrl_for(band + 1, target)
    edge = 0.5 * (here + slower)
    shift = edge - window["narrow_lo_v"]
    if not here + 0.005 < edge < slower - 0.005 < window["narrow_hi_v"] + shift - 0.015:
        return False, (f"band {band + 1} locks at {slower:.4f} V, outside the moved window from {edge:.4f} V "
                       f"to {window['narrow_hi_v'] + shift:.4f} V")
    t_shift = t_trim + 0.1e-6
    run = context.run(params, n, context.work, stop_s=loopmodel.T_EN + LOCK_LIMIT + AFTER_LOCK,
                      after_fail_s=AFTER_FAIL / F_REF,
                      window_shift=[(t_shift, 0.0, 0.0), (t_shift + loopmodel.T_RAMP, shift, shift)])
    verdict = Verdict()
    check_band_step(verdict, run, params, band, edge, t_shift, 1.0)
    verdict.note(f"window moved by {shift * 1e3:+.1f} mV at {t_shift * 1e6:.2f} us, band {band} locks at "
                 f"{here:.4f} V")
    return verdict.result()


def check_band_step(verdict, run, params, band, edge, t_from, scale):
    """One band step to the next slower band, rd rescaled by the ring's ratio at the edge, lock."""
    t = run["t"]
    ring = loopmodel.Ring(params)
    invariants(verdict, run)
    check_lock(verdict, run, run["t_en"])
    steps = read(run, STEERING, t[-1]) >> 5
    final_band = band_at(run, t[-1])
    verdict.expect(steps == 1 and final_band == band + 1,
                   f"{steps} band step(s) from band {band} to {final_band}, one to {band + 1} expected")
    moved = np.flatnonzero(np.abs(np.diff(np.rint(run["waves"]["band"]))) > 0)
    stepped = t[moved + 1][t[moved + 1] > t_from]
    if verdict.expect(stepped.size > 0, "band never stepped"):
        rd_before = rd_at(run, stepped[0] - 5e-9, params)
        rd_after = rd_at(run, t[-1], params)
        ratio = float(ring.frequency(band, edge) / ring.frequency(band + 1, edge))
        expected = min(max(math.floor((rd_before + 20) * ratio + 0.5) - 20, 0), 31)
        verdict.expect(abs(rd_after - expected) <= 1,
                       f"rd {rd_before} rescaled to {rd_after}, {expected} expected")
        verdict.note(f"band {band} to {final_band} at {stepped[0] * 1e6:.2f} us, rd {rd_before} to "
                     f"{rd_after} ({expected} by the ring's ratio at {edge:.4f} V)")
    verdict.note(describe_handovers(run))


def shaped_count(run1, t_rise, excess):
    """Ring scale that makes the count before the hand-over at t_rise read 128 N + excess.

    A short burst first sets the ring phase at the opening edge 0.1 cycle past a
    ring edge, and the scale after it puts the closing edge 0.05 cycle short of
    the next, so the count has the largest frequency error it can have.
    """
    edges = run1["ref_edges"]
    t_start, t_end, k = count_window(edges, t_rise)
    k_start = k - COUNT_END - COUNT_PERIODS
    t_a = edges[k_start - 1] + 1e-9
    t_b = t_start - 1e-9
    ramp = loopmodel.T_RAMP
    t, phase = run1["t"], run1["waves"]["phase"]
    grid = np.linspace(t_a, t_end, 200001)
    base = np.interp(grid, t, phase)

    def phases(burst, scale):
        points = [(t_a, 1.0), (t_a + ramp, burst), (t_b - ramp, burst), (t_b, scale)]
        factor = np.interp(grid, [p[0] for p in points], [p[1] for p in points])
        shaped = base[0] + np.concatenate([[0], np.cumsum(0.5 * (factor[1:] + factor[:-1]) * np.diff(base))])
        return np.interp([t_start, t_end], grid, shaped), points

    n = run1["n"]
    burst, scale = 1.0, 1.0
    for _ in range(6):
        (start, end), _ = phases(burst, scale)
        shift = (math.floor(start) + 0.1 - start + 0.5) % 1.0 - 0.5
        span = np.interp(t_b, grid, base) - base[0]
        burst += shift / span
        (start, end), _ = phases(burst, scale)
        wanted = math.floor(start) + COUNT_PERIODS * n + excess + 0.95
        scale *= 1 + (wanted - end) / (end - start)
    (start, end), points = phases(burst, scale)
    if ring_count(start, end) != COUNT_PERIODS * n + excess:
        raise BenchError(f"shaped count reads {ring_count(start, end)}")
    return points, (end - start - COUNT_PERIODS * n) / (t_end - t_start)


def case_handover(context, excess):
    """The count before the first hand-over shaped to 128 N + excess at its largest frequency error."""
    params = context.params("tt")
    n = N_NOMINAL
    stop = loopmodel.T_EN + LOCK_LIMIT + AFTER_LOCK
    run1 = context.run(params, n, context.work / "undisturbed", stop_s=stop,
                       after_fail_s=AFTER_FAIL / F_REF, name="undisturbed")
    found = handovers(run1)
    if not found:
        return False, "the undisturbed cold start never handed over"
    t_rise = found[0][0]
    points, error = shaped_count(run1, t_rise, excess)
    run = context.run(params, n, context.work, stop_s=stop, after_fail_s=AFTER_FAIL / F_REF,
                      ring_scale=points)
    t, w = run["t"], run["waves"]
    _, _, k = count_window(run["ref_edges"], t_rise)
    edge = run["ref_edges"][k]
    verdict = Verdict()
    invariants(verdict, run)
    t_start, t_end, _ = count_window(run["ref_edges"], edge + 0.5 / F_REF)
    shaped = ring_count(*phase_at(run, [t_start, t_end])) - COUNT_PERIODS * n
    verdict.expect(shaped == excess, f"shaped count read 128 N {shaped:+d} in the run")
    risen = crossings(t, w["track"], "rise")
    at_edge = risen[(risen > edge) & (risen < edge + 1 / F_REF)]
    check_lock(verdict, run, run["t_en"])
    if excess <= 1:
        verdict.expect(at_edge.size == 1, f"no hand-over on the count of 128 N {excess:+d}")
    else:
        pushed = t[(t > edge) & (t < edge + 1 / F_REF) & (w["steer_dn"] > 0.5)]
        verdict.expect(at_edge.size == 0, f"hand-over on the count of 128 N {excess:+d}")
        verdict.expect(pushed.size > 0, f"no push down after the count of 128 N {excess:+d}")
    verdict.note(f"count 128 N {excess:+d} at {error / 1e6:+.3f} MHz closed at {edge * 1e6:.2f} us")
    verdict.note(describe_handovers(run))
    return verdict.result()


def case_frequency_step(context):
    """Reference stepped by 2 % after lock: far beyond pull-in, found by the confirming count."""
    params = context.params("tt")
    n = N_NOMINAL
    t_step = loopmodel.T_EN + LOCK_LIMIT + 1e-6
    f_step = 1.02 * F_REF
    stop = t_step + (CHECK_CYCLES / F_REF) + LOCK_LIMIT + AFTER_LOCK
    run = context.run(params, n, context.work, stop_s=stop, after_lock_s=None,
                      after_relock_s=AFTER_LOCK, after_fail_s=AFTER_FAIL / F_REF,
                      ref_step=(t_step, f_step), grid_s=1e-9)
    return after_disturbance(run, t_step, f_step, f"reference {F_REF / 1e6:.0f} to {f_step / 1e6:.2f} MHz")


def after_disturbance(run, t_disturb, f_after, what, expect_frequency=None):
    """Locked before the disturbance, lock lost by the next confirming count, lost flagged, relock."""
    t, w = run["t"], run["waves"]
    verdict = Verdict()
    invariants(verdict, run)
    verdict.expect(level(run, "locked", t_disturb) > 0.5, f"not locked at {t_disturb * 1e6:.2f} us")
    if expect_frequency is not None:
        t1, t2 = expect_frequency[0]
        f_seen = frequency(run, t1, t2)
        verdict.expect(abs(f_seen - expect_frequency[1]) < 0.1e6,
                       f"ring at {f_seen / 1e6:.3f} MHz after the disturbance, "
                       f"{expect_frequency[1] / 1e6:.3f} MHz expected")
        verdict.note(f"ring at {f_seen / 1e6:.3f} MHz")
    falls = crossings(t, w["locked"], "fall")
    falls = falls[falls > t_disturb]
    if verdict.expect(falls.size > 0, f"lock never lost in {(t[-1] - t_disturb) * 1e6:.1f} us"):
        t_lost = float(falls[0])
        verdict.expect(t_lost - t_disturb <= CHECK_CYCLES / F_REF,
                       f"lock lost {(t_lost - t_disturb) * 1e6:.1f} us after the change")
        verdict.expect(read(run, STATUS, t[-1]) & 0x4, "lost not flagged in the status register")
        verdict.note(f"lock lost {(t_lost - t_disturb) * 1e6:.2f} us after the change, lost flagged")
        check_lock(verdict, run, t_lost, f_ref=f_after)
    verdict.note(what)
    return verdict.result()


def case_wrong_harmonic(context):
    """vctrl forced after lock to where the ring runs at a neighbouring harmonic, then released."""
    params = context.params("tt")
    n = N_NOMINAL
    t_force = loopmodel.T_EN + LOCK_LIMIT + 1e-6
    ring = loopmodel.Ring(params)
    window = params["window"]
    mid = params["window"]["tap_mid_v"]

    # in each band the neighbour of N whose voltage lies deepest inside the wide window
    chosen = []
    for band in range(loopmodel.BANDS):
        choices = []
        for harmonic in (n + 1, n - 1):
            try:
                volts = ring.vctrl_for(band, harmonic * F_REF)
            except loopmodel.TrimError:
                continue
            choices.append((min(volts - window["wide_lo_v"], window["wide_hi_v"] - volts), harmonic, volts))
        chosen.append(max(choices) if choices else (-1.0, None, mid))
    stop = t_force + (CHECK_CYCLES / F_REF) + LOCK_LIMIT + AFTER_LOCK
    run = context.run(params, n, context.work, stop_s=stop, after_lock_s=None,
                      after_relock_s=AFTER_LOCK, after_fail_s=AFTER_FAIL / F_REF,
                      force=(t_force, t_force + 1e-6, [volts for _, _, volts in chosen]),
                      grid_s=1e-9)
    band = band_at(run, t_force)
    margin, harmonic, volts = chosen[band]
    if harmonic is None or margin <= 0:
        return False, f"no neighbouring harmonic lies inside the wide window in band {band}"
    seen = ((t_force + 3e-6, t_force + 5e-6), harmonic * F_REF)
    return after_disturbance(run, t_force, F_REF, f"band {band}, vctrl held at {volts:.4f} V for harmonic "
                             f"{harmonic}", expect_frequency=seen)


def slew_limit(params, n):
    """Fastest vctrl ramp a locked loop follows, in V/s: the V/I converter's peak current into the filter.

    The detector's output is K_PD sin(phase error), so its peak is K_PD times one radian.
    """
    codes = loopmodel.trim(params, n)
    current = loopmodel._positive(params, "vi", "gm_a_per_v") * loopmodel.kpd(params, n, codes["rd"])
    capacitance = loopmodel._positive(params, "filter", "c1_f") + loopmodel._positive(params, "filter", "c2_f")
    return current / capacitance, codes


def drift_profile(ring, band, factor, target, t_start, ramp, segments=16):
    """PWL of the drift fraction that moves the band's lock voltage at a constant rate.

    The ring's frequency is scaled by 1 + x (factor - 1), so the lock voltage
    moves from where the band runs at the target to where it runs at target/factor.
    """
    if abs(factor - 1) < 1e-9:
        return [(t_start, 0.0), (t_start + ramp, 1.0)]
    v_start, v_end = ring.vctrl_for(band, target), ring.vctrl_for(band, target / factor)
    points = []
    for k in range(segments + 1):
        volts = v_start + (v_end - v_start) * k / segments
        scale = target / float(ring.frequency(band, volts))
        points.append((t_start + ramp * k / segments, float(np.clip((scale - 1) / (factor - 1), 0.0, 1.0))))
    if any(b[1] < a[1] for a, b in zip(points, points[1:])):
        raise BenchError(f"band {band}: the ring's frequency does not rise with vctrl along the drift")
    return points


def case_drift(context, start, end):
    """Lock at one supply and temperature extreme, then the ring and the window thresholds move to the other's."""
    first, second = context.params(start), context.params(end)
    n = N_NOMINAL
    target = n * F_REF
    ring_before, ring_after = loopmodel.Ring(first), loopmodel.Ring(second)

    # in each band, the scale that moves the lock voltage to the other extreme's
    arrival, factors = [], []
    for band in range(loopmodel.BANDS):
        try:
            volts = ring_after.vctrl_for(band, target)
            factors.append(target / float(ring_before.frequency(band, volts)))
        except loopmodel.TrimError:
            volts = None
            factors.append(1.0)
        arrival.append(volts)
    low = second["window"]["wide_lo_v"] - first["window"]["wide_lo_v"]
    high = second["window"]["wide_hi_v"] - first["window"]["wide_hi_v"]

    # a real drift takes milliseconds, so the ramp is shortened to the fraction
    # DRIFT_SLEW of the fastest vctrl ramp the loop can follow, at a constant
    # rate of the lock voltage in the trimmed band
    slew, codes = slew_limit(first, n)
    start_volts, end_volts = codes["vctrl_lock"], arrival[codes["band"]]
    if end_volts is None:
        return False, f"band {codes['band']} at {end} cannot reach {target / 1e6:.0f} MHz"
    ramp = max(abs(end_volts - start_volts) / (DRIFT_SLEW * slew), DRIFT_RAMP_MIN)
    t_drift = loopmodel.T_EN + LOCK_LIMIT + 1e-6
    # the run lasts until a confirming count has closed inside the drift, wherever lock came
    t_end = max(t_drift + ramp + DRIFT_HOLD, t_drift + CHECK_CYCLES / F_REF)
    fraction = drift_profile(ring_before, codes["band"], factors[codes["band"]], target, t_drift, ramp)
    run = context.run(first, n, context.work, stop_s=t_end, after_lock_s=None,
                      after_fail_s=AFTER_FAIL / F_REF,
                      ring_scale={"fraction": fraction, "factors": factors},
                      window_shift=[(t_drift, 0.0, 0.0), (t_drift + ramp, low, high)], grid_s=1e-9)
    t, w = run["t"], run["waves"]
    verdict = Verdict()
    invariants(verdict, run)
    if not verdict.expect(t[-1] >= t_end - 1e-9, f"run ended at {t[-1] * 1e6:.2f} us"):
        check_lock(verdict, run, run["t_en"])
        return verdict.result()
    band = band_at(run, t_drift)
    verdict.expect(level(run, "locked", t_drift) > 0.5, f"not locked at {t_drift * 1e6:.2f} us")
    verdict.expect(arrival[band] is not None, f"band {band} at {end} cannot reach {target / 1e6:.0f} MHz")
    after = t >= t_drift
    dropped = t[after & (w["locked"] < 0.5)]
    verdict.expect(dropped.size == 0, f"lock lost at {dropped[0] * 1e6:.2f} us" if dropped.size else "")
    verdict.expect(not (read(run, STATUS, t[-1]) & 0x4), "loss of lock flagged")
    verdict.expect(not np.any(w["fail"] > 0.5), "fail asserted")
    f_end = frequency(run, t[-1] - 1e-6, t[-1])
    verdict.expect(abs(f_end - target) <= HANDOVER_CYCLES * F_REF / COUNT_PERIODS,
                   f"ring at {f_end / 1e6:.4f} MHz at the end")
    check_phase(verdict, run, t_drift, f"from the start of the ramp at {t_drift * 1e6:.2f} us")
    check_phase(verdict, run, t[-1] - PHASE_WINDOW, "over the last 1 us")

    drift = np.interp(t[after], [t_drift, t_drift + ramp], [0, 1])
    lo_edge = first["window"]["wide_lo_v"] + drift * low
    hi_edge = first["window"]["wide_hi_v"] + drift * high
    margin = float(np.min(np.minimum(w["vctrl"][after] - lo_edge, hi_edge - w["vctrl"][after])))
    checks = crossings(t[after], w["div_en"][after], "rise").size
    verdict.expect(checks >= 1, "no confirming count in the drift")
    expected = "none" if arrival[band] is None else f"{arrival[band]:.4f} V"
    verdict.note(f"band {band}, ring x{factors[band]:.4f} and wide thresholds {low * 1e3:+.1f}/{high * 1e3:+.1f} mV "
                 f"over {ramp * 1e6:.0f} us ({DRIFT_SLEW:.2f} of the {slew * 1e-3:.3f} mV/us slew limit), "
                 f"vctrl {level(run, 'vctrl', t_drift):.4f} to {w['vctrl'][-1]:.4f} V ({expected} expected), "
                 f"closest {margin * 1e3:.1f} mV to a threshold, {checks} confirming count(s) in the drift, "
                 f"{f_end / 1e6:.4f} MHz at the end")
    return verdict.result()


def case_reset(context):
    """en pulled low for 0.2 us in the middle of acquisition, then a clean start."""
    params = context.params("tt")
    t_reset, width = 8e-6, 0.2e-6
    run = context.run(params, N_NOMINAL, context.work, stop_s=t_reset + width + LOCK_LIMIT + AFTER_LOCK,
                      after_fail_s=AFTER_FAIL / F_REF, resets=[(t_reset, t_reset + width)])
    t, w = run["t"], run["waves"]
    verdict = Verdict()
    invariants(verdict, run)
    phase = read(run, STATUS, t_reset) >> 4
    verdict.expect(2 <= phase <= 5, f"reset came in phase {phase}, not in acquisition")
    during = t_reset + 0.5 * width
    held = {"locked": 0, "track": 0, "div_en": 0, "steer_up": 0, "steer_dn": 0, "fail": 0, "band": 8}
    for name, value in held.items():
        verdict.expect(abs(level(run, name, during) - value) < 0.1,
                       f"{name} at {level(run, name, during):.2f} during reset")
    r_d, m_cs = level(run, "r_d", during), level(run, "m_cs", during)
    r_0 = loopmodel._positive(params, "detector", "r0_ohm")
    verdict.expect(abs(r_d / r_0 - (1 + 12 / 20)) < 0.01, "rd not at its reset code 12 during reset")
    verdict.expect(abs(m_cs * loopmodel.m_cs(params["rccal"]["cs"]) - loopmodel.m_cs(3)) < 0.01,
                   "cs not at its reset code 3 during reset")
    check_lock(verdict, run, t_reset + width)
    verdict.note(f"reset in phase {phase} at {t_reset * 1e6:.1f} us")
    verdict.note(describe_handovers(run))
    return verdict.result()


def case_illegal_n(context):
    """Bytes outside 10 to 14 written to n during acquisition and in lock."""
    params = context.params("tt")
    t_late = loopmodel.T_EN + LOCK_LIMIT + 1e-6
    writes = [(5e-6, N_REG, 9), (t_late, N_REG, 15), (t_late + 0.1e-6, N_REG, 0x1C)]
    run = context.run(params, N_NOMINAL, context.work, stop_s=t_late + 3e-6, after_lock_s=None,
                      after_fail_s=AFTER_FAIL / F_REF, writes=writes)
    t, w = run["t"], run["waves"]
    verdict = Verdict()
    invariants(verdict, run)
    times, values = registers(run, N_REG)
    verdict.expect(np.all(values[times > 1e-6] == N_NOMINAL),
                   f"n read {sorted(set(values[times > 1e-6].tolist()))}")
    status_times, status = registers(run, STATUS)
    flagged = status_times[(status & 0x8) != 0]
    verdict.expect(flagged.size > 0 and flagged[0] < 5.5e-6, "illegal_n not flagged after the first write")
    verdict.expect(np.all((status[status_times > 5.5e-6] & 0x8) != 0), "illegal_n cleared without a write")
    restarted = [when for when, phase in status_phases(run) if when > 5e-6 and phase <= 1]
    verdict.expect(not restarted, f"acquisition restarted at {restarted[0] * 1e6:.2f} us" if restarted else "")
    verdict.expect(level(run, "locked", t_late) > 0.5, f"not locked at {t_late * 1e6:.2f} us")
    dropped = t[(t > t_late) & (w["locked"] < 0.5)]
    verdict.expect(dropped.size == 0, f"lock dropped at {dropped[0] * 1e6:.2f} us" if dropped.size else "")
    f_end = frequency(run, t[-1] - 1e-6, t[-1])
    verdict.expect(abs(f_end - N_NOMINAL * F_REF) <= HANDOVER_CYCLES * F_REF / COUNT_PERIODS,
                   f"ring at {f_end / 1e6:.4f} MHz at the end")
    check_phase(verdict, run, t[-1] - PHASE_WINDOW, "over the last 1 us")
    verdict.note(f"9 written at 5 us, 15 and 0x1c at {t_late * 1e6:.2f} us, n read "
                 f"{sorted(set(values[times > 1e-6].tolist()))}, {f_end / 1e6:.4f} MHz at the end")
    return verdict.result()


CASES = {
    "drift_tt_cold_to_hot": (case_drift, ("tt_1v71_m40", "tt_1v89_125")),
    "drift_tt_hot_to_cold": (case_drift, ("tt_1v89_125", "tt_1v71_m40")),
    "frequency_step": (case_frequency_step, ()),
    "wrong_harmonic": (case_wrong_harmonic, ()),
    "handover_edge": (case_handover, (1,)),
    "handover_beyond": (case_handover, (2,)),
    "band_edge": (case_band_edge, ()),
    "band_edge_window": (case_band_edge_window, ()),
    "reset_acquisition": (case_reset, ()),
    **{f"lock_n{n}_{corner}": (case_lock, (corner, n)) for corner in CORNERS for n in (10, 12, 14)},
    "illegal_n": (case_illegal_n, ()),
    "outside_bands": (case_outside_bands, ()),
    "reference_10mhz": (case_reference_10mhz, ()),
}


class Context:
    def __init__(self, name, sources, work):
        self.name = name
        self.sources = sources
        self.work = Path(work)
        self.simulated = 0.0
        self.runs = 0

    def params(self, name):
        with open(self.sources[name]) as source:
            return json.load(source)

    def run(self, params, n, work, stop_s, **options):
        """loopmodel.run_logic with a progress line before and after each ngspice run."""
        label = options.get("name", "logic_run")
        print(f"# {self.name}: {label} started, up to {stop_s * 1e6:.1f} us", flush=True)
        started = time.monotonic()
        run = loopmodel.run_logic(params, n, work, stop_s=stop_s, **options)
        self.simulated += float(run["t"][-1])
        self.runs += 1
        print(f"# {self.name}: {label} ended at {run['t'][-1] * 1e6:.1f} us after "
              f"{time.monotonic() - started:.0f} s", flush=True)
        return run


def run_case(name, sources, work):
    """One case in a worker: verdict, detail, simulated time, CPU time of its simulations and wall time."""
    before = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    started = time.monotonic()
    function, arguments = CASES[name]
    context = Context(name, sources, Path(work) / name)
    try:
        passed, detail = function(context, *arguments)
    except Exception as error:  # every error, ngspice's included, fails the case
        passed = False
        lines = [line for line in str(error).splitlines() if line.strip()]
        detail = f"{type(error).__name__}: {lines[0] if lines else ''}"
        (Path(work) / name).mkdir(parents=True, exist_ok=True)
        (Path(work) / name / "error.txt").write_text(traceback.format_exc())
    after = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    cpu = [(b.ru_utime - a.ru_utime) + (b.ru_stime - a.ru_stime) for a, b in zip(before, after)]
    return name, bool(passed), detail, context.simulated, cpu, time.monotonic() - started


# reset test
def reset_test(work):
    """Unknown outputs after reset, from tests/rtl/reset_tb.sv in Icarus."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no logic sources in rtl/")
    image = work / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "reset_tb",
                               str(ROOT / "tests" / "rtl" / "reset_tb.sv"), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset_tb.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stdout[-2000:]}{simulated.stderr}")
    return parse_reset_log(simulated.stdout)


def parse_reset_log(text):
    unknown = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    checked = re.findall(r"^cycles_checked = (\d+)\s*$", text, re.MULTILINE)
    if len(unknown) != 1 or len(checked) != 1:
        raise BenchError("reset test gave no single unknown_outputs and cycles_checked line")
    if int(checked[0]) == 0:
        raise BenchError("reset test checked no cycle")
    return int(unknown[0]), int(checked[0])


def parameter_files(override):
    """Parameter file of each corner and extreme, or the one given for all of them."""
    names = CORNERS + EXTREMES
    if override is not None:
        path = Path(override)
        if not path.is_file():
            raise BenchError(f"{path} not found")
        return {name: path for name in names}
    missing = [str(PARAMS / f"{name}.json") for name in names if not (PARAMS / f"{name}.json").is_file()]
    if missing:
        raise BenchError("model parameters missing (written by make model-params): " + ", ".join(missing))
    return {name: PARAMS / f"{name}.json" for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="one parameter file for every corner, for development runs")
    parser.add_argument("--cases", help="comma-separated cases to run instead of all")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    options = parser.parse_args(argv)
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))

    try:
        unknown, checked = reset_test(work / "reset")
        print(f"# reset test: {checked} cycles checked in Icarus", flush=True)
        print(f"unknown_outputs = {unknown}", flush=True)
        sources = parameter_files(options.params)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, source in sources.items():
        shown = Path(source).resolve()
        print(f"# parameters {name}: {shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else source}")

    names = list(CASES) if not options.cases else options.cases.split(",")
    unknown_names = [name for name in names if name not in CASES]
    if unknown_names:
        print(f"logic_bench: unknown cases {unknown_names}", file=sys.stderr)
        return 1
    jobs = max(1, min(options.jobs, WORKERS))
    print(f"# running {len(names)} of {len(CASES)} cases with {jobs} workers, longest first", flush=True)
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, name, sources, work) for name in names]
        for future in as_completed(futures):
            name, passed, detail, simulated, cpu, wall = future.result()
            results[name] = (passed, detail, simulated, cpu, wall)
            print(f"# done {len(results)} of {len(names)}: {name} {'pass' if passed else 'FAIL'}, "
                  f"{simulated * 1e6:.1f} us simulated in {cpu[0]:.0f} s cpu, "
                  f"{time.monotonic() - started:.0f} s into the bench", flush=True)
    spice_cpu = python_cpu = 0.0
    for name in names:
        passed, detail, simulated, cpu, wall = results[name]
        spice_cpu += cpu[0]
        python_cpu += cpu[1]
        print(f"# case {name}: {'pass' if passed else 'FAIL'}, {detail} "
              f"({simulated * 1e6:.1f} us simulated, {cpu[0]:.0f} s cpu in ngspice, {wall:.0f} s wall)")
    own = resource.getrusage(resource.RUSAGE_SELF)
    python_cpu += own.ru_utime + own.ru_stime
    print(f"# {len(names)} cases: {spice_cpu:.0f} s cpu in ngspice, {python_cpu:.0f} s cpu in Python, "
          f"{time.monotonic() - started:.0f} s wall with {jobs} workers")
    print(f"failures = {sum(not results[name][0] for name in names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
