"""Loop figures from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("time and value must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _window(values, t_start, t_stop):
    values = np.asarray(values, dtype=float)
    if not t_stop > t_start:
        raise MeasureError("empty measurement window")
    return values[(values >= t_start) & (values <= t_stop)]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _checked(t, v)
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges, t_start, t_stop):
    """Mean frequency of the edges in the window."""
    inside = _window(edges, t_start, t_stop)
    if inside.size < 3:
        raise MeasureError("fewer than three edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def freq_error_ppm(edges, t_start, t_stop, f_target):
    """Mean frequency of the edges in the window against f_target, in ppm."""
    return (mean_frequency(edges, t_start, t_stop) / f_target - 1.0) * 1e6


def edge_offsets(out_edges, ref_edges, t_start, t_stop, period):
    """Delay from each reference edge in the window to the next output edge, unwrapped."""
    out_edges = np.asarray(out_edges, dtype=float)
    refs = _window(ref_edges, t_start, t_stop)
    if refs.size < 2:
        raise MeasureError("fewer than two reference edges in the window")
    index = np.searchsorted(out_edges, refs)
    if np.any(index >= out_edges.size):
        raise MeasureError("a reference edge has no output edge after it")
    delay = out_edges[index] - refs
    if np.any(delay > 1.5 * period):
        raise MeasureError("output edges are missing in the window")
    phase = np.unwrap(2 * np.pi * delay / period)
    return phase * period / (2 * np.pi)


def phase_drift_ps(out_edges, ref_edges, t_start, t_stop, period):
    """Peak-to-peak drift of the output edge against the reference edges, in ps."""
    offsets = edge_offsets(out_edges, ref_edges, t_start, t_stop, period)
    return (offsets.max() - offsets.min()) * 1e12


def spur_dbc(t, v, f_carrier, f_ref, t_start, t_stop, harmonics=3):
    """Largest spur at k*f_ref from the carrier (k = 1..harmonics), in dBc.

    The window is cut to a whole number of reference periods and resampled on a
    uniform grid of 64 points per carrier period, then Hann-windowed.
    """
    t, v = _checked(t, v)
    cycles = int(np.floor((t_stop - t_start) * f_ref + 1e-9))
    if cycles < 8:
        raise MeasureError("spur window shorter than eight reference periods")
    if t_start < t[0] or t_start + cycles / f_ref > t[-1] * (1 + 1e-12):
        raise MeasureError("spur window outside the waveform")
    points = int(round(cycles * (f_carrier / f_ref) * 64))
    grid = t_start + np.arange(points) * (cycles / f_ref) / points
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points)))
    bin_hz = f_ref / cycles
    carrier_bin = int(round(f_carrier / bin_hz))
    carrier = spectrum[carrier_bin - 2:carrier_bin + 3].max()
    if carrier <= 0:
        raise MeasureError("no carrier in the spectrum")
    worst = None
    for k in range(1, harmonics + 1):
        for sign in (-1, 1):
            centre = carrier_bin + sign * k * cycles
            if centre - 2 < 0 or centre + 3 > spectrum.size:
                continue
            level = 20 * np.log10(spectrum[centre - 2:centre + 3].max() / carrier + 1e-30)
            worst = level if worst is None else max(worst, level)
    if worst is None:
        raise MeasureError("no spur bin inside the spectrum")
    return worst


def power_mw(t, current, volts, t_start, t_stop):
    """Mean supply power over the window, in mW, from the current drawn at volts."""
    t, current = _checked(t, current)
    if not t_stop > t_start or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("power window outside the waveform")
    grid = np.linspace(t_start, t_stop, 20001)
    drawn = np.interp(grid, t, current)
    return float(np.trapezoid(drawn, grid) / (t_stop - t_start) * volts * 1e3)


def read_columns(path, count):
    """Read an ngspice wrdata file of count vectors, giving time and each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    if data.shape[0] < 3:
        raise MeasureError(f"{path}: fewer than three rows")
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(count)]


def step_error_pct(times, offsets, model_times, model_offsets, lock=None, model_lock=None):
    """Largest difference between two phase-step responses, as a share of the first one's step.

    Each response is the output edge offset at each reference edge, taken relative to its lock
    point (lock and model_lock, by default its own last value); the model's is interpolated onto
    the first one's reference edges.
    """
    times, offsets = _checked(times, offsets)
    model_times, model_offsets = _checked(model_times, model_offsets)
    if times[0] < model_times[0] or times[-1] > model_times[-1]:
        raise MeasureError("the model's response does not span the first one's reference edges")
    if (lock is None) != (model_lock is None):
        raise MeasureError("both lock points are needed, or neither")
    if lock is None:
        lock, model_lock = offsets[-1], model_offsets[-1]
    if not (np.isfinite(lock) and np.isfinite(model_lock)):
        raise MeasureError("lock point is not finite")
    error = offsets - lock
    step = abs(error[0])
    if step == 0:
        raise MeasureError("the response has no step")
    model_error = np.interp(times, model_times, model_offsets - model_lock)
    return float(np.max(np.abs(error - model_error)) / step * 100)


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} hold a non-finite time")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} are not in rising order")
    return values


def cycle_counts(out_edges, ref_edges):
    """Output edges in each reference cycle, from one reference edge up to the next."""
    out_edges = _edges(out_edges, "output edges")
    ref_edges = _edges(ref_edges, "reference edges")
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    if out_edges[0] > ref_edges[0] or out_edges[-1] < ref_edges[-1]:
        raise MeasureError("the output edges do not span the reference cycles")
    starts = np.searchsorted(out_edges, ref_edges, side="left")
    return np.diff(starts)


def window_mean(t, v, t_start, t_stop):
    """Time average of v over the window."""
    t, v = _checked(t, v)
    if not t_stop > t_start or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("averaging window outside the waveform")
    grid = np.linspace(t_start, t_stop, 2001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t_stop - t_start))


def correction(errors, vctrl_change, kvco):
    """Whether a phase error is being corrected: the error at the last reference edge is smaller
    than at the first and on the way to zero, and vctrl moved the way that shrinks it.

    errors are the output edge offsets against the lock point (an early edge is negative), and
    kvco is the ring's gain, whose sign sets the way vctrl must move. Gives (shrinks, steers)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("the phase errors must be two or more finite values")
    if not (np.isfinite(vctrl_change) and np.isfinite(kvco)) or kvco == 0:
        raise MeasureError("vctrl change and K_VCO must be finite, K_VCO non-zero")
    first, last = errors[0], errors[-1]
    if first == 0:
        raise MeasureError("no phase error to correct")
    shrinks = bool(abs(last) < abs(first) and np.sign(last - first) == -np.sign(first))
    # an early edge needs a lower frequency for a while
    steers = bool(np.sign(vctrl_change) == np.sign(first) * np.sign(kvco))
    return shrinks, steers
