"""Behavioural loop of cspll: the trim the logic makes, the linear loop, and ngspice runs."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import rules  # noqa: E402
from scripts import measure  # noqa: E402

F_REF = 50e6
BUILD = ROOT / "build" / "model"
RING_OSDI = BUILD / "ring.osdi"
COSIM_LIBRARY = BUILD / "cspll_ctrl_cosim.so"

BANDS = 16
SINE_SHAPE = 100.0
RD_MAX = 31
MAX_BAND_STEPS = 2
RD_TOLERANCE = 1

# the hand-over charge goes in over a few of these; only its total matters to the loop
TAU_KICK = 1e-9
TP_CODE = 4
TP_REGISTER = 0x2

WINDOW_STEPS = 40
COUNT_STEPS = 10
T_MAX = 0.2e-9
# runs with the logic, sized in the design note on the cold start cost
LOGIC_WINDOW_STEPS = 20
LOGIC_COUNT_STEPS = 10
LOGIC_FINE_STEPS = 12
T_LEAD = 1e-9
LOGIC_T_MAX = 1e-9
LOGIC_RELTOL = 1e-4
# ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present
XTRTOL = 7
T_FIRST = 10e-9
T_EDGE = 10e-12
T_EN = 20e-9
N_REGISTER = 0x1
READ_CYCLE = (0x3, 0x4, 0x3, 0x1, 0x3, 0x8, 0x3, 0xB)
# every change of the read address moves the read data's dac bridges, so each
# address is held for a few reference cycles to keep the time step long
READ_HOLD = 4
# the cold start also reads tp, which only the register port carries
COLD_START_READS = READ_CYCLE + (0x3, TP_REGISTER)
T_RAMP = 1e-9
LOCK_LIMIT = 60e-6
AFTER_LOCK = 4e-6
# every lock so far was asserted after the phase had settled, so the lock time needs
# only the 20 reference cycles that fix the final edge offset after it
LOCK_RUN_AFTER = 1e-6
SETTLED_S = 10e-12
GRID_S = 0.25e-9
STEP_BUDGET_S = 20e-12


class TrimError(RuntimeError):
    pass


def _get(params, *path):
    value = params
    for depth, key in enumerate(path):
        if not isinstance(value, dict) or key not in value:
            raise KeyError("model parameters lack " + ".".join(path[:depth + 1]))
        value = value[key]
    return value


def _number(params, *path):
    value = _get(params, *path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"model parameter {'.'.join(path)} is not a finite number: {value!r}")
    return float(value)


def _positive(params, *path):
    value = _number(params, *path)
    if value <= 0:
        raise ValueError(f"model parameter {'.'.join(path)} must be positive: {value}")
    return value


def _by_ratio(table, n, name):
    """Interpolate value*N linearly in N between the measured ratios."""
    points = sorted((int(key), float(value)) for key, value in table.items())
    if len(points) < 2:
        raise ValueError(f"{name} needs at least two ratios, found {len(points)}")
    ratios = np.array([p[0] for p in points], dtype=float)
    scaled = np.array([p[0] * p[1] for p in points])
    if not ratios[0] <= n <= ratios[-1]:
        raise ValueError(f"N = {n} outside the ratios {ratios[0]:g} to {ratios[-1]:g} of {name}")
    return float(np.interp(n, ratios, scaled)) / n


def _check_ratio(n):
    if int(n) != n or not 10 <= n <= 14:
        raise ValueError(f"N must be an integer from 10 to 14, not {n}")
    return int(n)


def m_cs(cs):
    return 0.64 + 0.12 * cs


def cs_from_count(count):
    if not rules.rc_count_valid(count):
        raise TrimError(f"RC count {count} outside {rules.RC_COUNT_VALID}: wrong reference")
    return rules.cs_from_count(count)


def rd_from_counts(difference, n):
    if difference <= 0:
        raise TrimError(f"trim counts do not rise with vctrl (difference {difference})")
    return rules.rd_from_counts(0, difference, n)


def kpd(params, n, rd):
    """K_PD in V per rad of VCO phase at ratio n and rd code."""
    measured = _by_ratio(_get(params, "detector", "kpd_v_per_rad"), n, "detector.kpd_v_per_rad")
    rd_code = _number(params, "detector", "rd_code")
    return measured * (1 + rd / 20) / (1 + rd_code / 20)


def steering(sine, shape):
    """Differential share of the detector's tail that a ring stage at sin(2 pi phase) steers."""
    return math.tanh(sine / shape) / math.tanh(1 / shape)


def window_width(params, n):
    return _by_ratio(_get(params, "detector", "tp_s"), n, "detector.tp_s")


# ring
class Ring:
    """Measured f(vctrl) per band as a cubic in vctrl - vcentre, straight beyond the table."""

    FMIN = 1e6

    def __init__(self, params):
        volts = np.asarray(_get(params, "ring", "vctrl"), dtype=float)
        table = _get(params, "ring", "f_hz")
        if volts.ndim != 1 or volts.size < 4 or np.any(np.diff(volts) <= 0):
            raise ValueError("ring.vctrl must rise through four or more points")
        self.vcentre = _number(params, "window", "tap_mid_v")
        self.vlow, self.vhigh = float(volts[0]), float(volts[-1])
        self.coefficients = []
        for band in range(BANDS):
            if str(band) not in table:
                raise KeyError(f"model parameters lack ring.f_hz.{band}")
            f = np.asarray(table[str(band)], dtype=float)
            if f.shape != volts.shape or not np.all(np.isfinite(f)) or np.any(f <= 0):
                raise ValueError(f"ring.f_hz.{band} must hold one positive frequency a voltage")
            self.coefficients.append(np.polyfit(volts - self.vcentre, f, 3)[::-1])

    def frequency(self, band, v):
        c0, c1, c2, c3 = self.coefficients[band]
        v = np.asarray(v, dtype=float)
        x = np.clip(v, self.vlow, self.vhigh) - self.vcentre
        f = c0 + x * (c1 + x * (c2 + x * c3))
        slope = c1 + x * (2 * c2 + 3 * c3 * x)
        return np.maximum(f + slope * (v - self.vcentre - x), self.FMIN)

    def slope(self, band, v, dv=1e-4):
        return float((self.frequency(band, v + dv) - self.frequency(band, v - dv)) / (2 * dv))

    def vctrl_for(self, band, f_target, lo=0.0, hi=1.8):
        """vctrl at which the band runs at f_target, by bisection."""
        if not self.frequency(band, lo) <= f_target <= self.frequency(band, hi):
            raise TrimError(f"band {band} cannot reach {f_target / 1e6:.1f} MHz")
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self.frequency(band, mid) < f_target:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def model_card(self, name, phase0, logic=False):
        values = {"vcentre": self.vcentre, "vlow": self.vlow, "vhigh": self.vhigh,
                  "fmin": self.FMIN, "phase0": phase0,
                  "window_steps": WINDOW_STEPS, "count_steps": COUNT_STEPS}
        if logic:
            values.update({"window_steps": LOGIC_WINDOW_STEPS, "count_steps": LOGIC_COUNT_STEPS,
                           "fine_steps": LOGIC_FINE_STEPS, "gate": 1})
        for band, coefficients in enumerate(self.coefficients):
            for power, value in enumerate(coefficients):
                values[f"f{band}_{power}"] = value
        fields = " ".join(f"{key}={value:.12g}" for key, value in values.items())
        # ngspice drops the first parameter of an OSDI card whose parenthesis
        # touches the type name
        return f".model {name} cspll_ring ({fields})"


def ring_count(f, periods, f_ref=F_REF):
    """Ring cycles the divider capture counts over a number of reference periods."""
    return int(math.floor(float(f) * periods / f_ref))


# trim
def trim(params, n):
    """Codes the logic chooses at ratio n, from the measured blocks.

    Each count is taken as the floor of the ring cycles it spans. A band-search count
    within one cycle of its threshold can fall either way with the ring's phase at the
    capture, so the codes after the other outcome of such a count are listed under
    alternatives."""
    n = _check_ratio(n)
    ring = Ring(params)
    rc_count = math.ceil(_positive(params, "rccal", "tau_s") * F_REF - 1e-9)
    cs = cs_from_count(rc_count)
    tap_mid = _number(params, "window", "tap_mid_v")
    searched = _band_search(ring, tap_mid, n)
    codes = _trim_band(params, ring, n, searched[0], cs, rc_count)
    alternatives = []
    for band in searched[1:]:
        try:
            alternatives.append(_trim_band(params, ring, n, band, cs, rc_count))
        except TrimError:
            continue
    codes["alternatives"] = alternatives
    return codes


def _band_search(ring, tap_mid, n, band=0, bits=(8, 4, 2, 1)):
    """Bands that the binary search at the mid tap can end in, the floor of every count first.

    A 16-cycle count reaching 16 N keeps the slower bit."""
    if not bits:
        return [band]
    trial = band | bits[0]
    cycles = float(ring.frequency(trial, tap_mid)) * 16 / F_REF
    keep = math.floor(cycles) >= 16 * n
    outcomes = _band_search(ring, tap_mid, n, trial if keep else band, bits[1:])
    if abs(cycles - 16 * n) < 1:
        outcomes += _band_search(ring, tap_mid, n, band if keep else trial, bits[1:])
    return outcomes


def _trim_band(params, ring, n, band, cs, rc_count):
    """rd from the trim counts in the searched band, then the band steps of the steering."""
    target = n * F_REF
    tap_lo = _number(params, "window", "tap_lo_v")
    tap_hi = _number(params, "window", "tap_hi_v")
    counts = (ring_count(ring.frequency(band, tap_lo), 128), ring_count(ring.frequency(band, tap_hi), 128))
    rd = rd_from_counts(counts[1] - counts[0], n)
    kvco_counted = (counts[1] - counts[0]) * F_REF / 128 / (tap_hi - tap_lo)

    # steering: a lock voltage outside the narrow window steps the band and rescales rd
    narrow_lo = _number(params, "window", "narrow_lo_v")
    narrow_hi = _number(params, "window", "narrow_hi_v")
    steps = 0
    while True:
        if ring.frequency(band, narrow_lo) > target:
            edge, step = narrow_lo, 1
        elif ring.frequency(band, narrow_hi) < target:
            edge, step = narrow_hi, -1
        else:
            break
        if steps == MAX_BAND_STEPS or not 0 <= band + step < BANDS:
            raise TrimError(f"N = {n}: no band locks inside the narrow window")
        before = ring_count(ring.frequency(band, edge), 32)
        band += step
        after = ring_count(ring.frequency(band, edge), 32)
        rd = rules.rd_rescaled(rd, before, after)
        steps += 1

    vctrl_lock = ring.vctrl_for(band, target)
    return {"band": band, "rd": rd, "cs": cs, "tp": TP_CODE, "vctrl_lock": vctrl_lock,
            "kvco_hz_per_v": ring.slope(band, vctrl_lock), "kvco_counted_hz_per_v": kvco_counted,
            "rc_count": rc_count, "trim_counts": counts, "band_steps": steps}


# the V/I converter's lead zero steps up with rd4 and again with rd4 and rd3, and the
# detector's pole is measured inside each of those rd ranges
RD_RANGES = ((24, "_rd24", "_rd28"), (16, "_rd16", "_rd20"), (0, "", ""))


def rd_range(rd):
    """Suffixes of the V/I zero and the detector pole measured in rd's range."""
    return next((zero, pole) for low, zero, pole in RD_RANGES if rd >= low)


def range_factors(params):
    """Steps of tau_z and tau_d, as shares of their rd 12 values, for rd4 and for rd4 with rd3."""
    zero = [_positive(params, "vi", "zero_hz" + z) for _, z, _ in reversed(RD_RANGES)]
    pole = [_positive(params, "detector", "pole_hz" + d) for _, _, d in reversed(RD_RANGES)]
    return {"kz16": zero[0] / zero[1] - 1, "kz24": zero[0] / zero[2] - zero[0] / zero[1],
            "kd16": pole[0] / pole[1] - 1, "kd24": pole[0] / pole[2] - pole[0] / pole[1]}


# linear loop
def loop_terms(params, n, codes):
    """Gains, poles and zeros of the phase-domain loop at the given codes."""
    cs_measured = _number(params, "rccal", "cs")
    scale = m_cs(codes["cs"]) / m_cs(cs_measured)
    zero, pole = rd_range(codes["rd"])
    poles = [float(p) for p in _get(params, "vi", "poles_hz")]
    if not poles or any(not p > 0 for p in poles):
        raise ValueError("vi.poles_hz must list one or more positive poles")
    return {
        "kpd_v_per_rad": kpd(params, n, codes["rd"]),
        "detector_pole_hz": _positive(params, "detector", "pole_hz" + pole) / scale,
        "gvi_a_per_v": _positive(params, "vi", "gm_a_per_v"),
        "vi_zero_hz": _positive(params, "vi", "zero_hz" + zero) / scale,
        "vi_poles_hz": poles,
        "r_ohm": _positive(params, "filter", "r_ohm"),
        "c1_f": _positive(params, "filter", "c1_f"),
        "c2_f": _positive(params, "filter", "c2_f"),
        "regulator_pole_hz": _positive(params, "regulator", "pole_hz"),
        "kvco_hz_per_v": codes["kvco_hz_per_v"],
        "delay_s": 0.5 / F_REF,
    }


def open_loop(f, terms):
    """Loop gain T(j 2 pi f) of the phase-domain loop."""
    return loop_gain(2j * np.pi * np.asarray(f, dtype=float), terms)


def loop_gain(s, terms):
    """Loop gain T(s) at complex frequencies s."""
    s = np.asarray(s, dtype=complex)
    t = terms.get
    gain = terms["kpd_v_per_rad"] * terms["gvi_a_per_v"] * 2 * np.pi * terms["kvco_hz_per_v"] / s
    if t("detector_pole_hz"):
        gain = gain / (1 + s / (2 * np.pi * terms["detector_pole_hz"]))
    if t("vi_zero_hz"):
        gain = gain * (1 + s / (2 * np.pi * terms["vi_zero_hz"]))
    for pole in t("vi_poles_hz") or ():
        gain = gain / (1 + s / (2 * np.pi * pole))
    if t("regulator_pole_hz"):
        gain = gain / (1 + s / (2 * np.pi * terms["regulator_pole_hz"]))
    if t("delay_s"):
        gain = gain * np.exp(-s * terms["delay_s"])

    # filter: R in series with C1, C2 across both
    r, c1, c2 = terms["r_ohm"], terms["c1_f"], terms.get("c2_f", 0.0)
    z_series = r + 1 / (s * c1)
    impedance = z_series / (1 + s * c2 * z_series)
    return gain * impedance


def loop_figures(terms, f_lo=1e3, f_hi=1e9, points=6000):
    """Unity-gain frequency, phase margin and closed-loop -3 dB bandwidth."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), points)
    gain = open_loop(f, terms)
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ValueError("loop gain does not cross unity inside the sweep")
    cross = int(np.flatnonzero(above[:-1] & ~above[1:])[0])
    f_u = _refine(lambda x: abs(open_loop(x, terms)) - 1, f[cross], f[cross + 1])
    phase = math.degrees(np.angle(open_loop(f_u, terms)))
    margin = (phase % 360.0)
    margin = margin - 360.0 if margin > 180.0 else margin
    margin = 180.0 + margin

    closed = np.abs(gain / (1 + gain))
    below = closed < 1 / math.sqrt(2)
    start = int(np.argmax(closed))
    after = np.flatnonzero(below[start:])
    if after.size == 0:
        raise ValueError("closed loop does not fall 3 dB inside the sweep")
    k = start + int(after[0])

    def closed_excess(x):
        g = open_loop(x, terms)
        return abs(g / (1 + g)) - 1 / math.sqrt(2)

    bandwidth = _refine(closed_excess, f[k - 1], f[k])
    return {"unity_gain_mhz": f_u / 1e6, "phase_margin_deg": margin,
            "bandwidth_mhz": bandwidth / 1e6, "peaking_db": 20 * math.log10(float(closed.max()))}


def _refine(function, lo, hi, iterations=80):
    """Root of a function that changes sign between lo and hi, bisecting in log f."""
    a, b = math.log(lo), math.log(hi)
    fa = function(lo)
    for _ in range(iterations):
        mid = 0.5 * (a + b)
        fm = function(math.exp(mid))
        if (fm > 0) == (fa > 0):
            a, fa = mid, fm
        else:
            b = mid
    return math.exp(0.5 * (a + b))


def linear(params, n):
    """Bandwidth and phase margin of the loop after the trim at ratio n."""
    return linear_at(params, n, trim(params, n))


def linear_at(params, n, codes):
    """Bandwidth and phase margin of the loop at ratio n with the band, rd, cs and tp codes given."""
    n = _check_ratio(n)
    band, rd, cs, tp = (int(codes[key]) for key in ("band", "rd", "cs", "tp"))
    if not 0 <= band < BANDS or not 0 <= rd <= RD_MAX or not 0 <= cs <= 7:
        raise ValueError(f"codes out of range: band {band}, rd {rd}, cs {cs}")
    if tp != TP_CODE:
        raise ValueError(f"the model knows K_PD and T_P at tp code {TP_CODE} only, not {tp}")
    ring = Ring(params)
    vctrl_lock = ring.vctrl_for(band, n * F_REF)
    terms = loop_terms(params, n, {"rd": rd, "cs": cs, "kvco_hz_per_v": ring.slope(band, vctrl_lock)})
    result = loop_figures(terms)
    result.update({"rd": rd, "band": band, "cs": cs, "tp": tp, "vctrl_lock": vctrl_lock})
    result.update(terms)
    return result


def code_mismatches(chosen, trimmed):
    """Differences between the codes the logic chose and the trim's.

    The trim's alternatives count as the trim where the logic's band is theirs. band,
    cs and tp must agree, and rd lie within one code: one count of the 128-cycle
    difference can flip rd, and the capture can be a count off."""
    for candidate in [trimmed] + list(trimmed.get("alternatives", [])):
        if int(candidate["band"]) == int(chosen["band"]):
            trimmed = candidate
            break
    found = [f"{key} {chosen[key]} where the trim gives {trimmed[key]}"
             for key in ("band", "cs", "tp") if int(chosen[key]) != int(trimmed[key])]
    if abs(int(chosen["rd"]) - int(trimmed["rd"])) > RD_TOLERANCE:
        found.append(f"rd {chosen['rd']} where the trim gives {trimmed['rd']}")
    return found


# ngspice runs
def _check_built(*paths):
    for path in (RING_OSDI,) + paths:
        if not Path(path).is_file():
            raise RuntimeError(f"{path} is missing: build it with make -f model/model.mk")


def _pwl(name, node, points, default):
    """A PWL source through (time, value) points, or a constant when there are none."""
    if not points:
        return f"{name} {node} 0 dc {default:.12g}"
    times = [float(t) for t, _ in points]
    if times[0] < 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{node}: PWL times must rise from zero or later: {times}")
    pairs = [(0.0, float(points[0][1]))] if times[0] > 0 else []
    pairs += [(float(t), float(v)) for t, v in points]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in pairs) + ")"


def _hooks(f_ref, ref_step, ring_scale, window_shift, force, logic=False):
    """Values and sources of the reference step, ring scale, window shift and forced vctrl.

    With logic, the reference reaches the logic from the stimulus file rather than as a
    node, which saves the breakpoints of its falling edge, and fine is high for T_LEAD
    before each rising reference edge."""
    values = {"t_lead": T_LEAD} if logic else {}
    reference = ["vref ref 0 pulse(0 1 {t_first} {t_edge} {t_edge} {0.5/fref - t_edge} {1/fref})",
                 "vwin win 0 pulse(0 1 {t_first + t_window} {t_edge} {t_edge} {t_p - t_edge} {1/fref})",
                 "vfine fine 0 dc 0"]
    # fine must start on a breakpoint: a step bound that falls within a step makes
    # ngspice reject the step, and a rejected step can lose a ring edge in the logic
    lead = "pulse(0 1 {{{start} - t_lead}} {{t_edge}} {{t_edge}} {{t_lead - t_edge}} {{1/{f}}})"
    if logic:
        reference = reference[1:2] + ["vfine fine 0 " + lead.format(start="t_first", f="fref")]
    if ref_step is not None:
        t_step, f_step = _step_edge(f_ref, ref_step)
        if not f_step > 0:
            raise ValueError(f"stepped reference frequency must be positive: {f_step}")
        values.update({"fref_step": f_step, "t_step": t_step, "t_switch": t_step - 0.25 / f_ref})
        # the stepped pair's first edge is the step's edge, and the switch falls
        # where both pairs are low
        reference = [line.replace("vref ref ", "vref_a ref_a ").replace("vwin win ", "vwin_a win_a ")
                     for line in reference if not line.startswith("vfine")]
        reference += [
            "vwin_b win_b 0 pulse(0 1 {t_step + t_window} {t_edge} {t_edge} {t_p - t_edge} {1/fref_step})",
            "bwin win 0 v = time < t_switch ? v(win_a) : v(win_b)"]
        if logic:
            reference = [line for line in reference if not line.startswith("vfine")]
            reference += ["vfine_a fine_a 0 " + lead.format(start="t_first", f="fref"),
                          "vfine_b fine_b 0 " + lead.format(start="t_step", f="fref_step"),
                          "bfine fine 0 v = time < t_switch ? v(fine_a) : v(fine_b)"]
        else:
            reference += [
                "vref_b ref_b 0 pulse(0 1 {t_step} {t_edge} {t_edge} {0.5/fref_step - t_edge} {1/fref_step})",
                "bref ref 0 v = time < t_switch ? v(ref_a) : v(ref_b)",
                "vfine fine 0 dc 0"]
    lines = list(reference)
    if isinstance(ring_scale, dict):
        factors = _by_band(ring_scale["factors"], "ring scale")
        lines.append(_pwl("vdrift", "drift", list(ring_scale["fraction"]), 0.0))
        lines.append("bscale scale 0 v = 1 + v(drift)*" + _band_table([f - 1 for f in factors]))
    else:
        scale = list(ring_scale or [])
        if any(not v > 0 for _, v in scale):
            raise ValueError("ring scale must stay positive")
        lines.append(_pwl("vscale", "scale", scale, 1.0))
    shift = list(window_shift or [])
    lines += [_pwl("vshift_lo", "shift_lo", [(t, lo) for t, lo, _ in shift], 0.0),
              _pwl("vshift_hi", "shift_hi", [(t, hi) for t, _, hi in shift], 0.0)]
    if force is None:
        lines += ["vforce force 0 dc 0", "vforce_v force_v 0 dc 0"]
    else:
        t0, t1, volts = force
        if not 0 < t0 < t1:
            raise ValueError(f"force interval {t0} to {t1} is empty")
        lines.append(_pwl("vforce", "force", [(t0, 0), (t0 + T_RAMP, 1), (t1, 1), (t1 + T_RAMP, 0)], 0.0))
        if isinstance(volts, (int, float)):
            lines.append(f"vforce_v force_v 0 dc {float(volts):.12g}")
        else:
            lines.append("bforce_v force_v 0 v = " + _band_table(_by_band(volts, "force")))
    return values, lines


def _by_band(values, name):
    values = [float(v) for v in values]
    if len(values) != BANDS or not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"{name} needs one positive value for each of the {BANDS} bands")
    return values


def _band_table(values):
    """A B-source expression that takes the value of the band the logic has set."""
    return "pwl(v(band), " + ", ".join(f"{band}, {value:.12g}" for band, value in enumerate(values)) + ")"


def _step_edge(f_ref, ref_step):
    """Start of the first rising reference edge at or after the step time, and the new frequency."""
    t, f_step = (float(x) for x in ref_step)
    k = max(math.ceil((t - T_FIRST) * f_ref - 1e-9), 1)
    return T_FIRST + k / f_ref, f_step


def start_up_terms(params):
    """Deck values of the bias start, the V/I converter's start-up error and the hand-over charge."""
    settle = _positive(params, "startup", "bias_settle_s")
    vi_start = _number(params, "startup", "vi_start_s")
    if vi_start < 0:
        raise ValueError(f"model parameter startup.vi_start_s must not be negative: {vi_start}")
    return {
        # within 5 % after three time constants
        "tau_start": settle / math.log(20.0),
        "vi_error_a": _number(params, "startup", "vi_error_a"),
        "vi_start": vi_start,
        "vi_tau": _positive(params, "startup", "vi_tau_s"),
        "q_handover": _number(params, "startup", "handover_charge_c"),
        "tau_kick": TAU_KICK,
    }


def vi_start_error(params, since_en):
    """V/I error current into the filter at a time after en, as the model takes it."""
    terms = start_up_terms(params)
    age = np.maximum(np.asarray(since_en, dtype=float) - terms["vi_start"], 0.0)
    return terms["vi_error_a"] * np.exp(-age / terms["vi_tau"])


# a run held in track from the start has the start-up behind it
SETTLED_START = {"tau_start": 1e-9, "vi_error_a": 0.0, "vi_start": 0.0, "vi_tau": 1e-6, "q_handover": 0.0,
                 "tau_kick": TAU_KICK}


def _format_params(params, n, f_ref, phase0, library, hooks=None, cold=False, logic=False):
    """Parameter include of one run: values, the ring fit, the v/i's other poles, models.

    A cold run takes the start-up from the parameters' startup section; any other run
    starts settled and does not need that section."""
    ring = Ring(params)
    cs_measured = _number(params, "rccal", "cs")
    rd_code = _number(params, "detector", "rd_code")
    r0 = _positive(params, "detector", "r0_ohm")
    t_p = window_width(params, n)
    f_vco = n * f_ref
    # steered current whose mean differential drop over R_D gives the measured K_PD
    # files written before the shape was measured give the sine
    shape = _positive(params, "detector", "shape") if "shape" in _get(params, "detector") else SINE_SHAPE
    i_t = math.pi * n * kpd(params, n, rd_code) / (r0 * (1 + rd_code / 20) * steering(math.sin(math.pi * f_vco * t_p), shape))
    poles = [float(p) for p in _get(params, "vi", "poles_hz")]
    if not poles or any(not p > 0 for p in poles):
        raise ValueError("vi.poles_hz must list one or more positive poles")
    settle = _positive(params, "preset", "settle_s")
    values = {
        "fref": f_ref, "vdd": _positive(params, "vdd"),
        "t_first": T_FIRST, "t_edge": T_EDGE, "t_window": 0.0, "t_p": t_p,
        "tau_reg": 1 / (2 * math.pi * _positive(params, "regulator", "pole_hz")),
        "r_0": r0, "i_t": i_t, "shape": shape, "m_measured": m_cs(cs_measured),
        "tau_d": 1 / (2 * math.pi * _positive(params, "detector", "pole_hz")),
        "g_vi": _positive(params, "vi", "gm_a_per_v"),
        "tau_z": 1 / (2 * math.pi * _positive(params, "vi", "zero_hz")),
        "tau_vi1": 1 / (2 * math.pi * poles[0]),
        "i_up": _positive(params, "vi", "steer_up_a"), "i_dn": _positive(params, "vi", "steer_dn_a"),
        "r_f": _positive(params, "filter", "r_ohm"), "c_1": _positive(params, "filter", "c1_f"),
        "c_2": _positive(params, "filter", "c2_f"),
        # the preset settles a 60 mV tap step to 1 mV in settle_s
        "tau_preset": settle / math.log(60.0),
        "tap_lo": _number(params, "window", "tap_lo_v"), "tap_mid": _number(params, "window", "tap_mid_v"),
        "tap_hi": _number(params, "window", "tap_hi_v"),
        "narrow_lo": _number(params, "window", "narrow_lo_v"), "narrow_hi": _number(params, "window", "narrow_hi_v"),
        "wide_lo": _number(params, "window", "wide_lo_v"), "wide_hi": _number(params, "window", "wide_hi_v"),
        "tau_rc": _positive(params, "rccal", "tau_s"),
        **range_factors(params),
    }
    values.update(start_up_terms(params) if cold else SETTLED_START)
    hook_values, hook_lines = hooks if hooks is not None else _hooks(f_ref, None, None, None, None)
    values.update(hook_values)
    lines = [f"* parameters of the behavioural loop, corner {_get(params, 'corner')}, N = {n}"]
    lines += [f".param {key}={value:.12g}" for key, value in values.items()]
    lines.append(ring.model_card("ring_fit", phase0, logic))
    lines.append("")
    lines.append("* reference and detector window, ring scale, window shifts and forced vctrl")
    lines += hook_lines
    lines.append("")
    lines.append("* v/i converter's other poles")
    previous = "viz"
    for index, pole in enumerate(poles[1:], start=2):
        node = f"vi{index}"
        lines.append(f"bvi{index} 0 {node} i = (v({previous}) - v({node}))/{1 / (2 * math.pi * pole):.12g}")
        lines.append(f"cvi{index} {node} 0 1")
        previous = node
    lines.append(f"bvi_out vi_out 0 v = v({previous})")
    if library is not None:
        lines.append(f'.model ctrl_lib d_cosim(simulation="{Path(library).resolve()}" delay=10p)')
        lines.append('.model stimulus d_source(input_file="stimulus.txt")')
    state_nodes = ["vi1"] + [f"vi{index}" for index in range(2, len(poles) + 1)]
    return "\n".join(lines) + "\n", values, state_nodes, ring


def _run(deck, work, data, names):
    """Run one deck; an ngspice error, a spent step budget or a short output is a RuntimeError."""
    (Path(work) / data).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(work) / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}):\n{log[-3000:]}")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|\bfatal\b|abort|singular|too small", line, re.IGNORECASE)]
    if bad:
        raise RuntimeError(f"ngspice reported on {deck}:\n" + "\n".join(bad[:20]))
    if re.search(r"condition met: stop\s+after", log):
        raise RuntimeError(f"{deck} spent its step budget")
    try:
        table = np.loadtxt(Path(work) / data, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"ngspice output of {deck} unreadable: {error}") from error
    if table.shape[1] != len(names) + 1:
        raise RuntimeError(f"{data}: expected {len(names) + 1} columns, found {table.shape[1]}")

    # linearize fills its grid up to the requested stop, also after a stop condition,
    # so the grid is cut at the last time point and that point is appended
    last = dict(re.findall(r"^end_(\w+) = (\S+)", log, re.MULTILINE))
    if set(last) != {"time", *names}:
        raise RuntimeError(f"ngspice gave no last time point for {deck}")
    keep = table[:, 0] < float(last["time"]) * (1 - 1e-12)
    if keep.sum() < 3:
        raise RuntimeError(f"ngspice output of {deck} is too short")
    t = np.append(table[keep, 0], float(last["time"]))
    waves = {name: np.append(table[keep, index], float(last[name])) for index, name in enumerate(names, start=1)}
    return t, waves, log


def _control(save, written, stops, t_stop, grid, data, t_max=T_MAX, xtrtol=None):
    vectors = " ".join(f"v({name})" for name in written)
    lines = [".control", "set num_threads=1", "set rndseed=1", f"pre_osdi {RING_OSDI}"]
    if xtrtol is not None:
        lines.append(f"set xtrtol={xtrtol:g}")
    lines += ["save " + " ".join(f"v({name})" for name in save), f"stop after {int(t_stop / STEP_BUDGET_S)}"]
    lines += [f"stop when {condition}" for condition in stops]
    lines += [f"tran {grid:.6g} {t_stop:.9g} 0 {t_max:.6g} uic",
              "rusage totiter traniter tranpoints accept rejected",
              "set numdgt=15", "let end_time = time[length(time) - 1]", "print end_time"]
    for name in written:
        lines += [f"let end_{name} = v({name})[length(time) - 1]", f"print end_{name}"]
    lines += ["set numdgt=9", "set wr_singlescale", f"linearize {vectors}", f"wrdata {data} {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_edges(t, phase):
    """Times at which the ring phase passes whole cycles (rising sine crossings)."""
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if np.any(np.diff(phase) < 0):
        raise RuntimeError("ring phase runs backwards")
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, t)


def reference_edges(f_ref, t_stop, ref_step=None):
    """Mid-points of the rising reference edges up to t_stop, with the reference step if given."""
    if ref_step is None:
        return T_FIRST + T_EDGE / 2 + np.arange(0, int((t_stop - T_FIRST) * f_ref) + 1) / f_ref
    t_step, f_step = _step_edge(f_ref, ref_step)
    before = T_FIRST + T_EDGE / 2 + np.arange(0, round((t_step - T_FIRST) * f_ref)) / f_ref
    after = t_step + T_EDGE / 2 + np.arange(0, max(int((t_stop - t_step) * f_step) + 1, 0)) / f_step
    edges = np.concatenate([before, after])
    return edges[edges <= t_stop + T_EDGE]


def _bits(value, width):
    return [(value >> b) & 1 for b in reversed(range(width))]


def _program(edges, n, writes, resets, reads):
    """d_source rows for the reference, en and the register port, and the address read in each cycle.

    The reference rises at each edge and falls halfway to the next. Writes and read
    addresses change on falling reference edges; a write of N goes in at the sixth
    edge. Each reset pulls en low from its start to its end.
    """
    edges = np.asarray(edges, dtype=float)
    half = np.diff(edges) / 2
    falling = edges[:-1] + half
    cycles = falling.size
    we = np.zeros(cycles, dtype=int)
    address = np.array([reads[(k // READ_HOLD) % len(reads)] for k in range(cycles)], dtype=int)
    data = np.zeros(cycles, dtype=int)
    for time, register, value in [(falling[5], N_REGISTER, n)] + sorted(writes):
        if not 0 <= register <= 15 or not 0 <= value <= 255:
            raise ValueError(f"register write {register:#x} <- {value:#x} out of range")
        k = int(np.searchsorted(falling, time - 1e-12))
        while k < cycles and we[k]:
            k += 1
        if k >= cycles:
            raise ValueError(f"register write at {time * 1e6:.3f} us lies beyond the run")
        we[k], address[k], data[k] = 1, register, value

    events = [(0.0, "en", 0), (T_EN, "en", 1)]
    for start, stop in resets:
        if not T_EN < start < stop:
            raise ValueError(f"reset from {start} to {stop} is not after en and of positive length")
        events += [(start, "en", 0), (stop, "en", 1)]
    events += [(falling[k], "port", k) for k in range(cycles)
               if k == 0 or (we[k], address[k], data[k]) != (we[k - 1], address[k - 1], data[k - 1])]
    events += [(time, "ref", 1) for time in edges] + [(time, "ref", 0) for time in falling]
    events.sort(key=lambda event: event[0])

    rows, ref, en, port = [], 0, 0, (0, 0, 0)
    for time, kind, value in events:
        if kind == "en":
            en = value
        elif kind == "ref":
            ref = value
        else:
            port = (we[value], address[value], data[value])
        states = [ref, en, port[0]] + _bits(port[1], 4) + _bits(port[2], 8)
        row = f"{time:.12e} " + " ".join(f"{state}s" for state in states)
        if rows and rows[-1][0] == time:
            rows[-1] = (time, row)
        else:
            rows.append((time, row))
    return "\n".join(row for _, row in rows) + "\n", falling, address


def register_reads(t, rdata, falling, address):
    """Register values read in each reference cycle: sample times, addresses and values.

    The value of cycle k is taken 1 ns before the address changes again, after
    the rising edge inside the cycle.
    """
    samples = falling[1:] - 1e-9
    keep = samples <= t[-1]
    samples = samples[keep]
    values = np.rint(np.interp(samples, t, rdata)).astype(int)
    return samples, address[:-1][keep], values


def register_value(run, register, time):
    """Last value read from a register at or before time, None if it was never read."""
    samples, addresses, values = run["registers"]
    index = np.flatnonzero((addresses == register) & (samples <= time))
    return None if index.size == 0 else int(values[index[-1]])


def cold_start(params, n, work, f_ref=F_REF, library=None, stop_s=LOCK_LIMIT + AFTER_LOCK,
               after_lock_s=AFTER_LOCK):
    """Cold start with the co-simulated logic, ended after_lock_s after locked or on fail.

    Returns the time grid, the waveforms by name, the time at which en rises, the
    register reads (tp among them) and the final band, rd and cs. With
    after_lock_s None the run goes on to stop_s.
    """
    return run_logic(params, n, work, f_ref=f_ref, library=library, stop_s=stop_s,
                     after_lock_s=after_lock_s, reads=COLD_START_READS, name="cold_start")


def run_logic(params, n, work, f_ref=F_REF, library=None, stop_s=LOCK_LIMIT + AFTER_LOCK,
              after_lock_s=AFTER_LOCK, after_relock_s=None, after_fail_s=0.0, ref_step=None,
              writes=(), resets=(), reads=READ_CYCLE, ring_scale=None, window_shift=None,
              force=None, initial=None, grid_s=2 * GRID_S, name="logic_run"):
    """Run of the loop with the co-simulated logic from en, with the test hooks.

    ref_step (time, f) steps the reference at its first rising edge from time on.
    writes are (time, address, data) register writes, and resets (start, stop)
    pulses of en low. reads lists the addresses read in turn, READ_HOLD reference
    cycles each. ring_scale is a PWL of (time, factor) on the ring's frequency,
    or {"fraction": PWL of (time, x), "factors": one factor a band} for a factor
    of 1 + x (factor - 1) in the band the logic has set. window_shift is a PWL
    of (time, low, high) volts added to the window thresholds. force (start,
    stop, volts) holds vctrl and C1 at volts, or at volts[band], and initial
    sets node voltages at the start. The run ends after_lock_s after locked (counted
    from the last reset), after_relock_s after locked returns following a loss,
    after_fail_s after fail, or at stop_s.

    Returns the time grid, the waveforms by name, the reference edges, the
    register reads (see register_reads) and the final band, rd and cs.
    """
    n = _check_ratio(n)
    library = Path(library) if library is not None else COSIM_LIBRARY
    _check_built(library)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    hooks = _hooks(f_ref, ref_step, ring_scale, window_shift, force, logic=True)
    text, values, states, ring = _format_params(params, n, f_ref, 0.0, library, hooks, cold=True, logic=True)
    (work / "params.sp").write_text(text)
    edges = reference_edges(f_ref, stop_s + 2 / f_ref, ref_step)
    program, falling, addresses = _program(edges, n, list(writes), list(resets), tuple(reads))
    (work / "stimulus.txt").write_text(program)

    written = ["phase", "vctrl", "locked", "fail", "div_en", "track", "band", "r_d", "m_cs",
               "steer_up", "steer_dn", "wide", "en", "reg_rdata"]
    # timers on 1 F: time locked since the last reset, time unlocked after a
    # first lock, time locked again after that, and time failed
    timers = {"since_lock": "v(locked) - (1 - v(en))*v(since_lock)/1n"}
    stops = ["v(fail) > 0.5"]
    if after_lock_s is not None:
        stops.append(f"v(since_lock) > {after_lock_s:.6g}")
    if after_relock_s is not None:
        timers["unlocked"] = "v(since_lock) > 1n ? 1 - v(locked) : 0"
        timers["since_relock"] = "v(unlocked) > 1n ? v(locked) : 0"
        stops.append(f"v(since_relock) > {after_relock_s:.6g}")
    if after_fail_s:
        timers["since_fail"] = "v(fail)"
        stops[0] = f"v(since_fail) > {after_fail_s:.6g}"

    start = {node: 0.0 for node in ["vctrl", "c1", "vring", "ready", "xp", "xn", "rc", "vi_age", "track_lag"]
             + states + list(timers)}
    for node, value in (initial or {}).items():
        if node not in start or node in timers:
            raise ValueError(f"no initial state for node {node}")
        start[node] = float(value)
    deck = "\n".join([
        f"cspll behavioural loop with the logic at N = {n}",
        f".include {work.resolve() / 'params.sp'}",
        f".include {ROOT / 'model' / 'loop_model.sp'}",
        f".include {ROOT / 'model' / 'logic_cosim.sp'}",
        "",
        "* timers that end the run",
        *[line for node, current in timers.items()
          for line in (f"b{node} 0 {node} i = {current}", f"c{node} {node} 0 1")],
        ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in start.items()),
        f".options method=trap reltol={LOGIC_RELTOL:g}",
        "",
    ])
    deck += _control(written + list(timers), written, stops, stop_s, grid_s, f"{name}.txt", LOGIC_T_MAX, XTRTOL)
    (work / f"{name}.sp").write_text(deck)
    t, waves, log = _run(work / f"{name}.sp", work, f"{name}.txt", written)
    if not re.search(r"condition met: stop\s+when", log) and t[-1] < stop_s * (1 - 1e-6):
        raise RuntimeError(f"run ended at {t[-1] * 1e6:.3f} us without lock, failure or its stop")
    codes = {"band": round(float(waves["band"][-1])),
             "rd": round((float(waves["r_d"][-1]) / values["r_0"] - 1) * 20),
             "cs": round((float(waves["m_cs"][-1]) * values["m_measured"] - 0.64) / 0.12)}
    return {"t": t, "waves": waves, "t_en": T_EN, "f_ref": f_ref, "n": n, "codes": codes,
            "ref_edges": edges[edges <= t[-1]], "ref_step": ref_step,
            "registers": register_reads(t, waves["reg_rdata"], falling, addresses)}


def _first_rise(t, v, level=0.5):
    index = np.flatnonzero(v > level)
    return None if index.size == 0 else float(t[index[0]])


class Unsettled(RuntimeError):
    """The phase was still moving at the end of a run."""


def lock_time(params, n, work):
    """Microseconds from en until locked is asserted and the phase has settled."""
    return lock_run(params, n, work)["lock_time_us"]


def lock_run(params, n, work):
    """Lock time of a cold start, the codes the logic chose in it and the final vctrl.

    A loop that still rings LOCK_RUN_AFTER after locked is run again to the full limit, so that a
    poorly damped loop gives its settling time instead of stopping the bench."""
    run = cold_start(params, n, work, after_lock_s=LOCK_RUN_AFTER)
    try:
        lock = _settled_lock(params, run, n)
    except Unsettled:
        run = cold_start(params, n, work, after_lock_s=None)
        lock = _settled_lock(params, run, n)
    tp = register_value(run, TP_REGISTER, run["t"][-1])
    if tp is None:
        raise RuntimeError(f"N = {n}: tp was never read in the cold start")
    return {"lock_time_us": lock, "codes": dict(run["codes"], tp=tp), "vctrl": float(run["waves"]["vctrl"][-1])}


def _settled_lock(params, run, n):
    t, waves = run["t"], run["waves"]
    t_fail = _first_rise(t, waves["fail"])
    if t_fail is not None:
        raise RuntimeError(f"N = {n}: the logic flagged a failure at {t_fail * 1e6:.2f} us")
    t_locked = _first_rise(t, waves["locked"])
    if t_locked is None or t_locked - run["t_en"] > LOCK_LIMIT:
        raise RuntimeError(f"N = {n}: not locked within {LOCK_LIMIT * 1e6:.0f} us of en")
    if np.any(waves["locked"][t > t_locked] < 0.5):
        raise RuntimeError(f"N = {n}: locked fell after {t_locked * 1e6:.2f} us")
    _check_divider(params, t, waves)

    # phase from the last hand-over on, against its value over the last 20 reference cycles
    handed = np.flatnonzero((waves["track"][:-1] <= 0.5) & (waves["track"][1:] > 0.5))
    if handed.size == 0:
        raise RuntimeError(f"N = {n}: locked without a hand-over")
    period = 1 / (n * run["f_ref"])
    refs = reference_edges(run["f_ref"], t[-1])
    refs = refs[(refs >= t[handed[-1] + 1]) & (refs <= t[-1] - period)]
    if refs.size < 40:
        raise RuntimeError(f"N = {n}: too little of the run after the hand-over")
    offsets = measure.edge_offsets(ring_edges(t, waves["phase"]), refs, refs[0], refs[-1], period)
    final = float(np.median(offsets[-20:]))
    outside = np.flatnonzero(np.abs(offsets - final) > SETTLED_S)
    if outside.size and outside[-1] >= offsets.size - 20:
        raise Unsettled(f"N = {n}: phase has not settled {(t[-1] - t_locked) * 1e6:.0f} us after lock")
    t_settled = float(refs[outside[-1] + 1]) if outside.size else float(refs[0])
    return (max(t_locked, t_settled) - run["t_en"]) * 1e6


def _check_divider(params, t, waves):
    """The divider must never count a ring faster than it can."""
    f_max = _positive(params, "divider", "max_hz")
    counting = waves["div_en"] > 0.5
    rate = np.gradient(waves["phase"], t)
    if np.any(rate[counting] > f_max):
        raise RuntimeError(f"ring reached {rate[counting].max() / 1e6:.0f} MHz while the divider "
                           f"counts, above its {f_max / 1e6:.0f} MHz")


def _step_deck(params, n, codes, vctrl0, phase_error_s, shift_s, step_edges, stop_s, work, name):
    """Write and run one track-mode deck; the time grid and its waveforms."""
    f_vco = n * F_REF
    t_p = window_width(params, n)
    # phase zero at the window centre is the lock point, and the ring runs at its own
    # frequency from vctrl0 until the first window
    t_centre = reference_edges(F_REF, T_FIRST)[0] + t_p / 2
    f_start = float(Ring(params).frequency(codes["band"], vctrl0))
    phase0 = (-f_vco * phase_error_s - f_start * t_centre) % 1.0
    values, lines = _hooks(F_REF, None, None, None, None)
    if step_edges:
        # the reference and its window move later by shift_s while both are low
        values = dict(values, t_shift=shift_s, t_switch=T_FIRST + (step_edges - 1) / F_REF + 0.6 / F_REF)
        lines = [line.replace("vref ref ", "vref_a ref_a ").replace("vwin win ", "vwin_a win_a ")
                 for line in lines]
        lines[2:2] = [
            "vref_b ref_b 0 pulse(0 1 {t_first + t_shift} {t_edge} {t_edge} {0.5/fref - t_edge} {1/fref})",
            "vwin_b win_b 0 pulse(0 1 {t_first + t_shift + t_window} {t_edge} {t_edge} {t_p - t_edge} {1/fref})",
            "bref ref 0 v = time < t_switch ? v(ref_a) : v(ref_b)",
            "bwin win 0 v = time < t_switch ? v(win_a) : v(win_b)"]
    text, values, states, ring = _format_params(params, n, F_REF, phase0, None, (values, lines))
    (work / "params.sp").write_text(text)

    held = {"en": 1, "track": 1, "div_en": 0, "steer_up": 0, "steer_dn": 0, "preset0": 0, "preset1": 0,
            "rc_start": 0, "wide": 1}
    for key, width in (("band", 4), ("rd", 5), ("cs", 3)):
        for bit in range(width):
            held[f"{key}{bit}"] = (codes[key] >> bit) & 1
    sources = [f"vhold_{key} {key} 0 {value}" for key, value in held.items()]

    r_d = values["r_0"] * (1 + codes["rd"] / 20)
    drop = r_d * 0.5 * values["i_t"] * t_p * F_REF
    ic = {"vctrl": vctrl0, "c1": vctrl0, "vring": vctrl0, "ready": 1, "xp": drop, "xn": drop, "rc": 0,
          "vi_age": 0, "track_lag": 1}
    ic.update({node: 0 for node in states})
    written = ["phase", "vctrl"]
    deck = "\n".join([
        f"cspll behavioural loop, track mode from a {phase_error_s * 1e12:.0f} ps phase step at N = {n}",
        f".include {work.resolve() / 'params.sp'}",
        f".include {ROOT / 'model' / 'loop_model.sp'}",
        "",
        "* codes held",
        *sources,
        ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in ic.items()),
        ".options method=trap reltol=1e-5",
        "",
    ])
    deck += _control(written, written, [], stop_s, GRID_S, f"{name}.txt")
    (work / f"{name}.sp").write_text(deck)
    t, waves, _ = _run(work / f"{name}.sp", work, f"{name}.txt", written)
    if t[-1] < stop_s * (1 - 1e-6):
        raise RuntimeError(f"{name} run stopped at {t[-1] * 1e6:.3f} us, before {stop_s * 1e6:.3f} us")
    return t, waves


def start_up(params, work, track, stop_s, resets=(), n=12):
    """Bias start, V/I start-up error and hand-over charge with everything else held still.

    en rises at T_EN and falls during each (start, stop) of resets; track is high during
    each (rise, fall) of track. The detector's window stays shut and the codes are those
    of the trim, so the only currents into the filter are the start-up's. Returns the time
    grid and the waveforms, with the charge put into the filter since the start."""
    n = _check_ratio(n)
    _check_built()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    codes = trim(params, n)
    still = {"ref": 0, "win": 0, "scale": 1, "fine": 0, "shift_lo": 0, "shift_hi": 0, "force": 0, "force_v": 0}
    lines = [f"vhold_{node} {node} 0 dc {value}" for node, value in still.items()]
    text, values, states, _ = _format_params(params, n, F_REF, 0.0, None, ({}, lines), cold=True)
    (work / "params.sp").write_text(text)

    en = [(0.0, 0.0), (T_EN, 0.0), (T_EN + T_EDGE, 1.0)]
    for start, stop in resets:
        if not T_EN < start < stop:
            raise ValueError(f"reset from {start} to {stop} is not after en and of positive length")
        en += [(start, 1.0), (start + T_EDGE, 0.0), (stop, 0.0), (stop + T_EDGE, 1.0)]
    high = [(0.0, 0.0)]
    for rise, fall in track:
        if not high[-1][0] < rise < fall:
            raise ValueError(f"track intervals must follow one another: {track}")
        high += [(rise, 0.0), (rise + T_EDGE, 1.0), (fall, 1.0), (fall + T_EDGE, 0.0)]
    held = {"div_en": 0, "steer_up": 0, "steer_dn": 0, "preset0": 0, "preset1": 0, "rc_start": 0, "wide": 1}
    for key, width in (("band", 4), ("rd", 5), ("cs", 3)):
        for bit in range(width):
            held[f"{key}{bit}"] = (codes[key] >> bit) & 1
    sources = [f"vhold_{key} {key} 0 {value}" for key, value in held.items()]
    sources += [_pwl("ven", "en", en[1:], 0.0), _pwl("vtrack", "track", high[1:], 0.0)]

    vctrl0 = values["tap_mid"]
    ic = {"vctrl": vctrl0, "c1": vctrl0, "vring": 0, "ready": 0, "xp": 0, "xn": 0, "rc": 0,
          "vi_age": 0, "track_lag": 0}
    ic.update({node: 0 for node in states})
    written = ["vctrl", "c1", "ready", "vi_error", "track"]
    deck = "\n".join([
        "cspll behavioural loop, start-up with the loop held open",
        f".include {work.resolve() / 'params.sp'}",
        f".include {ROOT / 'model' / 'loop_model.sp'}",
        "",
        "* codes held, en and track driven",
        *sources,
        ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in ic.items()),
        ".options method=trap reltol=1e-5",
        "",
    ])
    deck += _control(written, written, [], stop_s, GRID_S, "start_up.txt")
    (work / "start_up.sp").write_text(deck)
    t, waves, _ = _run(work / "start_up.sp", work, "start_up.txt", written)
    if t[-1] < stop_s * (1 - 1e-6):
        raise RuntimeError(f"start-up run stopped at {t[-1] * 1e6:.3f} us, before {stop_s * 1e6:.3f} us")
    waves["charge"] = values["c_1"] * (waves["c1"] - vctrl0) + values["c_2"] * (waves["vctrl"] - vctrl0)
    return t, waves


def step_response(params, n, state, phase_step_s, stop_s, work, step_edges=0, step_error_s=None):
    """Track-mode loop from a phase error: reference edge times and output edge offsets in seconds.

    phase_step_s is the phase error at the first window. With step_edges, the reference then
    moves later after that many edges, by as much as puts the phase error at the next window
    at step_error_s, and only the edges from there on are returned."""
    n = _check_ratio(n)
    codes = {key: int(_get(state, key)) for key in ("band", "rd", "cs", "tp")}
    vctrl0 = float(_get(state, "vctrl"))
    if not 0 <= codes["band"] < BANDS or not 0 <= codes["rd"] <= RD_MAX or not 0 <= codes["cs"] <= 7:
        raise ValueError(f"codes out of range: {codes}")
    if codes["tp"] != TP_CODE:
        raise ValueError(f"the model takes T_P from detector.tp_s, measured at tp code {TP_CODE}, not {codes['tp']}")
    if int(step_edges) != step_edges or step_edges < 0 or (step_edges > 0) != (step_error_s is not None):
        raise ValueError(f"a step after {step_edges} edges needs its phase error, and only then")
    _check_built()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    f_vco = n * F_REF
    period = 1 / f_vco
    shift = 0.0
    if step_edges:
        # the same run without the step finds the ring's phase where the next window would be
        t, waves = _step_deck(params, n, codes, vctrl0, phase_step_s, 0.0, 0,
                              T_FIRST + (step_edges + 1) / F_REF, work, "prestep")
        centre = reference_edges(F_REF, T_FIRST)[0] + step_edges / F_REF + window_width(params, n) / 2
        moved = centre + np.arange(0.0, period, period / 4000)
        error = -((np.interp(moved, t, waves["phase"]) + 0.5) % 1.0 - 0.5) / f_vco
        # the error falls by the shift as the window moves later through one ring period
        shift = float(moved[np.argmin(np.abs((error - step_error_s + period / 2) % period - period / 2))]
                      - centre)
    t, waves = _step_deck(params, n, codes, vctrl0, phase_step_s, shift, step_edges, stop_s, work, "step")
    edges = ring_edges(t, waves["phase"])
    refs = reference_edges(F_REF, stop_s)[step_edges:] + shift
    stop = stop_s - period
    refs = refs[refs <= stop]
    offsets = measure.edge_offsets(edges, refs, refs[0], stop, period)
    return refs, offsets
