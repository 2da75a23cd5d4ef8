"""Block figures of the behavioural loop, measured on the transistor subcircuits at one corner."""

import math
import os
import re
import subprocess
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
RD_CODE = 12
TP_CODE = 4
BANDS = 16
RING_POINTS = 4
RING_MARGIN_V = 0.02
RING_STEPS_PER_CYCLE = 80
RING_STOP = 36e-9
RING_STOP_CYCLES = 24
RING_PERIOD_GUESS = (0.8e-9, 1.4e-9)
TRIM_SETTLE_V = 1e-3
KPD_STEP_S = 30e-12
KPD_WINDOWS = 7
SHAPE_LIMITS = (0.01, 100.0)
DROP_TOLERANCE_V = 2e-3
VI_FIT_TOP_HZ = 30e6
DETECTOR_STEP = 20e-12

BIAS_PINS = ("i_cspd", "i_vi", "i_ldo", "i_win", "i_rc", "i_pg", "i_pre")
BIAS_NOMINAL = (5e-6, 2e-6, 10e-6, 2e-6, 1e-6, 2e-6, 2e-6)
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

    The two halves of the span must agree within 0.2 %, so that a ring still leaving its
    latched state is reported as an error, not as a frequency.
    """
    t, v = _checked(t, v)
    inside = t >= t_start
    if np.ptp(v[inside]) < swing_min:
        raise BlockError(f"swing {np.ptp(v[inside]):.3f} V under {swing_min:.3f} V: no oscillation")
    edges = crossings(t, v, 0.5 * (v[inside].max() + v[inside].min()))
    edges = edges[edges >= t_start]
    if edges.size < 7:
        raise Unsettled(f"{edges.size} rising crossings after {t_start:.3g} s, 7 needed")
    half = edges.size // 2
    early = (edges[half] - edges[0]) / half
    late = (edges[-1] - edges[half]) / (edges.size - 1 - half)
    if abs(late / early - 1) > 2e-3:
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
    """Limit A and ratio q of samples d[n] = A + B q^n, n = 0, 1, ..., by least squares."""
    d = np.asarray(samples, dtype=float)
    if d.ndim != 1 or d.size < 4 or not np.all(np.isfinite(d)):
        raise BlockError("four or more finite samples needed")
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
        self.cpu = {}
        self.currents = {}

    def deck(self, title, lines, control):
        head = [title, f".include {self.header}", f".include {self.netlist}"]
        return "\n".join(head + lines + [".control", "set num_threads=1", "option method=trap"]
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
        self.cpu[name] = self.cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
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

    def levels(self, pins):
        """Logic inputs, each through 1 kohm from a source at 0 or vdd."""
        lines = []
        for pin, level in pins.items():
            lines.append(f"vset_{pin} set_{pin} 0 {self.vdd * level:.4f}")
            lines.append(f"rset_{pin} set_{pin} {pin} 1k")
        return lines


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

def measure_bias(session):
    """Output currents of the bias block into diode loads; the other decks take these values,
    so that the bias block is solved once and not at every time step of every run."""
    lines = [f"vdd vdd 0 {session.vdd}", f"ven en 0 {session.vdd}",
             f"xbias vdd 0 en {' '.join(BIAS_PINS)} bias"]
    for pin in BIAS_PINS:
        lines += [f"vm_{pin} {pin} l_{pin} 0",
                  f"xl_{pin} l_{pin} l_{pin} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    control = ["op", "wrdata bias.txt " + " ".join(f"i(vm_{pin})" for pin in BIAS_PINS)]
    session.run("bias", session.deck("bias currents", lines, control), ["bias.txt"])
    _, currents = read_table(session.work / "bias.txt", len(BIAS_PINS))
    session.currents = {pin: float(value[0]) for pin, value in zip(BIAS_PINS, currents)}
    for pin, nominal in zip(BIAS_PINS, BIAS_NOMINAL):
        if not 0.5 * nominal < session.currents[pin] < 2 * nominal:
            raise BlockError(f"bias output {pin} gives {session.currents[pin] * 1e6:.2f} uA")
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
    """Comparator trip points of both windows, with vctrl ramped out from mid-window at
    50 mV/us, first upwards and then downwards, and the ladder taps."""
    vdd = session.vdd
    mid, high, low = 0.64 * vdd, 0.95 * vdd, 0.33 * vdd
    rate = 50e3
    t_high = (high - mid) / rate
    t_low = t_high + (high - low) / rate
    lines = session.bias({"i_win"}) + [
        f"vdd vdd 0 {vdd}",
        ".param wide=0",
        f"vramp vctrl 0 pwl(0 {mid:.4f} {t_high:.4e} {high:.4f} {t_low:.4e} {low:.4f})",
        f"vwide wide 0 {{wide*{vdd}}}",
        "xwin vdd 0 vctrl i_win wide win_hi win_lo tap_mid tap_lo tap_hi window",
        "xlpf vdd 0 vctrl 0 0 0 tap_mid tap_lo tap_hi lpf",
        "cl_hi win_hi 0 5f",
        "cl_lo win_lo 0 5f",
    ]
    control = ["save v(vctrl) v(win_hi) v(win_lo) v(tap_lo) v(tap_mid) v(tap_hi)",
               "op", "wrdata window_taps.txt v(tap_lo) v(tap_mid) v(tap_hi)"]
    for wide in (0, 1):
        control += [f"alterparam wide={wide}", "reset", f"tran 20n {t_low:.4e} 0 50n",
                    f"wrdata window_{wide}.txt v(vctrl) v(win_hi) v(win_lo)", "destroy all"]
    outputs = ["window_taps.txt", "window_0.txt", "window_1.txt"]
    session.run("window", session.deck("window trip points and taps", lines, control), outputs)
    _, (tap_lo, tap_mid, tap_hi) = read_table(session.work / "window_taps.txt", 3)
    result = {"tap_lo_v": float(tap_lo[0]), "tap_mid_v": float(tap_mid[0]), "tap_hi_v": float(tap_hi[0])}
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


def ring_lines(session):
    """Regulator and ring, vctrl through the filter resistor, loaded by the detector pair on
    stage 1 and the buffer receiver on stage 3, started from the latched common-mode state."""
    vdd = session.vdd
    lines = session.bias({"i_ldo"}) + [
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        ".param vc=1.15 b0=0 b1=0 b2=0 b3=0",
        "vset vset 0 {vc}",
        "rset vset vctrl 12.5k",
        "cset vctrl 0 0.4p",
    ]
    for k in range(4):
        lines += [f"vb{k} bandset{k} 0 {{b{k}*{vdd}}}", f"rb{k} bandset{k} band{k} 1k"]
    lines += [
        "xldo vdd 0 en vctrl vreg i_ldo ldo",
        "vring vreg vring 0",
        f"xring vring 0 {RING_PINS} ring",
        "xdet0 drain ph1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdet1 drain phb1 source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vsource source 0 0.5",
        f"vdrain drain 0 {vdd - 0.25:.4f}",
        "xrn0 0 ph3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xrp0 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xrn1 0 phb3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xrp1 vdd phb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ic v(ph0)=0 v(phb0)=0 v(ph1)={vc} v(phb1)={vc} v(ph2)=0 v(phb2)=0 v(ph3)={vc} v(phb3)={vc}",
    ]
    return lines


def ring_timing(fastest, slowest):
    """Time step, stop time and measured span of a ring run whose period lies between the two."""
    stop = max(RING_STOP, RING_STOP_CYCLES * slowest)
    return fastest / RING_STEPS_PER_CYCLE, stop, stop / 3


def measure_ring(session, grid):
    """Frequency, ring current and vreg at each band and vctrl of the grid.

    Bands run fastest first, one deck each, with the time step and length scaled from the
    previous band's periods so that every run holds about the same number of cycles. A run
    that has not settled is repeated once at twice the length."""
    table = {"f_hz": {}, "i_a": {}, "vreg_v": {}}
    bounds = [RING_PERIOD_GUESS] * len(grid)
    for band in range(BANDS):
        runs = [(k, vctrl) + ring_timing(*bounds[k]) for k, vctrl in enumerate(grid)]
        results = ring_band(session, band, runs)
        retry = [(k, vctrl, step, 2 * stop, 2 * span)
                 for (k, vctrl, step, stop, span), result in zip(runs, results) if result is None]
        if retry:
            for (k, *_), result in zip(retry, ring_band(session, band, retry, "_long")):
                if result is None:
                    raise BlockError(f"band {band} at {grid[k]:.3f} V: the ring did not settle")
                results[k] = result
        for key, column in zip(table, zip(*results)):
            table[key][str(band)] = list(column)
        bounds = [(1 / f, 1.1 / f) for f in table["f_hz"][str(band)]]
    return table


def ring_band(session, band, runs, suffix=""):
    """One deck of ring runs at one band; a run that does not settle gives None."""
    control = ["option noinit", "save v(ph3) v(phb3) i(vring) v(vreg)"]
    control += [f"alterparam {pin}={level}" for pin, level in bits("b", band, 4).items()]
    names = []
    for k, vctrl, step, stop, _ in runs:
        names.append(f"ring_{band}_{k}{suffix}.txt")
        control += [f"alterparam vc={vctrl:.5f}", "reset", f"tran {step:.4g} {stop:.4g}",
                    f"wrdata {names[-1]} v(ph3) v(phb3) i(vring) v(vreg)", "destroy all"]
    deck = session.deck(f"ring against vctrl, band {band}", ring_lines(session), control)
    session.run(f"ring_{band}{suffix}", deck, names)
    results = []
    for name, (k, vctrl, step, stop, span) in zip(names, runs):
        t, (ph, phb, current, vreg) = read_table(session.work / name, 4)
        try:
            freq, first, last = oscillation(t, ph - phb, stop - span, vctrl)
        except Unsettled as error:
            if suffix:
                raise BlockError(f"band {band} at {vctrl:.3f} V: {error}") from error
            results.append(None)
            continue
        results.append((freq, mean_between(t, current, first, last), mean_between(t, vreg, first, last)))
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


def detector_lines(session, codes, reference, ring_p, ring_n):
    """Pulse generator, detector and V/I converter as in the top, the V/I output into the
    filter node held at vctrl, the ring stage through its own output resistance."""
    vdd = session.vdd
    pins = {"track": 1, "steer_up": 0, "steer_dn": 0}
    pins.update(bits("rd", codes["rd"], 5))
    pins.update(bits("cs", codes["cs"], 3))
    pins.update(bits("tp", codes["tp"], 3))
    lines = session.bias({"i_cspd", "i_vi", "i_pg"}) + session.levels(pins) + [
        f"vdd vdd 0 {vdd}",
        ".param vc=1.15 lag=0 b0=0 b1=0 b2=0 b3=0",
        "vvctrl vctrl 0 {vc}",
        "vsense out vctrl 0",
    ]
    for k in range(4):
        lines += [f"vb{k} bandset{k} 0 {{b{k}*{vdd}}}", f"rb{k} bandset{k} band{k} 1k"]
    lines += [f"vref ref_src 0 pwl(\n{pwl_text(reference)})", "rref ref_src ref_in 100"]
    lines += [f"vrp rp 0 {ring_p}", f"vrn rn 0 {ring_n}",
              "rrp rp ph1 2k", "rrn rn phb1 2k", "crp ph1 0 40f", "crn phb1 0 40f"]
    lines += [
        "xpulse vdd 0 ref_in tp0 tp1 tp2 band0 band1 band2 band3 vctrl i_pg ref_clk p pb pulsegen",
        "xcspd vdd 0 p pb ph1 phb1 vs_p vs_n i_cspd rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 cspd",
        "xvi vdd 0 vs_p vs_n out i_vi track steer_up steer_dn cs0 cs1 cs2 vi",
        "cref_clk ref_clk 0 30f",
        "cw_ph1 ph1 0 3f", "cw_phb1 phb1 0 3f", "cw_vs_p vs_p 0 4f", "cw_vs_n vs_n 0 4f",
        "cw_p p 0 5f", "cw_pb pb 0 5f",
    ]
    return lines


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


def measure_detector(session, setups, codes):
    """T_P, K_PD, the detector pole and k, and the detector's output common mode.

    A first run at each N finds the window against the ring's crossing. Two runs then put
    the rising crossing KPD_STEP_S either side of the window centre; the difference of their
    outputs, sampled before each window, approaches A with ratio q per reference period, and
    its limit gives K_PD without waiting for the detector to settle. At N = 12 the runs go on
    after the last window for the decay that gives the pole."""
    vdd = session.vdd
    first = 3e-9
    start = 0.2e-9
    probe = ["option noinit", "save v(p) v(ph1) v(phb1)"]
    # the first window after rest is wider, so the second one is taken
    for ratio, setup in setups.items():
        probe += [f"alterparam {pin}={level}" for pin, level in bits("b", setup["band"], 4).items()]
        probe += [f"alterparam vc={setup['vctrl']:.5f}", f"alterparam fring={ratio * F_REF:.6e}",
                  f"alterparam amp={setup['vreg']:.4f}", "reset",
                  f"tran {DETECTOR_STEP / 2:.4g} {first + T_REF + 3e-9:.4g} 0 {DETECTOR_STEP:.4g}",
                  f"wrdata window_{ratio}.txt v(p) v(ph1) v(phb1)", "destroy all"]
    wave = "pulse(0 {{amp}} {{{delay}}} {{0.12/fring}} {{0.12/fring}} {{0.38/fring}} {{1/fring}})"
    ring_p = wave.format(delay=f"{start}-0.06/fring")
    ring_n = ring_p.replace("pulse(0 {amp}", "pulse({amp} 0")
    lines = detector_lines(session, codes, reference_wave(vdd, first, 2), ring_p, ring_n)
    lines.insert(0, ".param fring=600e6 amp=1.15")
    session.run("detector_window", session.deck("detector window against the ring", lines, probe),
                [f"window_{ratio}.txt" for ratio in setups])

    result = {"kpd_v_per_rad": {}, "tp_s": {}, "vs_drop_v": {}, "polarity": {}}
    for ratio, setup in setups.items():
        period = 1 / (ratio * F_REF)
        t, (p, ph, phb) = read_table(session.work / f"window_{ratio}.txt", 3)
        rise, fall = window_timing(t, p, vdd / 2, first + T_REF - 1e-9)
        lag = -crossing_offset(t, ph - phb, 0.5 * (rise + fall), period) % period
        decay = ratio == 12
        stop = first + KPD_WINDOWS * T_REF + (14e-9 if decay else 0.0)
        reference = reference_wave(vdd, first, KPD_WINDOWS)
        points = ring_wave(ratio * F_REF, setup["vreg"], stop, start)
        ring_p = f"pwl(\n{pwl_text(points)}) td={{lag}}"
        ring_n = f"pwl(\n{pwl_text([(x, setup['vreg'] - y) for x, y in points])}) td={{lag}}"
        lines = detector_lines(session, codes, reference, ring_p, ring_n)
        control = ["option noinit", "save v(p) v(ph1) v(phb1) v(vs_p) v(vs_n) i(vsense)"]
        control += [f"alterparam {pin}={level}" for pin, level in bits("b", setup["band"], 4).items()]
        control += [f"alterparam vc={setup['vctrl']:.5f}"]
        names = []
        for sign in (1, -1):
            names.append(f"detector_{ratio}_{'late' if sign > 0 else 'early'}.txt")
            control += [f"alterparam lag={lag + sign * KPD_STEP_S:.6e}", "reset",
                        f"tran {DETECTOR_STEP / 2:.4g} {stop:.4g} 0 {DETECTOR_STEP:.4g}",
                        f"wrdata {names[-1]} v(p) v(ph1) v(phb1) v(vs_p) v(vs_n) i(vsense)", "destroy all"]
        # a quarter period either side of the centre for the shape of the characteristic
        if decay:
            for sign in (1, -1):
                names.append(f"detector_{ratio}_quarter_{'late' if sign > 0 else 'early'}.txt")
                control += [f"alterparam lag={lag + sign * period / 4:.6e}", "reset",
                            f"tran {DETECTOR_STEP / 2:.4g} {first + KPD_WINDOWS * T_REF:.4g} 0 {DETECTOR_STEP:.4g}",
                            f"wrdata {names[-1]} v(p) v(ph1) v(phb1) v(vs_p) v(vs_n) i(vsense)", "destroy all"]
        session.run(f"detector_{ratio}", session.deck(f"detector gain at N = {ratio}", lines, control), names)

        runs = []
        for name in names[:2]:
            t, (p, ph, phb, vs_p, vs_n, current) = read_table(session.work / name, 6)
            last = first + (KPD_WINDOWS - 1) * T_REF
            rise, fall = window_timing(t, p, vdd / 2, last - 1e-9)
            samples = [first + k * T_REF - 0.5e-9 for k in range(2, KPD_WINDOWS + 1)]
            runs.append({
                "tp": fall - rise, "fall": fall,
                "offset": crossing_offset(t, ph - phb, 0.5 * (rise + fall), period),
                "diff": [value_at(t, vs_p - vs_n, s) for s in samples],
                "drop": [vdd - 0.5 * (value_at(t, vs_p, s) + value_at(t, vs_n, s)) for s in samples],
                "current": mean_between(t, current, last - T_REF + 1e-9, last - 1e-9),
                "wave": (t, vs_p - vs_n)})
        late, early = runs
        amplitude, _ = geometric_limit(np.subtract(late["diff"], early["diff"]))
        shift = late["offset"] - early["offset"]
        if not 1.5 * KPD_STEP_S < shift < 2.5 * KPD_STEP_S:
            raise BlockError(f"ring crossing moved {shift * 1e12:.1f} ps for a {2 * KPD_STEP_S * 1e12:.0f} ps step")
        # volts per radian of ring phase lead, lead being an earlier crossing
        kpd = -amplitude / shift / (2 * np.pi * ratio * F_REF)
        result["kpd_v_per_rad"][str(ratio)] = abs(kpd)
        result["tp_s"][str(ratio)] = 0.5 * (late["tp"] + early["tp"])
        # the common mode only sets the V/I converter's bias point: 2 mV is close enough
        drop = [settled_level(run["drop"], DROP_TOLERANCE_V) for run in runs]
        result["vs_drop_v"][str(ratio)] = float(np.mean(drop))
        steady = [run["diff"][-1] for run in runs]
        slope = (late["current"] - early["current"]) / (steady[0] - steady[1])
        result["polarity"][str(ratio)] = int(np.sign(kpd * slope))
        if decay:
            quarters = []
            for name in names[2:]:
                t, (p, ph, phb, vs_p, vs_n, current) = read_table(session.work / name, 6)
                samples = [first + k * T_REF - 0.5e-9 for k in range(2, KPD_WINDOWS + 1)]
                quarters.append([value_at(t, vs_p - vs_n, s) for s in samples])
            # both pairs start from the same state and share the detector's decay, so the
            # ratio of their outputs holds window by window; the window drifts a little over
            # the run, which the median of those ratios rides out
            quarter = np.subtract(*quarters) / 2
            small = np.subtract(late["diff"], early["diff"])
            ratio_90 = 2 * math.pi * ratio * F_REF * shift * float(np.median(quarter / small))
            result["quarter_ratio"] = ratio_90
            result["shape"] = detector_shape(ratio_90, ratio * F_REF * result["tp_s"]["12"])
            t, late_wave = late["wave"]
            early_wave = np.interp(t, *early["wave"])
            tau = decay_tau(t, late_wave - early_wave, late["fall"] + 10e-9, late["fall"] + 30e-9)
            result["pole_hz"] = 1 / (2 * np.pi * tau)
            result["k"] = (T_REF - result["tp_s"]["12"]) / tau
    return result


def measure_vi(session, vctrl, drop, cs, taps):
    """Transconductance with its lead zero and poles into the filter, and the steering currents."""
    vdd = session.vdd
    common = vdd - drop
    pins = bits("cs", cs, 3)
    lines = session.bias({"i_vi"}) + session.levels(pins) + [
        f"vdd vdd 0 {vdd}",
        ".param trk=1 up=0 dn=0",
        f"vp vs_p 0 dc {common:.4f} ac 0.5",
        f"vn vs_n 0 dc {common:.4f} ac 0.5 180",
        f"vtrack track 0 {{trk*{vdd}}}",
        f"vup steer_up 0 {{up*{vdd}}}",
        f"vdn steer_dn 0 {{dn*{vdd}}}",
        "xvi vdd 0 vs_p vs_n out i_vi track steer_up steer_dn cs0 cs1 cs2 vi",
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
    for name, (track, up, down) in (("up", (0, 1, 0)), ("down", (0, 0, 1)), ("idle", (0, 0, 0))):
        control += [f"alterparam trk={track}", f"alterparam up={up}", f"alterparam dn={down}", "reset",
                    "op", f"wrdata vi_{name}.txt i(vsense)"]
    outputs = ["vi_ac.txt", "vi_up.txt", "vi_down.txt", "vi_idle.txt"]
    session.run("vi", session.deck("v/i converter into the filter", lines, control), outputs)
    freq, (gain,) = read_table(session.work / "vi_ac.txt", 1, complex_values=True)
    result = vi_figures(freq, gain, VI_FIT_TOP_HZ)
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


def measure_regulator(session, vctrl, current, conductance):
    """Regulator response from vctrl to vreg with the ring's mean load at the N = 12 point."""
    vdd = session.vdd
    lines = session.bias({"i_ldo"}) + [
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        f"vac vctrl 0 dc {vctrl:.4f} ac 1",
        "xldo vdd 0 en vctrl vreg i_ldo ldo",
        f"rload vreg 0 {1 / conductance:.6g}",
        f"iload vreg 0 {current - conductance * vctrl:.6e}",
        "cw_vreg vreg 0 20f",
    ]
    control = ["ac dec 20 100k 10g", "wrdata regulator.txt v(vreg)"]
    session.run("regulator", session.deck("regulator response", lines, control), ["regulator.txt"])
    freq, (gain,) = read_table(session.work / "regulator.txt", 1, complex_values=True)
    if not 0.9 < abs(gain[0]) < 1.1:
        raise BlockError(f"regulator gain {abs(gain[0]):.3f} at {freq[0]:.3g} Hz")
    return {"pole_hz": corner_frequency(freq, gain), "dc_gain": float(abs(gain[0]))}


def measure_divider(session, freq, amplitude):
    """Ring cycles between the divider's captures at the highest searched frequency, at both
    ends of the ratio range."""
    vdd = session.vdd
    period = 1 / freq
    edges = 4
    first = 6e-9
    stop = first + (edges - 1) * T_REF + 2e-9
    wave = f"pulse(0 {amplitude:.4f} {period / 4:.5e} {0.15 * period:.5e} {0.15 * period:.5e} " \
           f"{0.35 * period:.5e} {period:.5e})"
    lines = [
        f"vdd vdd 0 {vdd}",
        ".param n0=0 n1=1 n2=0 n3=1",
        f"vsp sp 0 {wave}",
        f"vsn sn 0 {wave.replace(f'pulse(0 {amplitude:.4f}', f'pulse({amplitude:.4f} 0')}",
        "rsp sp in_p 3k", "rsn sn in_n 3k", "csp in_p 0 40f", "csn in_n 0 40f",
        f"ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})", "ren en_src div_en 1k",
        f"vref ref_src 0 pwl(\n{pwl_text(reference_wave(vdd, first, edges))})", "rref ref_src ref_clk 100",
        "cref ref_clk 0 30f",
        "xbuf vdd 0 in_p in_n div_en clk_out clk_div clkbuf",
        "cload clk_out 0 200f", "cw_clk_div clk_div 0 5f",
        "xdiv vdd 0 clk_div div_en n0 n1 n2 n3 ref_clk div_out s0 s1 s2 s3 s4 s5 divider",
        "cdiv div_out 0 5f",
    ]
    for k in range(4):
        lines += [f"vn{k} nset{k} 0 {{n{k}*{vdd}}}", f"rn{k} nset{k} n{k} 1k"]
    lines += [f"cs{k} s{k} 0 5f" for k in range(6)]
    saves = " ".join(f"v(s{k})" for k in range(6))
    control = [f"save {saves}"]
    for ratio in DIVIDER_RATIOS:
        control += [f"alterparam {pin}={level}" for pin, level in bits("n", ratio, 4).items()]
        control += ["reset", f"tran {period / DIVIDER_STEPS_PER_CYCLE:.4g} {stop:.4g}", f"wrdata divider_{ratio}.txt {saves}",
                    "destroy all"]
    session.run("divider", session.deck("divider at the highest searched frequency", lines, control),
                [f"divider_{ratio}.txt" for ratio in DIVIDER_RATIOS])
    expected = freq * T_REF
    result = {}
    for ratio in DIVIDER_RATIOS:
        t, levels = read_table(session.work / f"divider_{ratio}.txt", 6)
        states = []
        for k in range(1, edges):
            when = first + k * T_REF - 1e-9
            states.append(sum(int(value_at(t, level, when) > vdd / 2) << bit
                              for bit, level in enumerate(levels)))
        try:
            cycles = divider_cycles(states, ratio)
        except BlockError:
            cycles = []
        result[str(ratio)] = cycles
    correct = all(len(c) == edges - 2 and all(abs(x - expected) < 1.5 for x in c) for c in result.values())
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
    if len(setups) < 2:
        raise BlockError(f"only the ratios {sorted(setups)} are reached inside the narrow window")
    codes = {"rd": RD_CODE, "cs": rccal["cs"], "tp": TP_CODE}
    detector = measure_detector(session, setups, codes)
    if any(sign != -1 for sign in detector["polarity"].values()):
        raise BlockError(f"the detector and V/I converter give positive feedback {detector['polarity']}")
    rd = measure_rd(session, rccal["cs"])

    lock = setups[12]
    vi = measure_vi(session, lock["vctrl"], detector["vs_drop_v"]["12"], rccal["cs"], taps)
    band = str(lock["band"])
    current, conductance = ring_point(ring["vreg_v"][band], ring["i_a"][band], lock["vreg"])
    regulator = measure_regulator(session, lock["vctrl"], current, conductance)
    loop_filter = measure_filter(session, lock["vctrl"], taps)
    preset = measure_preset(session, taps)

    # the highest searched frequency is band 0 at the narrow window's top, tried with 10 % to spare
    top, _ = ring_point(grid, ring["f_hz"]["0"], window["narrow_hi_v"])
    swing, _ = ring_point(grid, ring["vreg_v"]["0"], window["narrow_hi_v"])
    divider = measure_divider(session, DIVIDER_MARGIN * top, swing)
    if not divider["max_hz"]:
        divider = measure_divider(session, top, swing)
    divider["search_top_hz"] = top

    params = {
        "corner": corner, "vdd": float(vdd), "temp": float(temp),
        "ring": {"vctrl": grid, "f_hz": ring["f_hz"], "i_a": ring["i_a"], "vreg_v": ring["vreg_v"]},
        "regulator": regulator,
        "detector": {
            "kpd_v_per_rad": detector["kpd_v_per_rad"], "rd_code": RD_CODE,
            "r0_ohm": rd[RD_CODE] / (1 + RD_CODE / 20), "rd_ohm": rd,
            "pole_hz": detector["pole_hz"], "k": detector["k"], "tp_s": detector["tp_s"],
            "shape": detector["shape"], "quarter_ratio": detector["quarter_ratio"],
            "cs": rccal["cs"], "tp_code": TP_CODE, "vs_drop_v": detector["vs_drop_v"],
            "band": {str(n): s["band"] for n, s in setups.items()},
            "vctrl_v": {str(n): s["vctrl"] for n, s in setups.items()},
            "kvco_hz_per_v": {str(n): s["kvco_hz_per_v"] for n, s in setups.items()},
        },
        "vi": vi,
        "filter": loop_filter,
        "rccal": rccal,
        "window": window,
        "preset": preset,
        "divider": divider,
    }
    params = plain(params)
    missing = [path for path, value in leaves(params) if isinstance(value, float) and not math.isfinite(value)]
    if missing:
        raise BlockError(f"missing figures: {', '.join(missing)}")
    return params, session.cpu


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
