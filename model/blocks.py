"""Block figures of the behavioural loop, measured on the transistor subcircuits at one corner."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import rules
from scripts.measure import MeasureError, crossings

F_REF = 50e6
T_REF = 1 / F_REF
RATIOS = (10, 12, 14)
DIVIDER_RATIOS = (10, 14)
DIVIDER_MARGIN = 1.1
DIVIDER_STEPS_PER_CYCLE = 20
# the captured word settles 1.6 to 3.5 ns after the reference edge (ff to ss)
DIVIDER_READ = 6e-9
RD_CODE = 12
# the V/I converter's lead zero steps at rd 16 and rd 24; its zero is measured at the first
# code of each step and the detector's pole at the middle code of each
ZERO_CODES = (16, 24)
POLE_CODES = (20, 28)
TP_CODE = 4
BANDS = 16
# independent ngspice runs of one corner at once, each a single thread
WORKERS = 3
RING_POINTS = 4
RING_MARGIN_V = 0.02
RING_STEPS_PER_CYCLE = 50
RING_SETTLE = 6e-9
RING_CYCLES = 6
RING_EDGES = 5
RING_AGREE = 1e-3
# a ring started at this share of its swing, in the running mode, oscillates from the first cycle
RING_START_SWING = 0.9
RING_LIFT_FALL = 0.1e-9
RING_PERIOD_GUESS = (0.8e-9, 1.4e-9)
RING_BAND_STEP = 0.12
RING_PERIOD_MARGIN = 0.06
RING_PROBE_CYCLES = 4
TRIM_SETTLE_V = 1e-3
KPD_STEP_S = 30e-12
KPD_WINDOWS = 3
QUARTER_WINDOWS = 1
DETECTOR_SETTLE_WINDOWS = 9
DETECTOR_SETTLE_STEP = 50e-12
SHAPE_LIMITS = (0.01, 100.0)
DROP_TOLERANCE_V = 2e-3
VI_FIT_TOP_HZ = 30e6
DETECTOR_STEP = 20e-12
BIAS_SETTLE = 0.05
BIAS_START = 2e-6
EN_RISE = 0.1e-6
VI_START_STOP = 20e-6
VI_FIT_TOLERANCE = 0.1
VI_ERROR_FLOOR_A = 20e-12
# a start-up that rings is described by its envelope from 10 nA down to 1 nA
ENVELOPE_HIGH_A = 10e-9
ENVELOPE_LOW_A = 1e-9
HANDOVER_STOP = 4e-6
WINDOW_RATE = 50e3
WINDOW_TOP, WINDOW_BOTTOM = 0.95, 0.15

BIAS_PINS = ("i_cspd", "i_vi", "i_ldo", "i_win", "i_rc", "i_pg", "i_pre")
BIAS_NOMINAL = (5e-6, 2e-6, 10e-6, 2e-6, 1e-6, 2e-6, 2e-6)
# vreg over vctrl, the ldo's divider; only the ring's starting levels use it
REGULATOR_GAIN = 9 / 7
RING_PINS = "band0 band1 band2 band3 ph0 phb0 ph1 phb1 ph2 phb2 ph3 phb3"


class BlockError(RuntimeError):
    pass


FAILURES = (BlockError, MeasureError)


class Unsettled(BlockError):
    pass


# waveform measures

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise BlockError("time and value must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BlockError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise BlockError("time is not monotonic")
    return t, v


def value_at(t, v, when):
    t, v = _checked(t, v)
    if not t[0] <= when <= t[-1]:
        raise BlockError(f"{when:.4g} s is outside the waveform")
    return float(np.interp(when, t, v))


def oscillation(t, v, t_start, swing_min):
    """Frequency, first and last rising crossing of a settled oscillation in [t_start, end].

    The mean periods of the two halves of the span must agree within RING_AGREE, so that a
    ring still settling is reported as an error, not as a frequency.
    """
    t, v = _checked(t, v)
    inside = t >= t_start
    if np.ptp(v[inside]) < swing_min:
        raise BlockError(f"swing {np.ptp(v[inside]):.3f} V under {swing_min:.3f} V: no oscillation")
    edges = crossings(t, v, 0.5 * (v[inside].max() + v[inside].min()))
    edges = edges[edges >= t_start]
    if edges.size < RING_EDGES:
        raise Unsettled(f"{edges.size} rising crossings after {t_start:.3g} s, {RING_EDGES} needed")
    half = edges.size // 2
    early = (edges[half] - edges[0]) / half
    late = (edges[-1] - edges[half]) / (edges.size - 1 - half)
    if abs(late / early - 1) > RING_AGREE:
        raise Unsettled(f"period still moving ({early:.4g} s, then {late:.4g} s)")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges[0], edges[-1]


def mean_between(t, v, t_start, t_stop):
    t, v = _checked(t, v)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise BlockError("averaging window outside the waveform")
    grid = np.linspace(t_start, t_stop, 4001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t_stop - t_start))


def settle_time(t, v, target, tolerance, t_start):
    """Time after t_start from which v stays within tolerance of target."""
    t, v = _checked(t, v)
    after = t >= t_start
    outside = np.flatnonzero(after & (np.abs(v - target) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise BlockError(f"not settled within {tolerance:.3g} of {target:.4f} by {t[-1]:.4g} s")
    return float(t[last + 1] - t_start)


def decay_tau(t, v, t1, t2):
    """Time constant of an exponential decay of v towards zero between t1 and t2."""
    v1, v2 = value_at(t, v, t1), value_at(t, v, t2)
    if v1 * v2 <= 0 or abs(v2) >= abs(v1):
        raise BlockError(f"no decay between {t1:.4g} s and {t2:.4g} s ({v1:.4g} V, {v2:.4g} V)")
    return (t2 - t1) / math.log(v1 / v2)


def exponential_fit(t, v, floor):
    """Amplitude at t[0] and time constant of v = a exp(-(t - t[0])/tau), each point weighted
    by 1/(|v| + floor), with the largest misfit relative to |v| + floor."""
    t, v = _checked(t, v)
    x = t - t[0]
    weight = 1 / (np.abs(v) + floor)

    def fit(log_tau):
        shape = np.exp(-x / math.exp(log_tau))
        amplitude = np.sum(weight ** 2 * v * shape) / np.sum(weight ** 2 * shape ** 2)
        return amplitude, float(np.sum((weight * (v - amplitude * shape)) ** 2))

    span = x[-1]
    grid = np.linspace(math.log(span / 100), math.log(span * 100), 161)
    costs = [fit(g)[1] for g in grid]
    k = int(np.argmin(costs))
    if k in (0, grid.size - 1):
        raise BlockError("no decay time inside a hundredth to a hundred times the span")
    low, high = grid[k - 1], grid[k + 1]
    for _ in range(60):
        a, b = low + 0.382 * (high - low), high - 0.382 * (high - low)
        if fit(a)[1] < fit(b)[1]:
            high = b
        else:
            low = a
    tau = math.exp(0.5 * (low + high))
    amplitude, _ = fit(math.log(tau))
    misfit = float(np.max(np.abs(v - amplitude * np.exp(-x / tau)) * weight))
    return float(amplitude), tau, misfit


def decay_start(t, error, t_start, tolerance=VI_FIT_TOLERANCE, floor=VI_ERROR_FLOOR_A, points=400):
    """Earliest time after t_start from which error follows one exponential decay to the end,
    within tolerance of itself plus floor: that time, the error there and the time constant.

    The fit must cover at least the last quarter of the span after t_start. A start-up that
    rings out instead is described by its envelope (envelope_decay)."""
    t, error = _checked(t, error)
    if not t[0] <= t_start < t[-1]:
        raise BlockError("start outside the waveform")
    grid = np.linspace(t_start, t[-1], points)
    values = np.interp(grid, t, error)
    for k in range(0, 3 * points // 4 + 1):
        try:
            amplitude, tau, misfit = exponential_fit(grid[k:], values[k:], floor)
        except BlockError:
            continue
        if misfit <= tolerance and abs(values[k]) > floor:
            return float(grid[k] - t_start), float(values[k]), tau
    return envelope_decay(t, error, t_start)


def envelope_decay(t, error, t_start, high=ENVELOPE_HIGH_A, low=ENVELOPE_LOW_A):
    """Start, error and time constant of a start-up that rings out instead of decaying as one
    exponential: from the last time |error| reaches high, with the error's sign there, and the
    time constant of the envelope from there to the last time it reaches low.

    The error must end below low for the last quarter of the span after t_start."""
    t, error = _checked(t, error)
    after = t >= t_start
    times, values = t[after], error[after]
    if times.size < 3:
        raise BlockError("start outside the waveform")
    quiet = times >= times[-1] - 0.25 * (times[-1] - t_start)
    if np.max(np.abs(values[quiet])) >= low:
        raise BlockError("the error neither decays as one exponential nor rings out below "
                         f"{low * 1e9:.2g} nA over the last quarter of the run")
    above_high = np.flatnonzero(np.abs(values) >= high)
    above_low = np.flatnonzero(np.abs(values) >= low)
    if above_high.size == 0:
        raise BlockError(f"the error never reaches {high * 1e9:.2g} nA, so no start-up is seen")
    start, end = above_high[-1], above_low[-1]
    if not times[end] > times[start]:
        raise BlockError("no envelope decay between the two levels")
    tau = float((times[end] - times[start]) / math.log(high / low))
    return float(times[start] - t_start), float(math.copysign(high, values[start])), tau


def steering(sine, shape):
    """Differential share of the detector's tail at a ring stage of sin(2 pi phase): a sine
    for a large shape, a square for a small one."""
    return np.tanh(np.asarray(sine) / shape) / math.tanh(1 / shape)


def quarter_ratio(shape, window):
    """Detector output a quarter period from its zero over its slope there times one radian,
    for a window of width window (in ring periods): 1 for a sine, pi/2 for a square at half a period."""
    half = window / 2
    u = np.linspace(-half, half, 2001)
    top = np.trapezoid(steering(np.sin(2 * np.pi * (0.25 + u)), shape), u)
    return float(np.pi * top / steering(math.sin(2 * np.pi * half), shape))


def detector_shape(ratio, window):
    """Shape of the steering that gives the measured quarter-period ratio, within SHAPE_LIMITS."""
    if not (math.isfinite(ratio) and math.isfinite(window)) or not 0.3 < window < 0.7 or ratio <= 0:
        raise BlockError(f"no detector shape for a quarter ratio of {ratio} with a window of {window} periods")
    low, high = (math.log(x) for x in SHAPE_LIMITS)
    if ratio >= quarter_ratio(SHAPE_LIMITS[0], window):
        return SHAPE_LIMITS[0]
    if ratio <= quarter_ratio(SHAPE_LIMITS[1], window):
        return SHAPE_LIMITS[1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if quarter_ratio(math.exp(middle), window) > ratio:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def geometric_limit(samples):
    """Limit A and ratio q of samples d[n] = A + B q^n, n = 0, 1, ..., by least squares, or
    exactly through three samples."""
    d = np.asarray(samples, dtype=float)
    if d.ndim != 1 or d.size < 3 or not np.all(np.isfinite(d)):
        raise BlockError("three or more finite samples needed")
    if d.size == 3:
        steps = np.diff(d)
        if steps[0] == 0 or not 0 < steps[1] / steps[0] < 1:
            raise BlockError("three samples that do not approach a limit geometrically")
        q = float(steps[1] / steps[0])
        return float(d[2] + steps[1] * q / (1 - q)), q
    n = np.arange(d.size)

    def fit(q):
        basis = np.array([np.ones(d.size), q ** n]).T
        coefficients = np.linalg.lstsq(basis, d, rcond=None)[0]
        return coefficients, float(np.sum((d - basis @ coefficients) ** 2))

    grid = np.linspace(0.01, 0.99, 99)
    q = grid[int(np.argmin([fit(g)[1] for g in grid]))]
    low, high = max(q - 0.01, 1e-4), min(q + 0.01, 0.9999)
    for _ in range(60):
        a, b = low + 0.382 * (high - low), high - 0.382 * (high - low)
        if fit(a)[1] < fit(b)[1]:
            high = b
        else:
            low = a
    q = 0.5 * (low + high)
    (amplitude, _), residual = fit(q)
    if math.sqrt(residual / d.size) > 0.005 * np.max(np.abs(d)):
        raise BlockError("samples do not follow a single geometric approach")
    return float(amplitude), float(q)


def settled_level(samples, tolerance):
    """Level that samples approach: the limit of a geometric approach or, where they ring
    about their end instead, the mean of the last three when those lie within tolerance."""
    try:
        return geometric_limit(samples)[0]
    except BlockError:
        last = np.asarray(samples, dtype=float)[-3:]
        if last.size == 3 and np.all(np.isfinite(last)) and np.ptp(last) <= tolerance:
            return float(np.mean(last))
        raise


# small-signal fits

def zero_pole_response(freq, gain, zero, poles):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    h = gain * (1 + s / (2 * np.pi * zero))
    for pole in poles:
        h = h / (1 + s / (2 * np.pi * pole))
    return h


def zero_pole_fit(freq, response, count):
    """Gain, one real zero and count real poles, all in the left half plane, fitted to a
    response by Levenberg-Marquardt on the relative error, from several starting points."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(response, dtype=complex)
    if freq.shape != h.shape or freq.size < count + 4:
        raise BlockError("too few points for the fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))) or np.any(h == 0):
        raise BlockError("garbled response")

    def residual(x):
        model = zero_pole_response(freq, x[0], math.exp(x[1]), np.exp(x[2:]))
        error = model / h - 1
        return np.concatenate([error.real, error.imag])

    low, high = math.log(freq.min()), math.log(freq.max())
    floor, ceiling = low - 2, high + 4
    best = None
    for zero in np.linspace(low, high + 1.5, 5):
        poles = np.linspace(low + 1, high + 1.5, count)
        x = np.concatenate([[h[0].real], [zero], poles])
        damping = 1e-2
        cost = float(np.sum(residual(x) ** 2))
        for _ in range(200):
            r = residual(x)
            jacobian = np.empty((r.size, x.size))
            for k in range(x.size):
                step = 1e-6 * max(abs(x[k]), 1e-12) if k == 0 else 1e-6
                probe = x.copy()
                probe[k] += step
                jacobian[:, k] = (residual(probe) - r) / step
            normal = jacobian.T @ jacobian
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -jacobian.T @ r)
            trial = x + move
            trial[1:] = np.clip(trial[1:], floor, ceiling)
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                x, damping = trial, damping / 3
                if cost - trial_cost < 1e-12 * (1 + cost):
                    cost = trial_cost
                    break
                cost = trial_cost
            else:
                damping *= 4
                if damping > 1e8:
                    break
        if best is None or cost < best[0]:
            best = (cost, x)
    x = best[1]
    model = zero_pole_response(freq, x[0], math.exp(x[1]), np.exp(x[2:]))
    error = float(np.max(np.abs(model / h - 1)))
    return float(x[0]), math.exp(x[1]), sorted(float(p) for p in np.exp(x[2:])), error


def vi_figures(freq, gain, fit_top):
    """Transconductance, lead zero and other poles of the V/I converter up to fit_top."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    inside = freq <= fit_top
    fits = [zero_pole_fit(freq[inside], gain[inside], count) for count in (2, 3)]
    gm, zero, poles, error = fits[1] if fits[1][3] < 0.7 * fits[0][3] else fits[0]
    if error > 0.5:
        raise BlockError(f"the V/I response misses one zero and its poles by {error:.0%}")
    return {"gm_a_per_v": abs(gm), "zero_hz": zero, "poles_hz": poles, "fit_error": error}


def filter_values(freq, admittance):
    """R, C1 and C2 of the loop filter from its admittance at vctrl.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in R C1, C1 + C2 and R C1 C2."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if freq.shape != y.shape or freq.size < 4:
        raise BlockError("too few points for the filter fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise BlockError("admittance holds a non-finite value")
    scale = 2 * np.pi * math.sqrt(freq.min() * freq.max())
    s = 2j * np.pi * freq / scale
    weight = 1 / np.abs(y)
    a = np.array([-s * y, s, s ** 2]).T * weight[:, None]
    b = y * weight
    x = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]
    tau, c_total, product = x[0] / scale, x[1] / scale, x[2] / scale ** 2
    s = s * scale
    if tau <= 0 or c_total <= 0 or product <= 0:
        raise BlockError("the admittance is not a series R-C1 with C2 across it")
    c2 = product / tau
    c1 = c_total - c2
    if c1 <= 0:
        raise BlockError("C2 exceeds the total capacitance")
    model = s * c2 + s * c1 / (1 + s * tau)
    error = float(np.max(np.abs(model / y - 1)))
    if error > 0.03:
        raise BlockError(f"the filter admittance misses its R-C1-C2 model by {error:.1%}")
    return {"r_ohm": float(tau / c1), "c1_f": float(c1), "c2_f": float(c2)}


def corner_frequency(freq, response, drop_db=3.0):
    """First frequency at which |response| falls drop_db under its low-frequency value."""
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(response, dtype=complex))
    if freq.shape != mag.shape or freq.size < 3 or not np.all(np.isfinite(mag)):
        raise BlockError("garbled response")
    level = mag[0] * 10 ** (-drop_db / 20)
    below = np.flatnonzero(mag < level)
    if below.size == 0 or below[0] == 0:
        raise BlockError(f"the response does not fall {drop_db} dB inside the sweep")
    k = below[0]
    lf = np.log(freq[k - 1:k + 1])
    lm = np.log(mag[k - 1:k + 1])
    return float(np.exp(lf[0] + (math.log(level) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


# codes and ring tables

def bits(name, value, width):
    if not 0 <= value < 2 ** width:
        raise BlockError(f"{name} code {value} does not fit {width} bits")
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def ring_grid(low, high, points=RING_POINTS, margin=RING_MARGIN_V):
    if not high > low:
        raise BlockError(f"empty window {low:.3f} to {high:.3f} V")
    return list(np.linspace(low - margin, high + margin, points))


def ring_point(grid, column, vctrl):
    """Value and slope of a ring table column at vctrl, by a cubic through the grid."""
    fit = np.polyfit(grid, column, min(3, len(grid) - 1))
    return float(np.polyval(fit, vctrl)), float(np.polyval(np.polyder(fit), vctrl))


def lock_point(vctrl, freq, target):
    """vctrl and slope at which a band's f(vctrl) reaches target, by a cubic through the grid."""
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(freq, dtype=float)
    if np.any(np.diff(f) <= 0):
        raise BlockError("ring frequency does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        return None
    fit = np.polyfit(v, f, min(3, v.size - 1))
    guess = float(np.interp(target, f, v))
    for _ in range(20):
        guess -= (np.polyval(fit, guess) - target) / np.polyval(np.polyder(fit), guess)
    return guess, float(np.polyval(np.polyder(fit), guess))


def choose_band(vctrl, table, target, window):
    """Band the acquisition ends in, with the vctrl and slope at which it runs at target.

    The binary search at mid-window keeps the slowest band that reaches target (band 0 if
    none does), and steering then steps the band, twice at most, while the lock point lies
    outside the narrow window."""
    low, mid, high = window["narrow_lo_v"], window["tap_mid_v"], window["narrow_hi_v"]

    def at(band, v):
        return ring_point(vctrl, table[str(band)], v)[0]

    band = max((b for b in range(BANDS) if at(b, mid) >= target), default=0)
    for _ in range(2):
        if at(band, low) > target and band < BANDS - 1:
            band += 1
        elif at(band, high) < target and band > 0:
            band -= 1
        else:
            break
    found = lock_point(vctrl, table[str(band)], target)
    if found is None or not low <= found[0] <= high:
        raise BlockError(f"no band runs at {target / 1e6:.0f} MHz inside the narrow window")
    return (band,) + found


def divider_positions(states, ratio):
    """Ring-cycle positions in [0, 4N) from captured {s5..s0} words."""
    positions = []
    for state in states:
        if not 0 <= state < 64:
            raise BlockError(f"captured state {state} is not a 6-bit word")
        count = state & 15
        g1, g0 = state >> 5 & 1, state >> 4 & 1
        if not 1 <= count <= ratio:
            raise BlockError(f"counter state {count} outside 1..{ratio}")
        positions.append((2 * g1 + (g1 ^ g0)) * ratio + ratio - count)
    return positions


def divider_cycles(states, ratio):
    positions = divider_positions(states, ratio)
    return [(b - a) % (4 * ratio) for a, b in zip(positions, positions[1:])]


# ngspice

class Session:
    """One working folder of ngspice runs at a corner, with the CPU time they took."""

    def __init__(self, work, header, netlist, vdd):
        self.work = Path(work)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.vdd = float(vdd)
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / "cpu.txt").unlink(missing_ok=True)
        self.cpu = {}
        self.currents = {}
        self.bias_settle = None
        self.tap_mid = None

    def deck(self, title, lines, control, method="trap"):
        head = [title, f".include {self.header}", f".include {self.netlist}"]
        return "\n".join(head + lines + [".control", "set num_threads=1", f"option method={method}"]
                         + control + [".endc", ".end"]) + "\n"

    def run(self, name, text, outputs=()):
        path = self.work / f"{name}.sp"
        log = self.work / f"{name}.log"
        path.write_text(text)
        for output in outputs:
            (self.work / output).unlink(missing_ok=True)
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.work,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds
        with open(self.work / "cpu.txt", "a") as record:
            record.write(f"{name} {seconds:.2f}\n")
        text = log.read_text(errors="replace")
        trouble = [line for line in text.splitlines()
                   if re.search(r"^\s*error|aborted|timestep too small|singular matrix", line, re.I)]
        if code != 0 or trouble:
            detail = trouble[0] if trouble else f"exit status {code}"
            raise BlockError(f"ngspice failed on {path}: {detail}")
        for output in outputs:
            if not (self.work / output).is_file():
                raise BlockError(f"{path} wrote no {output}, see {log}")
        return text

    def bias(self, used):
        """Bias currents into the pins in used, at the values the bias block gave at this corner."""
        if not self.currents:
            raise BlockError("the bias block has not been measured")
        return [f"i_{pin} vdd {pin} {self.currents[pin]:.6e}" for pin in sorted(used)]

    def mid(self):
        """vctrl at the mid-window tap, where a deck starts before its own vctrl is set."""
        if self.tap_mid is None:
            raise BlockError("the window has not been measured")
        return self.tap_mid

    def levels(self, pins):
        """Logic inputs, each through 1 kohm from a source at 0 or vdd."""
        lines = []
        for pin, level in pins.items():
            lines.append(f"vset_{pin} set_{pin} 0 {self.vdd * level:.4f}")
            lines.append(f"rset_{pin} set_{pin} {pin} 1k")
        return lines


def parallel(*tasks):
    """Results of the callables in their order, run on up to WORKERS threads; the first
    failure is raised once every task has ended."""
    if len(tasks) == 1:
        return [tasks[0]()]
    with ThreadPoolExecutor(min(WORKERS, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def read_table(path, count, complex_values=False):
    """Scale and count vectors (complex if asked) of an ngspice wrdata file."""
    width = 3 if complex_values else 2
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if not lines:
        raise BlockError(f"{path} is empty")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines])
    except ValueError as error:
        raise BlockError(f"{path}: garbled value") from error
    if data.ndim != 2 or data.shape[1] != width * count:
        raise BlockError(f"{path}: expected {width * count} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: non-finite value")
    if complex_values:
        return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# blocks

def en_step(vdd):
    """en source: high for an operating point, stepped up at EN_RISE in a transient."""
    return f"dc {vdd} pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 0.1e-9:.6g} {vdd})"


def bias_settle_time(t, currents, t_start, tolerance=BIAS_SETTLE):
    """Time after t_start until every current stays within tolerance of its final value, the
    mean over the last tenth of the run (the very last point can carry the integrator's ringing)."""
    times = []
    for current in currents:
        final = mean_between(t, current, t[-1] - 0.1 * (t[-1] - t_start), t[-1])
        if not abs(final) > 0:
            raise BlockError("a bias output ends at zero")
        times.append(settle_time(t, current, final, tolerance * abs(final), t_start))
    return max(times)


def measure_bias(session):
    """Output currents of the bias block into diode loads, and its start-up from en.

    The other decks take the operating-point currents, so that the bias block is solved once
    and not at every time step of every run."""
    lines = [f"vdd vdd 0 {session.vdd}", f"ven en 0 {en_step(session.vdd)}",
             f"xbias vdd 0 en {' '.join(BIAS_PINS)} bias"]
    for pin in BIAS_PINS:
        lines += [f"vm_{pin} {pin} l_{pin} 0",
                  f"xl_{pin} l_{pin} l_{pin} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    probes = " ".join(f"i(vm_{pin})" for pin in BIAS_PINS)
    control = ["op", f"wrdata bias.txt {probes}",
               f"tran 1n {EN_RISE + BIAS_START:.4g} 0 5n", f"wrdata bias_start.txt {probes}"]
    session.run("bias", session.deck("bias currents and start-up", lines, control),
                ["bias.txt", "bias_start.txt"])
    _, currents = read_table(session.work / "bias.txt", len(BIAS_PINS))
    session.currents = {pin: float(value[0]) for pin, value in zip(BIAS_PINS, currents)}
    for pin, nominal in zip(BIAS_PINS, BIAS_NOMINAL):
        if not 0.5 * nominal < session.currents[pin] < 2 * nominal:
            raise BlockError(f"bias output {pin} gives {session.currents[pin] * 1e6:.2f} uA")
    t, starts = read_table(session.work / "bias_start.txt", len(BIAS_PINS))
    for pin, start in zip(BIAS_PINS, starts):
        final = mean_between(t, start, t[-1] - 0.1 * BIAS_START, t[-1])
        if abs(final / session.currents[pin] - 1) > BIAS_SETTLE:
            raise BlockError(f"bias output {pin} starts up to {final * 1e6:.3f} uA, not to its "
                             f"operating point {session.currents[pin] * 1e6:.3f} uA")
    session.bias_settle = bias_settle_time(t, starts, EN_RISE)
    return session.currents


def measure_rccal(session):
    """RC timer interval from rc_start to rc_done, the count the logic makes of it and cs."""
    vdd = session.vdd
    lines = session.bias({"i_rc"}) + [
        f"vdd vdd 0 {vdd}",
        f"vstart start_src 0 pwl(0 0 0.3u 0 0.3001u {vdd})",
        "rstart start_src rc_start 1k",
        "xrccal vdd 0 i_rc rc_start rc_done rccal",
        "cl_done rc_done 0 5f",
    ]
    control = ["save v(rc_start) v(rc_done)", "tran 1n 2.3u 0 2n",
               "wrdata rccal.txt v(rc_start) v(rc_done)"]
    session.run("rccal", session.deck("rccal interval", lines, control), ["rccal.txt"])
    t, (start, done) = read_table(session.work / "rccal.txt", 2)
    t_start = crossings(t, start, vdd / 2)
    t_done = crossings(t, done, vdd / 2)
    if t_start.size != 1 or t_done.size != 1:
        raise BlockError("rc_start or rc_done did not rise exactly once")
    tau = float(t_done[0] - t_start[0])
    if not tau > 0:
        raise BlockError(f"timer interval {tau} s")
    count = rules.rc_count(tau)
    return {"tau_s": tau, "count": count, "cs": rules.cs_from_count(count)}


def trip_point(t, vctrl, flag, level):
    """vctrl at the first crossing of level by flag."""
    changes = np.concatenate([crossings(t, flag, level, "rise"), crossings(t, flag, level, "fall")])
    if changes.size == 0:
        raise BlockError("the flag never changes")
    return value_at(t, vctrl, float(changes.min()))


def measure_window(session):
    """Comparator trip points of both windows, with vctrl ramped out from the mid-window tap at
    50 mV/us, first upwards and then downwards, and the ladder taps."""
    vdd = session.vdd
    lines = session.bias({"i_win"}) + [
        f"vdd vdd 0 {vdd}",
        "vwide wide 0 0",
        "xwin vdd 0 vctrl i_win wide win_hi win_lo tap_mid tap_lo tap_hi window",
        "xlpf vdd 0 vctrl 0 0 0 tap_mid tap_lo tap_hi lpf",
        "cl_hi win_hi 0 5f",
        "cl_lo win_lo 0 5f",
    ]
    # the ladder does not load vctrl, so its taps come from a first run at any vctrl
    control = ["op", "wrdata window_taps.txt v(tap_lo) v(tap_mid) v(tap_hi)"]
    deck = session.deck("window ladder taps", lines + [f"vramp vctrl 0 {vdd / 2:.4f}"], control)
    session.run("window_taps", deck, ["window_taps.txt"])
    _, (tap_lo, tap_mid, tap_hi) = read_table(session.work / "window_taps.txt", 3)
    result = {"tap_lo_v": float(tap_lo[0]), "tap_mid_v": float(tap_mid[0]), "tap_hi_v": float(tap_hi[0])}

    mid, high, low = result["tap_mid_v"], WINDOW_TOP * vdd, WINDOW_BOTTOM * vdd
    if not low < mid < high:
        raise BlockError(f"the mid-window tap {mid:.3f} V lies outside the ramp")
    t_high = (high - mid) / WINDOW_RATE
    t_low = t_high + (high - low) / WINDOW_RATE
    ramp = f"vramp vctrl 0 pwl(0 {mid:.4f} {t_high:.4e} {high:.4f} {t_low:.4e} {low:.4f})"
    control = ["save v(vctrl) v(win_hi) v(win_lo)"]
    for wide in (0, 1):
        control += [f"alter vwide dc = {wide * vdd}", f"tran 20n {t_low:.4e} 0 50n",
                    f"wrdata window_{wide}.txt v(vctrl) v(win_hi) v(win_lo)", "destroy all"]
    outputs = ["window_0.txt", "window_1.txt"]
    session.run("window", session.deck("window trip points", lines + [ramp], control), outputs)
    for wide, name in ((0, "narrow"), (1, "wide")):
        t, (vctrl, hi, lo) = read_table(session.work / f"window_{wide}.txt", 3)
        if hi[0] > vdd / 2 or lo[0] > vdd / 2:
            raise BlockError(f"{name} window flags are not both low at mid-window")
        up = t <= t_high
        result[f"{name}_hi_v"] = trip_point(t[up], vctrl[up], hi[up], vdd / 2)
        result[f"{name}_lo_v"] = trip_point(t[~up], vctrl[~up], lo[~up], vdd / 2)
    for name in ("narrow", "wide"):
        if not result[f"{name}_lo_v"] < result["tap_mid_v"] < result[f"{name}_hi_v"]:
            raise BlockError(f"the mid-window tap lies outside the {name} window")
    session.tap_mid = result["tap_mid_v"]
    return result


def measure_preset(session, taps):
    """Time for vctrl to settle within 1 mV after the 60 mV step from the mid to the low trim tap
    and after the 120 mV step on to the high one, filter and buffer fed from the window ladder."""
    vdd = session.vdd
    hold = 25e-6
    t1, t2 = 0.2e-6, 0.2e-6 + hold
    edge = 0.1e-9
    lines = session.bias({"i_win", "i_pre"}) + [
        f"vdd vdd 0 {vdd}",
        f"vp0 p0_src 0 pwl(0 {vdd} {t1} {vdd} {t1 + edge} 0 {t2} 0 {t2 + edge} {vdd})",
        f"vp1 p1_src 0 pwl(0 0 {t1} 0 {t1 + edge} {vdd})",
        "rp0 p0_src preset0 1k",
        "rp1 p1_src preset1 1k",
        "xwin vdd 0 vctrl i_win 0 win_hi win_lo tap_mid tap_lo tap_hi window",
        "xlpf vdd 0 vctrl i_pre preset0 preset1 tap_mid tap_lo tap_hi lpf",
        "cl_vctrl vctrl 0 20f",
        "cl_hi win_hi 0 5f",
        "cl_lo win_lo 0 5f",
    ]
    control = ["save v(vctrl)", f"tran 10n {t2 + hold:.4g} 0 20n", "wrdata preset.txt v(vctrl)"]
    session.run("preset", session.deck("preset buffer settling", lines, control), ["preset.txt"])
    t, (vctrl,) = read_table(session.work / "preset.txt", 1)
    if abs(vctrl[0] - taps["tap_mid_v"]) > TRIM_SETTLE_V:
        raise BlockError(f"vctrl starts at {vctrl[0]:.4f} V, not at the mid-window tap")
    low = settle_time(t[t <= t2], vctrl[t <= t2], taps["tap_lo_v"], TRIM_SETTLE_V, t1)
    high = settle_time(t, vctrl, taps["tap_hi_v"], TRIM_SETTLE_V, t2)
    return {"settle_s": low, "settle_high_s": high}


def measure_filter(session, vctrl, taps):
    """R, C1 and C2 from the filter's admittance at vctrl, preset off."""
    vdd = session.vdd
    lines = session.bias({"i_pre"}) + [
        f"vdd vdd 0 {vdd}",
        f"vac vctrl 0 dc {vctrl:.4f} ac 1",
        f"vtap_lo tap_lo 0 {taps['tap_lo_v']:.4f}",
        f"vtap_mid tap_mid 0 {taps['tap_mid_v']:.4f}",
        f"vtap_hi tap_hi 0 {taps['tap_hi_v']:.4f}",
        "xlpf vdd 0 vctrl i_pre 0 0 tap_mid tap_lo tap_hi lpf",
    ]
    control = ["ac dec 10 1k 300meg", "wrdata filter.txt i(vac)"]
    session.run("filter", session.deck("loop filter admittance", lines, control), ["filter.txt"])
    freq, (current,) = read_table(session.work / "filter.txt", 1, complex_values=True)
    return filter_values(freq, -current)


def running_start(swing=RING_START_SWING):
    """Stage levels of the running ring at the instant ph0 rises through mid-swing, as shares
    of vreg: each stage lags the one before by an eighth of a period, and stages 1 to 3 invert."""
    levels = {}
    for k in range(4):
        x = (-1) ** k * math.sin(-k * math.pi / 4)
        levels[f"ph{k}"] = 0.5 * (1 + swing * x)
        levels[f"phb{k}"] = 0.5 * (1 - swing * x)
    return levels


def ring_lines(session, vctrl):
    """Regulator and ring, vctrl through the filter resistor, loaded by the detector pair on
    stage 1 and the buffer receiver on stage 3.

    The ring starts in its running mode at the vreg of vctrl, not from the latched common-mode
    state: leaving the latch takes 4 to 9 ns, and the current step it gives the regulator another
    20 ns to settle. vset, the band and ilift are altered between runs, which needs no reset."""
    vdd = session.vdd
    lines = session.bias({"i_ldo"}) + [
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        f"vset vset 0 {vctrl:.5f}",
        "rset vset vctrl 9.71k",
        "cset vctrl 0 0.4p",
    ]
    for k in range(4):
        lines += [f"vband{k} bandset{k} 0 0", f"rband{k} bandset{k} band{k} 1k"]
    lines += [
        "xldo vdd 0 en vctrl vreg i_ldo ldo",
        "vring vreg vring 0",
        "ilift 0 vreg dc 0 pwl(0 0 1 0)",
        f"xring vring 0 {RING_PINS} ring",
        "xdet0 drain ph1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdet1 drain phb1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vsource source 0 0.5",
        f"vdrain drain 0 {vdd - 0.25:.4f}",
        "xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ic " + " ".join(f"v({node})={REGULATOR_GAIN * vctrl * share:.5f}" for node, share in running_start().items()),
    ]
    return lines


def ring_timing(fastest, slowest):
    """Time step, stop time and measured span of a ring run whose period lies between the two.

    The run settles for RING_SETTLE and then holds RING_CYCLES of the slowest period, so
    RING_EDGES rising crossings or more."""
    span = RING_CYCLES * slowest
    return fastest / RING_STEPS_PER_CYCLE, RING_SETTLE + span, span


def measure_ring(session, grid, bands=range(BANDS)):
    """Frequency, ring current and vreg at each band and vctrl of the grid.

    The ring's period grows nearly in proportion to the band code, within 3.5 % of a straight
    line through the first and last band, so those two are measured first and the others run
    with time steps and lengths from that line, RING_PERIOD_MARGIN either side. The first band's
    periods are guessed from band 0's, each code adding about RING_BAND_STEP of them. The ring's
    mean current hardly changes with the band at one vctrl, so every run starts the regulator
    at the current from a first pass of the first band. A run that has not settled is repeated
    once at twice the length."""
    bands = sorted(bands)
    first, last = bands[0], bands[-1]
    scale = 1 + RING_BAND_STEP * first
    guess = [(RING_PERIOD_GUESS[0] * scale, RING_PERIOD_GUESS[1] * scale)] * len(grid)
    measured = {}

    def runs(band, bounds, currents):
        return [(band, k, vctrl, *ring_timing(*bounds[k]), currents[k]) for k, vctrl in enumerate(grid)]

    # a first pass of the first band at half the steps a cycle, for the ring's current and period
    probe = [(first, k, vctrl, fast / (RING_STEPS_PER_CYCLE / 2), RING_SETTLE + RING_PROBE_CYCLES * slow,
              RING_PROBE_CYCLES * slow, None) for (k, vctrl), (fast, slow) in zip(enumerate(grid), guess)]
    probe = ring_runs(session, "ring_first", probe)
    currents = [result[1] for result in probe]
    ends = runs(first, [(result[3] / (1 + RING_PERIOD_MARGIN), result[3] * (1 + RING_PERIOD_MARGIN))
                        for result in probe], currents)
    if last != first:
        # band 0 to 15 spans 2.2 to 2.9 times the period at the corners
        steps = RING_BAND_STEP * (last - first)
        ends += runs(last, [(result[3] * (1 + 0.6 * steps), result[3] * (1 + 1.1 * steps)) for result in probe],
                     currents)
    measured.update(zip([run[:2] for run in ends], ring_runs(session, "ring_ends", ends)))

    middle = []
    for band in bands[1:-1]:
        share = (band - first) / (last - first)
        bounds = []
        for k in range(len(grid)):
            period = measured[(first, k)][3] + share * (measured[(last, k)][3] - measured[(first, k)][3])
            bounds.append((period / (1 + RING_PERIOD_MARGIN), period * (1 + RING_PERIOD_MARGIN)))
        middle += runs(band, bounds, currents)
    if middle:
        # two decks at once, split by band
        half = len(middle) // 2 // len(grid) * len(grid) or len(middle)
        parts = [part for part in (middle[:half], middle[half:]) if part]
        names = ["ring_middle", "ring_middle_upper"][:len(parts)]
        results = parallel(*[lambda name=name, part=part: ring_runs(session, name, part)
                             for name, part in zip(names, parts)])
        measured.update(zip([run[:2] for run in middle], [result for part in results for result in part]))

    retry = [run[:4] + (2 * run[4], 2 * run[5], run[6]) for run in ends + middle if measured[run[:2]][0] is None]
    if retry:
        for run, result in zip(retry, ring_runs(session, "ring_long", retry)):
            if result[0] is None:
                raise BlockError(f"band {run[0]} at {run[2]:.3f} V: the ring did not settle")
            measured[run[:2]] = result
    table = {"f_hz": {}, "i_a": {}, "vreg_v": {}}
    for band in bands:
        for key, column in zip(table, zip(*(measured[(band, k)][:3] for k in range(len(grid))))):
            table[key][str(band)] = list(column)
    return table


def ring_runs(session, name, runs):
    """One deck of ring runs (band, vctrl point, vctrl, step, stop, span, current): frequency,
    mean current, vreg and mean period of each. Where the ring has not settled the frequency is
    None, and the means and the period are those over the run's span.

    A run given the ring's expected mean current starts with ilift carrying the difference
    between the ring's current in its starting state and that current, so that the regulator
    starts where the running ring holds it, and falls to zero within RING_LIFT_FALL. The
    starting levels are those of the lowest vctrl of the runs, since .ic cannot change without
    a reset, which costs as much as a short run."""
    control = ["option noinit", "save v(ph3) v(phb3) i(vring) v(vreg)"]
    names = []
    suffix = name.removeprefix("ring")
    for band, k, vctrl, step, stop, _, current in runs:
        names.append(f"ring_{band}_{k}{suffix}.txt")
        control += [f"alter vband{pin[-1]} dc = {level * session.vdd}" for pin, level in bits("b", band, 4).items()]
        control += [f"alter vset dc = {vctrl:.5f}", "alter ilift dc = 0", "alter @ilift[pwl] = [ 0 0 1 0 ]"]
        if current is not None:
            # the transient's starting point, not a plain op, holds the ring in its running state
            control += [f"tran {step:.4g} {step:.4g}", f"let lift = i(vring)[0] - {current:.6e}",
                        "alter ilift dc = $&lift", f"alter @ilift[pwl] = [ 0 $&lift {RING_LIFT_FALL:.4g} 0 ]",
                        "destroy all"]
        control += [f"tran {step:.4g} {stop:.4g}", f"wrdata {names[-1]} v(ph3) v(phb3) i(vring) v(vreg)",
                    "destroy all"]
    lowest = min(run[2] for run in runs)
    deck = session.deck("ring against vctrl", ring_lines(session, lowest), control)
    session.run(name, deck, names)
    results = []
    for file, (band, k, vctrl, step, stop, span, _) in zip(names, runs):
        t, (ph, phb, current, vreg) = read_table(session.work / file, 4)
        try:
            freq, begin, end = oscillation(t, ph - phb, stop - span, vctrl)
            period = 1 / freq
        except Unsettled:
            edges = crossings(t, ph - phb, 0.0)
            edges = edges[edges >= stop - span]
            if edges.size < 2:
                raise BlockError(f"band {band} at {vctrl:.3f} V: the ring does not run")
            freq, begin, end = None, stop - span, float(t[-1])
            period = float(np.mean(np.diff(edges)))
        results.append((freq, mean_between(t, current, begin, end), mean_between(t, vreg, begin, end), period))
    return results


def pwl_text(points):
    pairs = [f"{t:.6e} {v:.5f}" for t, v in points]
    return "\n".join("+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))


def ring_wave(freq, amplitude, stop, start):
    """One ring stage as a trapezoid with edges of 0.12 of a period, at half amplitude until
    start, then rising through its crossing at start and every period after."""
    period = 1 / freq
    edge = 0.12 * period
    points = [(0.0, amplitude / 2), (start, amplitude / 2), (start + edge / 2, amplitude)]
    k = 0
    while start + k * period < stop:
        fall = start + (k + 0.5) * period
        rise = start + (k + 1) * period
        points += [(fall - edge / 2, amplitude), (fall + edge / 2, 0.0),
                   (rise - edge / 2, 0.0), (rise + edge / 2, amplitude)]
        k += 1
    return points


def reference_wave(vdd, first, count):
    points = [(0.0, 0.0)]
    for k in range(count):
        t = first + k * T_REF
        points += [(t - 40e-12, 0.0), (t + 40e-12, vdd), (t + T_REF / 2 - 40e-12, vdd),
                   (t + T_REF / 2 + 40e-12, 0.0)]
    return points


def detector_lines(session, codes, reference, setup, ring_p, ring_n):
    """Pulse generator and detector as in the top, the ring stage through its own output
    resistance, in the band and at the vctrl of setup. The V/I converter is left out: it draws
    no dc current from vs_p and vs_n and its load raises their period mean difference by only
    about 1.5 %, while it would cost two thirds of every time step."""
    vdd = session.vdd
    pins = bits("rd", codes["rd"], 5)
    pins.update(bits("cs", codes["cs"], 3))
    pins.update(bits("tp", codes["tp"], 3))
    pins.update(bits("band", setup["band"], 4))
    lines = session.bias({"i_cspd", "i_pg"}) + session.levels(pins) + [
        f"vdd vdd 0 {vdd}",
        f"vvctrl vctrl 0 {setup['vctrl']:.5f}",
    ]
    lines += [f"vref ref_src 0 pwl(\n{pwl_text(reference)})", "rref ref_src ref_in 100"]
    lines += [f"vrp rp 0 {ring_p}", f"vrn rn 0 {ring_n}",
              "rrp rp ph1 2k", "rrn rn phb1 2k", "crp ph1 0 40f", "crn phb1 0 40f"]
    lines += [
        "xpulse vdd 0 ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl i_pg ref_clk p pb pulsegen",
        "xcspd vdd 0 p pb ph1 phb1 vs_p vs_n i_cspd rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 cspd",
        "cref_clk ref_clk 0 30f",
        "cw_ph1 ph1 0 3f", "cw_phb1 phb1 0 3f", "cw_vs_p vs_p 0 4f", "cw_vs_n vs_n 0 4f",
        "cw_p p 0 5f", "cw_pb pb 0 5f",
    ]
    return lines


def netlist_lines(text):
    """Lines of a SPICE netlist with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def internal_nodes(text, subckt, instance):
    """Nodes inside one instance of a subcircuit, not those of the subcircuits it holds, by the
    names ngspice gives them once the netlist is flattened."""
    lines = netlist_lines(text)
    known = {line.split()[1] for line in lines if line.startswith(".subckt ") and len(line.split()) > 1}
    body, ports = None, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt.lower():
            body, ports = [], set(words[2:])
        elif body is not None and words[0] == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise BlockError(f"no subcircuit {subckt} in the netlist")
    nodes = set()
    for words in body:
        kind = words[0][0]
        if kind == "x":
            terminals = []
            for word in words[1:]:
                if "=" in word or word in known or word.startswith("sky130_"):
                    break
                terminals.append(word)
        elif kind == "m":
            terminals = words[1:5]
        elif kind in "rclvide":
            terminals = words[1:3]
        else:
            continue
        nodes.update(terminals)
    nodes -= ports | {"0", "gnd"}
    if not nodes:
        raise BlockError(f"subcircuit {subckt} has no internal nodes")
    return sorted(f"{instance.lower()}.{node}" for node in nodes)


def window_timing(t, p, level, after):
    rises = crossings(t, p, level, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise BlockError(f"no detector window after {after:.4g} s")
    falls = crossings(t, p, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BlockError("the detector window does not close")
    return float(rises[0]), float(falls[0])


def crossing_offset(t, difference, centre, period):
    """Time from the window centre to the nearest rising crossing of the ring difference."""
    rises = crossings(t, difference, 0.0, "rise")
    near = rises[np.abs(rises - centre) < period]
    if near.size == 0:
        raise BlockError("no ring crossing near the window centre")
    return float(near[np.argmin(np.abs(near - centre))] - centre)


def band_setup(ring, grid, band, ratio):
    """vctrl and slope at which one band runs at ratio*F_REF, wherever that lies in the grid."""
    found = lock_point(grid, ring["f_hz"][str(band)], ratio * F_REF)
    if found is None:
        raise BlockError(f"band {band} does not reach {ratio * F_REF / 1e6:.0f} MHz over the ring grid")
    vctrl, slope = found
    vreg = float(np.interp(vctrl, grid, ring["vreg_v"][str(band)]))
    return {"band": band, "vctrl": vctrl, "kvco_hz_per_v": slope, "vreg": vreg}


def detector_setups(ring, grid, window, needed=RATIOS):
    """Band and vctrl at each ratio; a ratio outside needed that no band reaches is left out."""
    setups = {}
    for ratio in RATIOS:
        target = ratio * F_REF
        try:
            band, vctrl, slope = choose_band(grid, ring["f_hz"], target, window)
        except BlockError:
            if ratio in needed:
                raise
            continue
        vreg = float(np.interp(vctrl, grid, ring["vreg_v"][str(band)]))
        setups[ratio] = {"band": band, "vctrl": vctrl, "kvco_hz_per_v": slope, "vreg": vreg}
    return setups


def state_line(names, values):
    return ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in zip(names, values))


def period_means(t, v, first, count):
    """Means of v over the reference periods that end 0.5 ns before each window from the
    second on, the first period starting 0.5 ns before the first window."""
    return [mean_between(t, v, first + k * T_REF - 0.5e-9, first + (k + 1) * T_REF - 0.5e-9)
            for k in range(count)]


def measure_detector(session, setups, codes, shape_ratio=12, rd_ohm=None):
    """T_P, K_PD, the detector's output common mode and, at shape_ratio, the shape of its
    characteristic and its pole.

    K_PD is the period mean of vs_p - vs_n per radian of ring phase, which is what the V/I
    converter passes at dc. The pulse generator's replica regulator takes about eight windows
    to settle the window's width and place, so a first run at each N goes through those
    windows and its end state starts every later run. Two runs then put the ring's rising
    crossing KPD_STEP_S either side of the settled window centre; the difference of their
    period means approaches A with ratio q per reference period, and its limit gives K_PD
    without waiting for the detector to settle. The pole comes from the decay of a
    differential step with the V/I converter on vs_p and vs_n."""
    vdd = session.vdd
    first = 3e-9
    start = 0.2e-9
    text = session.netlist.read_text()
    # the pair's gates hang on capacitors from the ring, so their mean is set by the ring's
    # mean and they take the operating point's value, not the settling run's last instant
    coupled = {"xcspd.gp", "xcspd.gn"}
    nodes = internal_nodes(text, "pulsegen", "xpulse") + internal_nodes(text, "cspd", "xcspd")
    if not coupled <= set(nodes):
        raise BlockError("the detector's pair gates gp and gn are not where the settling state expects them")
    nodes = [node for node in nodes if node not in coupled] + ["vs_p", "vs_n"]
    step = f"0 {DETECTOR_STEP:.4g}"

    def ring_sources(ratio, setup, stop, lag):
        points = ring_wave(ratio * F_REF, setup["vreg"], stop, start)
        return (f"pwl(\n{pwl_text(points)}) td={lag:.6e}",
                f"pwl(\n{pwl_text([(x, setup['vreg'] - y) for x, y in points])}) td={lag:.6e}")

    # each ratio settles and then runs its gain steps, apart from the others; the settling run
    # guesses the ring's crossing a quarter period after the window opens
    def one_ratio(ratio, setup):
        result = {"kpd_v_per_rad": {}, "kpd_signed": {}, "tp_s": {}, "vs_drop_v": {}}
        period = 1 / (ratio * F_REF)
        stop = DETECTOR_SETTLE_WINDOWS * T_REF
        guess = (first + 0.85e-9 + period / 4 - start) % period
        lines = detector_lines(session, codes, reference_wave(vdd, first, DETECTOR_SETTLE_WINDOWS), setup,
                               *ring_sources(ratio, setup, stop, guess))
        saved = ["v(p)", "v(ph1)", "v(phb1)"] + [f"v({node})" for node in nodes]
        keep = first + (DETECTOR_SETTLE_WINDOWS - 1) * T_REF - 1e-9
        control = ["option noinit", "save " + " ".join(saved),
                   f"tran {DETECTOR_STEP / 2:.4g} {stop:.4g} {keep:.4g} {DETECTOR_SETTLE_STEP:.4g}",
                   f"wrdata settle_{ratio}.txt " + " ".join(saved)]
        session.run(f"detector_settle_{ratio}", session.deck(f"detector settling at N = {ratio}", lines, control),
                    [f"settle_{ratio}.txt"])
        t, waves = read_table(session.work / f"settle_{ratio}.txt", len(saved))
        rise, fall = window_timing(t, waves[0], vdd / 2, keep)
        offset = crossing_offset(t, waves[1] - waves[2], 0.5 * (rise + fall), period)
        lag, state = guess - offset, [float(w[-1]) for w in waves[3:]]

        shape = ratio == shape_ratio
        stop = first + KPD_WINDOWS * T_REF
        runs = [("late", KPD_STEP_S, stop), ("early", -KPD_STEP_S, stop)]
        if shape:
            quarter_stop = first + QUARTER_WINDOWS * T_REF
            runs += [("quarter_late", period / 4, quarter_stop), ("quarter_early", -period / 4, quarter_stop)]
        lines = detector_lines(session, codes, reference_wave(vdd, first, KPD_WINDOWS), setup,
                               *ring_sources(ratio, setup, stop, 0.0))
        lines.append(state_line(nodes, state))
        saved = "v(p) v(ph1) v(phb1) v(vs_p) v(vs_n)"
        control = ["option noinit", f"save {saved}"]
        names = []
        for name, shift, end in runs:
            names.append(f"detector_{ratio}_{name}.txt")
            # the ring's delay is altered, which needs no reset
            delay = (lag + shift) % period
            control += [f"alter @vrp[td] = {delay:.6e}", f"alter @vrn[td] = {delay:.6e}",
                        f"tran {DETECTOR_STEP / 2:.4g} {end:.4g} {step}", f"wrdata {names[-1]} {saved}", "destroy all"]
        session.run(f"detector_{ratio}", session.deck(f"detector gain at N = {ratio}", lines, control), names)

        outputs = []
        for name, (_, _, end) in zip(names, runs):
            t, (p, ph, phb, vs_p, vs_n) = read_table(session.work / name, 5)
            windows = int(round((end - first) / T_REF))
            rise, fall = window_timing(t, p, vdd / 2, first + (windows - 1) * T_REF - 1e-9)
            outputs.append({
                "tp": fall - rise,
                "offset": crossing_offset(t, ph - phb, 0.5 * (rise + fall), period),
                "diff": period_means(t, vs_p - vs_n, first, windows),
                "drop": period_means(t, vdd - 0.5 * (vs_p + vs_n), first, windows)})
        late, early = outputs[:2]
        small = np.subtract(late["diff"], early["diff"])
        amplitude, _ = geometric_limit(small)
        shift = late["offset"] - early["offset"]
        if not 1.5 * KPD_STEP_S < shift < 2.5 * KPD_STEP_S:
            raise BlockError(f"ring crossing moved {shift * 1e12:.1f} ps for a {2 * KPD_STEP_S * 1e12:.0f} ps step")
        # volts per radian of ring phase lead, lead being an earlier crossing
        kpd = -amplitude / shift / (2 * np.pi * ratio * F_REF)
        result["kpd_v_per_rad"][str(ratio)] = abs(kpd)
        result["kpd_signed"][str(ratio)] = kpd
        result["tp_s"][str(ratio)] = 0.5 * (late["tp"] + early["tp"])
        # the common mode starts settled and only sets the V/I converter's bias point, so the
        # last period's mean stands once the last two agree within 2 mV
        drops = [run["drop"][-2:] for run in (late, early)]
        if max(abs(b - a) for a, b in drops) > DROP_TOLERANCE_V:
            raise BlockError(f"the detector's common mode is still moving at N = {ratio}: {drops}")
        result["vs_drop_v"][str(ratio)] = float(np.mean([b for _, b in drops]))
        if shape:
            # both pairs start from the same state and share the detector's settling, so the
            # ratio of their outputs holds period by period
            count = len(outputs[2]["diff"])
            quarter = np.subtract(outputs[2]["diff"], outputs[3]["diff"]) / 2
            ratio_90 = 2 * math.pi * ratio * F_REF * shift * float(np.median(quarter / small[:count]))
            result["quarter_ratio"] = ratio_90
            result["shape"] = detector_shape(ratio_90, ratio * F_REF * result["tp_s"][str(ratio)])

        return result

    result = {"kpd_v_per_rad": {}, "kpd_signed": {}, "tp_s": {}, "vs_drop_v": {}}
    tasks = [lambda ratio=ratio, setup=setup: one_ratio(ratio, setup) for ratio, setup in setups.items()]
    for part in parallel(*tasks):
        for key, value in part.items():
            if key in result:
                result[key].update(value)
            else:
                result[key] = value

    if shape_ratio not in setups:
        raise BlockError(f"the detector's shape and pole need N = {shape_ratio}")
    if rd_ohm is None:
        raise BlockError("the detector's pole needs R_D")
    drop = result["vs_drop_v"][str(shape_ratio)]
    # the V/I converter's zero steps up at rd 16 and again at rd 24, and the detector's own
    # time constant grows with R_D, so each range gets its pole from a code inside it
    decays = parallel(*[lambda code=code: detector_decay(session, setups[shape_ratio], dict(codes, rd=code), drop,
                                                         rd_ohm[code])
                        for code in (codes["rd"],) + POLE_CODES])
    result["pole_hz"] = 1 / (2 * np.pi * decays[0])
    result["k"] = (T_REF - result["tp_s"][str(shape_ratio)]) / decays[0]
    for code, tau in zip(POLE_CODES, decays[1:]):
        result[f"pole_hz_rd{code}"] = 1 / (2 * np.pi * tau)
    return result


def detector_decay(session, setup, codes, drop, rd_ohm):
    """Time constant of a differential step on vs_p and vs_n with the window shut, the V/I
    converter on them and their common mode held at its drop in operation by two sinks."""
    vdd = session.vdd
    sink = drop / rd_ohm
    kick_end = 4.2e-9
    pins = {"p": 0, "pb": 1, "track": 1}
    pins.update(bits("rd", codes["rd"], 5))
    pins.update(bits("cs", codes["cs"], 3))
    lines = session.bias({"i_cspd", "i_vi"}) + session.levels(pins) + [
        f"vdd vdd 0 {vdd}",
        f"vring ring 0 {setup['vreg'] / 2:.4f}",
        "xcspd vdd 0 p pb ring ring vs_p vs_n i_cspd rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 cspd",
        "xvi vdd 0 vs_p vs_n out i_vi track 0 0 cs0 cs1 cs2 rd3 rd4 vi",
        f"vhold out 0 {setup['vctrl']:.4f}",
        f"isink_p vs_p 0 {sink:.6e}", f"isink_n vs_n 0 {sink:.6e}",
        "ikick vs_n vs_p pulse(0 3u 2n 0.1n 0.1n 2n 1)",
        "cw_vs_p vs_p 0 4f", "cw_vs_n vs_n 0 4f",
    ]
    # R_D is not quite linear, so the sinks are scaled twice by the drop they give
    control = ["save v(vs_p) v(vs_n)", f"let sink = {sink:.6e}"]
    for _ in range(2):
        control += ["op", f"let sink = sink*{drop:.6f}/({vdd}-(v(vs_p)+v(vs_n))/2)",
                    "alter isink_p dc = $&sink", "alter isink_n dc = $&sink"]
    name = f"detector_pole_rd{codes['rd']}"
    control += [f"tran 0.1n {kick_end + 32e-9:.4g} 0 0.5n", f"wrdata {name}.txt v(vs_p) v(vs_n)"]
    session.run(name, session.deck("detector decay with the V/I converter", lines, control), [f"{name}.txt"])
    t, (vs_p, vs_n) = read_table(session.work / f"{name}.txt", 2)
    difference = vs_p - vs_n - (vs_p[0] - vs_n[0])
    return decay_tau(t, difference, kick_end + 10e-9, kick_end + 30e-9)


def measure_vi(session, vctrl, drop, cs, taps):
    """Transconductance with its lead zero and poles into the filter, and the steering currents."""
    vdd = session.vdd
    common = vdd - drop
    pins = dict(bits("cs", cs, 3), rd3=0, rd4=0)
    lines = session.bias({"i_vi"}) + session.levels(pins) + [
        f"vdd vdd 0 {vdd}",
        f"vp vs_p 0 dc {common:.4f} ac 0.5",
        f"vn vs_n 0 dc {common:.4f} ac 0.5 180",
        f"vtrack track 0 {vdd}",
        "vup steer_up 0 0",
        "vdn steer_dn 0 0",
        "xvi vdd 0 vs_p vs_n out i_vi track steer_up steer_dn cs0 cs1 cs2 rd3 rd4 vi",
        "vsense out vctrl 0",
        f"vhold hold 0 {vctrl:.4f}",
        "lhold hold vctrl 1meg",
        f"vtap_lo tap_lo 0 {taps['tap_lo_v']:.4f}",
        f"vtap_mid tap_mid 0 {taps['tap_mid_v']:.4f}",
        f"vtap_hi tap_hi 0 {taps['tap_hi_v']:.4f}",
        "xlpf vdd 0 vctrl 0 0 0 tap_mid tap_lo tap_hi lpf",
        "cw_vs_p vs_p 0 4f", "cw_vs_n vs_n 0 4f", "cw_vctrl vctrl 0 10f",
    ]
    control = ["ac dec 10 10k 2g", "wrdata vi_ac.txt i(vsense)"]
    for code in ZERO_CODES:
        control += [f"alter vset_{pin} dc = {vdd * level:.4f}" for pin, level in bits("rd", code, 5).items()
                    if pin in ("rd3", "rd4")]
        control += ["ac dec 10 10k 2g", f"wrdata vi_ac_rd{code}.txt i(vsense)"]
    control += ["alter vset_rd3 dc = 0", "alter vset_rd4 dc = 0"]
    for name, (track, up, down) in (("up", (0, 1, 0)), ("down", (0, 0, 1)), ("idle", (0, 0, 0))):
        control += [f"alter vtrack dc = {track * vdd}", f"alter vup dc = {up * vdd}", f"alter vdn dc = {down * vdd}",
                    "op", f"wrdata vi_{name}.txt i(vsense)"]
    outputs = ["vi_ac.txt", "vi_up.txt", "vi_down.txt", "vi_idle.txt"] + [f"vi_ac_rd{code}.txt" for code in ZERO_CODES]
    session.run("vi", session.deck("v/i converter into the filter", lines, control), outputs)
    freq, (gain,) = read_table(session.work / "vi_ac.txt", 1, complex_values=True)
    result = vi_figures(freq, gain, VI_FIT_TOP_HZ)
    for code in ZERO_CODES:
        ranged = read_table(session.work / f"vi_ac_rd{code}.txt", 1, complex_values=True)
        result[f"zero_hz_rd{code}"] = vi_figures(ranged[0], ranged[1][0], VI_FIT_TOP_HZ)["zero_hz"]
    result["sign"] = int(np.sign(gain[0].real))
    inside = freq <= VI_FIT_TOP_HZ
    result["response"] = {"freq_hz": list(freq[inside]), "re": list(gain[inside].real),
                          "im": list(gain[inside].imag)}
    steer = {name: float(read_table(session.work / f"vi_{name}.txt", 1)[1][0][0])
             for name in ("up", "down", "idle")}
    result["steer_up_a"] = steer["up"] - steer["idle"]
    result["steer_dn_a"] = steer["idle"] - steer["down"]
    if result["steer_up_a"] <= 0 or result["steer_dn_a"] <= 0:
        raise BlockError(f"steering currents have the wrong sign ({steer})")
    return result


def vi_held(session, vctrl, common, cs):
    """V/I converter with its inputs shorted at the detector's common mode and its output into
    the filter node held at vctrl; i(vsense) is the current into the filter."""
    vdd = session.vdd
    return session.levels(dict(bits("cs", cs, 3), rd3=0, rd4=0)) + [
        f"vdd vdd 0 {vdd}",
        f"vin vs_p 0 {common:.4f}",
        "vshort vs_p vs_n 0",
        "xvi vdd 0 vs_p vs_n out i_vi track 0 0 cs0 cs1 cs2 rd3 rd4 vi",
        "vsense out vctrl 0",
        f"vhold vctrl 0 {vctrl:.4f}",
    ]


def held_current(session, name, title, lines, step, stop, max_step):
    """Current into the held filter node at the operating point, then over a transient."""
    control = ["op", f"wrdata {name}_final.txt i(vsense)",
               f"tran {step} {stop:.4g} 0 {max_step}", f"wrdata {name}.txt i(vsense)"]
    # gear: trap rings on the held output's current by tens of nA from step to step
    session.run(name, session.deck(title, lines, control, "gear"), [f"{name}_final.txt", f"{name}.txt"])
    final = float(read_table(session.work / f"{name}_final.txt", 1)[1][0][0])
    t, (current,) = read_table(session.work / f"{name}.txt", 1)
    return final, t, current


def measure_startup(session, vctrl, drop, cs):
    """Bias start-up time, the V/I converter's start-up error and decay with the bias block
    driving it from en, and the charge it gives the filter when track rises."""
    vdd = session.vdd
    if session.bias_settle is None:
        raise BlockError("the bias block has not been measured")
    common = vdd - drop

    # start-up from en, the other bias outputs into diode loads
    lines = vi_held(session, vctrl, common, cs) + [
        f"ven en 0 {en_step(vdd)}",
        f"vtrack track 0 {vdd}",
        f"xbias vdd 0 en {' '.join(BIAS_PINS)} bias",
    ]
    for pin in BIAS_PINS:
        if pin != "i_vi":
            lines.append(f"xl_{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 "
                         "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    final, t, current = held_current(session, "vi_start", "v/i converter start-up from en", lines,
                                     "10n", EN_RISE + VI_START_STOP, "50n")
    start, error, tau = decay_start(t, current - final, EN_RISE)

    # hand-over: track raised with the v/i settled on its ideal bias, the final current from
    # the operating point with track high
    edge = 0.2e-6
    lines = vi_held(session, vctrl, common, cs) + session.bias({"i_vi"}) + [
        f"vtrack track_src 0 dc {vdd} pwl(0 0 {edge:.4g} 0 {edge + 0.1e-9:.6g} {vdd})",
        "rtrack track_src track 1k",
    ]
    final, t, current = held_current(session, "handover", "v/i converter hand-over charge", lines,
                                     "1n", edge + HANDOVER_STOP, "10n")
    charge = handover_charge(t, current, final, edge)
    return {"bias_settle_s": session.bias_settle, "vi_error_a": error, "vi_start_s": start,
            "vi_tau_s": tau, "handover_charge_c": charge}


def handover_charge(t, current, final, t_start, tail=0.01):
    """Charge of current - final from t_start to the end.

    The kick is a pair of lobes of opposite sign, so the last tenth of the run may add no more
    than tail of the charge of both lobes taken alike, or the current has not settled."""
    t, current = _checked(t, current)
    if not t[0] <= t_start < t[-1]:
        raise BlockError("hand-over edge outside the waveform")
    after = np.arange(t.size) >= np.searchsorted(t, t_start, "right") - 1
    excess = current[after] - final
    times = t[after]
    charge = float(np.trapezoid(excess, times))
    gross = float(np.trapezoid(np.abs(excess), times))
    late = times >= times[-1] - 0.1 * (times[-1] - t_start)
    rest = float(np.trapezoid(excess[late], times[late]))
    if not gross > 0 or abs(rest) > tail * gross:
        raise BlockError(f"the hand-over current has not settled: {rest:.3g} C in the last tenth of the run")
    return charge


def measure_regulator(session, vctrl, vreg, current, conductance, gain):
    """Regulator response from vctrl to vreg with the ring's mean load at the N = 12 point.

    Its low-frequency gain must agree within 10 % with gain, the slope of vreg against vctrl
    in the ring table."""
    vdd = session.vdd
    lines = session.bias({"i_ldo"}) + [
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        f"vac vctrl 0 dc {vctrl:.4f} ac 1",
        "xldo vdd 0 en vctrl vreg i_ldo ldo",
        f"rload vreg 0 {1 / conductance:.6g}",
        f"iload vreg 0 {current - conductance * vreg:.6e}",
        "cw_vreg vreg 0 20f",
    ]
    control = ["ac dec 20 100k 10g", "wrdata regulator.txt v(vreg)"]
    session.run("regulator", session.deck("regulator response", lines, control), ["regulator.txt"])
    freq, (response,) = read_table(session.work / "regulator.txt", 1, complex_values=True)
    if not 0.9 < abs(response[0]) / gain < 1.1:
        raise BlockError(f"regulator gain {abs(response[0]):.3f} at {freq[0]:.3g} Hz against "
                         f"{gain:.3f} in the ring table")
    return {"pole_hz": corner_frequency(freq, response), "dc_gain": float(abs(response[0]))}


def measure_divider(session, freq, amplitude):
    """Ring cycles between the divider's captures at the highest searched frequency, at both
    ends of the ratio range."""
    vdd = session.vdd
    period = 1 / freq
    first = 6e-9
    # one word just before the second capture and one DIVIDER_READ after it
    reads = (first + T_REF - 1e-9, first + T_REF + DIVIDER_READ)
    stop = reads[-1] + 0.5e-9
    wave = f"pulse(0 {amplitude:.4f} {period / 4:.5e} {0.15 * period:.5e} {0.15 * period:.5e} " \
           f"{0.35 * period:.5e} {period:.5e})"
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vsp sp 0 {wave}",
        f"vsn sn 0 {wave.replace(f'pulse(0 {amplitude:.4f}', f'pulse({amplitude:.4f} 0')}",
        "rsp sp in_p 3k", "rsn sn in_n 3k", "csp in_p 0 40f", "csn in_n 0 40f",
        f"ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})", "ren en_src div_en 1k",
        f"vref ref_src 0 pwl(\n{pwl_text(reference_wave(vdd, first, 2))})", "rref ref_src ref_clk 100",
        "cref ref_clk 0 30f",
        "xbuf vdd 0 in_p in_n div_en clk_out clk_div clkbuf",
        "cload clk_out 0 200f", "cw_clk_div clk_div 0 5f",
        "xdiv vdd 0 clk_div div_en n0 n1 n2 n3 ref_clk div_out s0 s1 s2 s3 s4 s5 divider",
        "cdiv div_out 0 5f",
    ]
    for k in range(4):
        lines += [f"vn{k} nset{k} 0 0", f"rn{k} nset{k} n{k} 1k"]
    lines += [f"cs{k} s{k} 0 5f" for k in range(6)]
    saves = " ".join(f"v(s{k})" for k in range(6))
    control = [f"save {saves}"]
    for ratio in DIVIDER_RATIOS:
        control += [f"alter v{pin} dc = {level * vdd}" for pin, level in bits("n", ratio, 4).items()]
        control += [f"tran {period / DIVIDER_STEPS_PER_CYCLE:.4g} {stop:.4g}", f"wrdata divider_{ratio}.txt {saves}",
                    "destroy all"]
    session.run("divider", session.deck("divider at the highest searched frequency", lines, control),
                [f"divider_{ratio}.txt" for ratio in DIVIDER_RATIOS])
    expected = freq * T_REF
    result = {}
    for ratio in DIVIDER_RATIOS:
        t, levels = read_table(session.work / f"divider_{ratio}.txt", 6)
        states = [sum(int(value_at(t, level, when) > vdd / 2) << bit for bit, level in enumerate(levels))
                  for when in reads]
        try:
            cycles = divider_cycles(states, ratio)
        except BlockError:
            cycles = []
        result[str(ratio)] = cycles
    correct = all(len(c) == 1 and all(abs(x - expected) < 1.5 for x in c) for c in result.values())
    return {"max_hz": freq if correct else 0.0, "tested_hz": freq, "cycles": result}


def measure_rd(session, cs):
    """R_D from vs_p to vdd at every rd code, detector idle, 2 uA drawn from vs_p."""
    vdd = session.vdd
    pins = {"p": 0, "pb": 1}
    pins.update(bits("cs", cs, 3))
    lines = session.bias({"i_cspd"}) + session.levels(pins) + [
        f"vdd vdd 0 {vdd}",
        "vin vin 0 0.6",
        "itest vs_p 0 2u",
    ]
    lines += [f"vrd{k} rd{k} 0 0" for k in range(5)]
    lines.append("xcspd vdd 0 p pb vin vin vs_p vs_n i_cspd rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 cspd")
    control = []
    for code in range(32):
        control += [f"alter vrd{k} = {vdd * level}" for k, level in enumerate(bits("rd", code, 5).values())]
        control += ["op", f"wrdata rd_{code}.txt v(vs_p)"]
    session.run("rd", session.deck("detector load resistance at every rd code", lines, control),
                [f"rd_{code}.txt" for code in range(32)])
    values = []
    for code in range(32):
        _, (level,) = read_table(session.work / f"rd_{code}.txt", 1)
        values.append((vdd - float(level[0])) / 2e-6)
    if min(values) <= 0:
        raise BlockError("R_D is not positive at every code")
    return values


def check_feedback(detector, vi):
    """The detector and the V/I converter together must give negative feedback at every N."""
    polarity = {n: int(np.sign(kpd) * vi["sign"]) for n, kpd in detector["kpd_signed"].items()}
    if any(sign != -1 for sign in polarity.values()):
        raise BlockError(f"the detector and V/I converter give positive feedback {polarity}")


def loop_blocks(session, ring, grid, taps, setups, rccal, rd):
    """Detector, V/I converter, regulator and filter at the N = 12 point."""
    codes = {"rd": RD_CODE, "cs": rccal["cs"], "tp": TP_CODE}
    detector = measure_detector(session, setups, codes, 12, rd)
    lock = setups[12]
    vi = measure_vi(session, lock["vctrl"], detector["vs_drop_v"]["12"], rccal["cs"], taps)
    check_feedback(detector, vi)
    band = str(lock["band"])
    current, conductance = ring_point(ring["vreg_v"][band], ring["i_a"][band], lock["vreg"])
    gain = ring_point(grid, ring["vreg_v"][band], lock["vctrl"])[1]
    regulator = measure_regulator(session, lock["vctrl"], lock["vreg"], current, conductance, gain)
    loop_filter = measure_filter(session, lock["vctrl"], taps)
    return detector, vi, regulator, loop_filter


def detector_params(detector, rd, rccal, setups):
    return {
        "kpd_v_per_rad": detector["kpd_v_per_rad"], "rd_code": RD_CODE,
        "r0_ohm": rd[RD_CODE] / (1 + RD_CODE / 20), "rd_ohm": rd,
        "pole_hz": detector["pole_hz"], "k": detector["k"], "tp_s": detector["tp_s"],
        **{f"pole_hz_rd{code}": detector[f"pole_hz_rd{code}"] for code in POLE_CODES},
        "shape": detector["shape"], "quarter_ratio": detector["quarter_ratio"],
        "cs": rccal["cs"], "tp_code": TP_CODE, "vs_drop_v": detector["vs_drop_v"],
        "band": {str(n): s["band"] for n, s in setups.items()},
        "vctrl_v": {str(n): s["vctrl"] for n, s in setups.items()},
        "kvco_hz_per_v": {str(n): s["kvco_hz_per_v"] for n, s in setups.items()},
    }


def finished(params):
    params = plain(params)
    missing = [path for path, value in leaves(params) if isinstance(value, float) and not math.isfinite(value)]
    if missing:
        raise BlockError(f"missing figures: {', '.join(missing)}")
    return params


def measure(work, header, netlist, corner, vdd, temp, needed=RATIOS):
    """Every block figure of the behavioural loop at one corner, as the model's parameters.

    Every ratio in needed must be reached inside the narrow window; the others are measured
    where a band reaches them.
    """
    session = Session(work, header, netlist, vdd)
    measure_bias(session)
    rccal = measure_rccal(session)
    window = measure_window(session)
    taps = {name: window[name] for name in ("tap_lo_v", "tap_mid_v", "tap_hi_v")}
    grid = ring_grid(window["narrow_lo_v"], window["narrow_hi_v"])
    ring = measure_ring(session, grid)

    setups = detector_setups(ring, grid, window, needed)
    if len(setups) < 2 or 12 not in setups:
        raise BlockError(f"only the ratios {sorted(setups)} are reached inside the narrow window")

    def loop_path():
        rd = measure_rd(session, rccal["cs"])
        blocks = loop_blocks(session, ring, grid, taps, setups, rccal, rd)
        startup = measure_startup(session, setups[12]["vctrl"], blocks[0]["vs_drop_v"]["12"], rccal["cs"])
        return rd, blocks, startup

    def acquisition():
        # the highest searched frequency is band 0 at the narrow window's top, tried with 10 % to spare
        top, _ = ring_point(grid, ring["f_hz"]["0"], window["narrow_hi_v"])
        swing, _ = ring_point(grid, ring["vreg_v"]["0"], window["narrow_hi_v"])
        divider = measure_divider(session, DIVIDER_MARGIN * top, swing)
        if not divider["max_hz"]:
            divider = measure_divider(session, top, swing)
        divider["search_top_hz"] = top
        return divider, measure_preset(session, taps)

    (rd, (detector, vi, regulator, loop_filter), startup), (divider, preset) = parallel(loop_path, acquisition)

    params = {
        "corner": corner, "vdd": float(vdd), "temp": float(temp),
        "ring": {"vctrl": grid, "f_hz": ring["f_hz"], "i_a": ring["i_a"], "vreg_v": ring["vreg_v"]},
        "regulator": regulator,
        "detector": detector_params(detector, rd, rccal, setups),
        "vi": vi,
        "filter": loop_filter,
        "rccal": rccal,
        "window": window,
        "preset": preset,
        "divider": divider,
        "startup": startup,
    }
    return finished(params), session.cpu


def step_tables(grid, ring, band, detector, ratio):
    """Ring and detector sections from one band and one ratio, the other bands repeating the
    measured one and the other ratios holding K_PD*N and T_P*N."""
    detector = dict(detector)
    for key in ("kpd_v_per_rad", "tp_s"):
        value = detector[key][str(ratio)]
        detector[key] = {str(n): value * ratio / n for n in RATIOS}
    detector["ratios_measured"] = [ratio]
    table = {key: {str(b): list(column[str(band)]) for b in range(BANDS)} for key, column in ring.items()}
    return dict(vctrl=list(grid), bands_measured=[band], **table), detector


def measure_step(work, header, netlist, corner, vdd, temp, band, ratio=12):
    """The block figures of a track-mode step at N = ratio in one band, as model parameters.

    band is the band the loop runs in, or a function that returns it once known; everything
    that does not need it is measured first. Only that band's ring and that ratio's detector
    are measured. The model's ring table and its K_PD and T_P interpolation need every band
    and two ratios or more, so the other bands repeat the measured one and the other ratios
    carry K_PD*N and T_P*N of the measured one; a step at N = ratio in that band reads
    neither. ring.bands_measured and detector.ratios_measured name what was measured."""
    session = Session(work, header, netlist, vdd)
    measure_bias(session)
    rccal = measure_rccal(session)
    window = measure_window(session)
    taps = {name: window[name] for name in ("tap_lo_v", "tap_mid_v", "tap_hi_v")}
    rd = measure_rd(session, rccal["cs"])
    preset = measure_preset(session, taps)

    band = int(band() if callable(band) else band)
    if not 0 <= band < BANDS:
        raise BlockError(f"band {band} does not exist")
    grid = ring_grid(window["narrow_lo_v"], window["narrow_hi_v"])
    ring = measure_ring(session, grid, [band])
    setups = {ratio: band_setup(ring, grid, band, ratio)}
    detector, vi, regulator, loop_filter = loop_blocks(session, ring, grid, taps, setups, rccal, rd)

    ring_table, detector_table = step_tables(grid, ring, band, detector_params(detector, rd, rccal, setups), ratio)
    params = {
        "corner": corner, "vdd": float(vdd), "temp": float(temp),
        "ring": ring_table,
        "regulator": regulator,
        "detector": detector_table,
        "vi": vi,
        "filter": loop_filter,
        "rccal": rccal,
        "window": window,
        "preset": preset,
    }
    return finished(params), session.cpu


def plain(value):
    """The same structure with numpy scalars turned into Python numbers."""
    if isinstance(value, dict):
        return {str(k): plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(v) for v in value]
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating, float)):
        return float(value)
    return value


def leaves(value, path=""):
    if isinstance(value, dict):
        for key, item in value.items():
            yield from leaves(item, f"{path}.{key}" if path else key)
    elif isinstance(value, list):
        for k, item in enumerate(value):
            yield from leaves(item, f"{path}[{k}]")
    else:
        yield path, value
