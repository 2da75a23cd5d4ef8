import copy
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loopmodel

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def params():
    with open(CASES / "params_tt.json") as source:
        return json.load(source)


def type_two(k, zero_hz):
    """T(s) = k (1 + s/wz)/s^2: charge into R + C1 with no other pole."""
    return {"kpd_v_per_rad": 1.0, "gvi_a_per_v": 1.0, "kvco_hz_per_v": k / (2 * math.pi),
            "r_ohm": 1.0 / (2 * math.pi * zero_hz), "c1_f": 1.0, "c2_f": 0.0}


def unity_gain(k, zero_hz):
    wz = 2 * math.pi * zero_hz
    a = k * k / (wz * wz)
    return math.sqrt((a + math.sqrt(a * a + 4 * k * k)) / 2) / (2 * math.pi)


def test_type_two_loop_margin_and_bandwidth():
    # natural frequency 1 MHz, damping 0.8: zero at wn/(2 zeta)
    wn, zeta = 2 * math.pi * 1e6, 0.8
    zero_hz = wn / (2 * zeta) / (2 * math.pi)
    figures = loopmodel.loop_figures(type_two(wn * wn, zero_hz))
    f_u = unity_gain(wn * wn, zero_hz)
    assert figures["unity_gain_mhz"] == pytest.approx(f_u / 1e6, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(f_u / zero_hz)), abs=0.01)
    b = 1 + 2 * zeta * zeta
    bandwidth = wn * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)
    assert figures["bandwidth_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-4)


def test_double_gain_moves_unity_gain_by_the_exact_ratio():
    k, zero_hz = (2 * math.pi * 1e6) ** 2, 80e3
    single = loopmodel.loop_figures(type_two(k, zero_hz))["unity_gain_mhz"]
    double = loopmodel.loop_figures(type_two(2 * k, zero_hz))["unity_gain_mhz"]
    expected = unity_gain(2 * k, zero_hz) / unity_gain(k, zero_hz)
    assert expected == pytest.approx(2.0, rel=0.01)
    assert double / single == pytest.approx(expected, rel=1e-4)


def test_delay_and_poles_take_phase(params):
    codes = loopmodel.trim(params, 12)
    terms = loopmodel.loop_terms(params, 12, codes)
    full = loopmodel.loop_figures(terms)
    bare = dict(terms, delay_s=0, regulator_pole_hz=None, vi_poles_hz=[])
    f_u = full["unity_gain_mhz"] * 1e6
    taken = 360 * f_u * terms["delay_s"] + sum(
        math.degrees(math.atan(f_u / p)) for p in terms["vi_poles_hz"] + [terms["regulator_pole_hz"]])
    assert loopmodel.loop_figures(bare)["phase_margin_deg"] - full["phase_margin_deg"] == pytest.approx(taken, rel=0.05)


def test_linear_at_the_development_parameters(params):
    result = loopmodel.linear(params, 12)
    assert result["band"] == 6 and result["rd"] == 15 and result["cs"] == 3
    assert 1.2 < result["unity_gain_mhz"] < 1.7
    assert 1.8 < result["bandwidth_mhz"] < 2.5
    assert result["phase_margin_deg"] > 60
    expected = result["kpd_v_per_rad"] * result["gvi_a_per_v"] * result["r_ohm"] * result["kvco_hz_per_v"]
    assert result["unity_gain_mhz"] * 1e6 == pytest.approx(expected, rel=0.15)


def test_missing_key_fails(params):
    del params["vi"]["zero_hz"]
    with pytest.raises(KeyError, match="vi.zero_hz"):
        loopmodel.linear(params, 12)


def test_missing_band_fails(params):
    del params["ring"]["f_hz"]["15"]
    with pytest.raises(KeyError, match="ring.f_hz.15"):
        loopmodel.trim(params, 12)


def test_garbled_value_fails(params):
    params["filter"]["r_ohm"] = "12k5"
    with pytest.raises(ValueError, match="filter.r_ohm"):
        loopmodel.linear(params, 12)
    with pytest.raises(ValueError):
        loopmodel.linear(json.loads(json.dumps(params).replace('"12k5"', "-1")), 12)


def test_ratio_outside_the_range_fails(params):
    for n in (9, 15, 12.5):
        with pytest.raises(ValueError):
            loopmodel.trim(params, n)


def test_cs_table_edges():
    table = {24: 7, 28: 7, 29: 6, 31: 6, 32: 5, 34: 5, 35: 4, 38: 4, 39: 3, 41: 3, 43: 3,
             44: 2, 49: 2, 50: 1, 58: 1, 59: 0, 66: 0}
    assert {count: loopmodel.cs_from_count(count) for count in table} == table
    for count in (8, 23, 67):
        with pytest.raises(loopmodel.TrimError):
            loopmodel.cs_from_count(count)


def test_rd_rule():
    # 1000 MHz/V over 120 mV is 307 counts in 128 cycles: code 12 at N = 12
    assert loopmodel.rd_from_counts(307, 12) == 12
    assert loopmodel.rd_from_counts(307, 10) == 7
    assert loopmodel.rd_from_counts(2 * 307, 12) == 0
    assert loopmodel.rd_from_counts(150, 14) == 31
    with pytest.raises(loopmodel.TrimError):
        loopmodel.rd_from_counts(0, 12)


def test_band_search_and_trim(params):
    codes = loopmodel.trim(params, 12)
    ring = loopmodel.Ring(params)
    # band 6 runs at 615 MHz at the mid tap and band 7 at 578 MHz: band 6 is the slowest to reach 16 N
    assert codes["band"] == 6
    assert ring.frequency(6, 1.15) == pytest.approx(615e6, rel=1e-3)
    assert codes["rc_count"] == 41 and codes["cs"] == 3
    assert ring.frequency(6, codes["vctrl_lock"]) == pytest.approx(600e6, rel=1e-9)
    assert codes["kvco_hz_per_v"] == pytest.approx(921e6, rel=0.01)
    assert codes["trim_counts"][1] - codes["trim_counts"][0] == 281
    assert codes["rd"] == 15


def test_band_step_rescales_rd(params):
    narrowed = copy.deepcopy(params)
    narrowed["window"]["narrow_lo_v"] = 1.145
    codes = loopmodel.trim(narrowed, 12)
    assert codes["band"] == 7 and codes["band_steps"] == 1
    assert codes["rd"] == 17
    narrowed["window"]["narrow_hi_v"] = 1.16
    with pytest.raises(loopmodel.TrimError):
        loopmodel.trim(narrowed, 12)


def test_ring_fit_follows_the_table(params):
    ring = loopmodel.Ring(params)
    volts = np.array(params["ring"]["vctrl"])
    for band in (0, 7, 15):
        table = np.array(params["ring"]["f_hz"][str(band)])
        assert np.allclose(ring.frequency(band, volts), table, rtol=2e-3)
    below = ring.frequency(3, volts[0] - 0.1)
    assert below == pytest.approx(ring.frequency(3, volts[0]) - 0.1 * ring.slope(3, volts[0]), rel=1e-5)
    assert ring.frequency(3, 0.0) == ring.FMIN


def test_ring_edges_of_a_known_phase():
    t = np.linspace(0, 10e-9, 401)
    edges = loopmodel.ring_edges(t, 0.3 + 600e6 * t)
    assert edges[0] == pytest.approx(0.7 / 600e6, abs=1e-15)
    assert np.allclose(np.diff(edges), 1 / 600e6, rtol=1e-9, atol=0)
    with pytest.raises(RuntimeError):
        loopmodel.ring_edges(t, 1 - t)


def test_step_response_follows_the_linear_loop(params, tmp_path):
    n = 12
    codes = loopmodel.trim(params, n)
    state = dict(codes, vctrl=codes["vctrl_lock"])
    step = 0.1 / (n * loopmodel.F_REF)
    refs, offsets = loopmodel.step_response(params, n, state, step, 2.5e-6, tmp_path)
    error = offsets - loopmodel.window_width(params, n) / 2
    assert error[0] == pytest.approx(step, rel=0.01, abs=0)

    # error of the linear loop for the same step, E(s) = step/(s (1 + T(s))), by a damped FFT
    terms = loopmodel.loop_terms(params, n, codes)
    points, dt, sigma = 2 ** 18, 0.25e-9, 2e5
    s = sigma + 2j * np.pi * np.fft.fftfreq(points, dt)
    linear = np.fft.ifft(step / (s * (1 + loopmodel.loop_gain(s, terms)))).real / dt
    linear *= np.exp(sigma * dt * np.arange(points))
    expected = np.interp(refs - refs[0], dt * np.arange(points), linear)
    late = refs - refs[0] > 0.1e-6
    assert np.abs(error[late] - expected[late]).max() < 0.05 * step


def test_step_after_a_closed_run_lands_on_its_phase_error(params, tmp_path):
    n = 12
    codes = loopmodel.trim(params, n)
    state = dict(codes, vctrl=codes["vctrl_lock"])
    period = 1 / (n * loopmodel.F_REF)
    start, step = 0.06 * period, -0.22 * period
    refs, offsets = loopmodel.step_response(params, n, state, start, 1.5e-6, tmp_path, 8, step)
    lock = loopmodel.window_width(params, n) / 2
    # the returned edges begin at the step, which moves the reference later
    assert refs[0] - loopmodel.T_FIRST - 8 / loopmodel.F_REF == pytest.approx((start - step) % period,
                                                                                abs=0.1 * period)
    assert offsets[0] - lock == pytest.approx(step, abs=2e-12)
    assert abs(offsets[-1] - lock) < 0.05 * abs(step)
    with pytest.raises(ValueError):
        loopmodel.step_response(params, n, state, start, 1.5e-6, tmp_path, 8)


def test_square_steering_keeps_the_small_signal_gain(params, tmp_path):
    # the same measured K_PD with a square steering: a small step follows the linear loop,
    # a quarter-period one is corrected faster than with the sine
    n = 12
    codes = loopmodel.trim(params, n)
    state = dict(codes, vctrl=codes["vctrl_lock"])
    period = 1 / (n * loopmodel.F_REF)
    first = {}
    for shape in (1e3, 0.05):
        params["detector"]["shape"] = shape
        small = loopmodel.step_response(params, n, state, 0.02 * period, 0.4e-6, tmp_path / f"s{shape}")[1]
        large = loopmodel.step_response(params, n, state, 0.24 * period, 0.4e-6, tmp_path / f"l{shape}")[1]
        first[shape] = (small[3] - small[0], large[3] - large[0])
    assert first[0.05][0] == pytest.approx(first[1e3][0], rel=0.1)
    assert 1.25 < first[0.05][1] / first[1e3][1] < 1.7
    assert loopmodel.steering(0.3, 1e3) == pytest.approx(0.3, rel=1e-4)
    assert loopmodel.steering(0.3, 0.01) == pytest.approx(1.0, rel=1e-6)


def test_ring_card_reaches_every_parameter(params, tmp_path):
    # a centre away from the Verilog-A default moves the frequency by about 50 MHz if it is lost
    params["window"]["tap_mid_v"] = 1.10
    ring = loopmodel.Ring(params)
    deck = "\n".join([
        "ring card check",
        "vring vring 0 1.2", "vband band 0 6", "vwin win 0 0", "vcount count 0 0", "vscale scale 0 1",
        "vfine fine 0 0", "nring vring band win count scale fine phase sine clock ring_fit",
        ring.model_card("ring_fit", 0.0),
        ".ic v(phase)=0",
        ".control", "set num_threads=1", f"pre_osdi {loopmodel.RING_OSDI}",
        "tran 1n 100n 0 0.1n uic", "print v(phase)[length(time) - 1]", ".endc", ".end", ""])
    (tmp_path / "card.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "card.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    cycles = float(result.stdout.split("v(phase)[length(time) - 1] = ")[1].split()[0])
    assert cycles / 100e-9 == pytest.approx(float(ring.frequency(6, 1.2)), rel=1e-3)


def ring_steps(params, tmp_path, count, window, fine, logic=True):
    """Accepted time points of a lone ring at 1.2 V in band 6 with the inputs driven."""
    ring = loopmodel.Ring(params)
    deck = "\n".join([
        "ring step check",
        "vring vring 0 1.2", "vband band 0 6", f"vwin win 0 {window}", f"vcount count 0 {count}",
        "vscale scale 0 1", f"bfine fine 0 v = {fine}",
        "nring vring band win count scale fine phase sine clock ring_fit",
        ring.model_card("ring_fit", 0.0, logic),
        ".ic v(phase)=0",
        ".control", "set num_threads=1", f"pre_osdi {loopmodel.RING_OSDI}",
        "tran 1n 200n 0 1n uic", "wrdata steps.txt v(sine) v(clock)", ".endc", ".end", ""])
    tmp_path.mkdir()
    (tmp_path / "steps.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(tmp_path / "steps.txt")
    return table[:, 0], table[:, 1], table[:, 3], 1 / float(ring.frequency(6, 1.2))


def test_ring_step_bounds_of_a_run_with_the_logic(params, tmp_path):
    # while the divider counts, steps of a third of a period, a twelfth while fine
    # is high and a twentieth inside the window
    t, _, clock, period = ring_steps(params, tmp_path / "count", 1, 0, "time > 100n ? 1 : 0")
    steps = np.diff(t)[t[1:] > 20e-9]
    late = t[1:][t[1:] > 20e-9]
    assert steps[late < 100e-9].max() == pytest.approx(period / loopmodel.LOGIC_COUNT_STEPS, rel=0.02)
    assert steps[late > 102e-9].max() == pytest.approx(period / loopmodel.LOGIC_FINE_STEPS, rel=0.02)
    # the divider sees every edge: the clock is sampled high and low in each period
    high = clock > 0.5
    assert np.count_nonzero(high[1:] & ~high[:-1]) == pytest.approx(200e-9 / period, abs=1)
    t, sine, _, period = ring_steps(params, tmp_path / "window", 0, 1, "0")
    assert np.diff(t)[t[1:] > 20e-9].max() == pytest.approx(period / loopmodel.LOGIC_WINDOW_STEPS, rel=0.02)
    assert np.abs(sine).max() > 0.99
    # outside the window the sine is held at zero in a run with the logic, and not in any other
    _, sine, _, _ = ring_steps(params, tmp_path / "held", 0, 0, "0")
    assert np.abs(sine).max() == 0
    _, sine, _, _ = ring_steps(params, tmp_path / "free", 0, 0, "0", logic=False)
    assert np.abs(sine).max() > 0.9


def test_detector_mean_per_radian_is_kpd(params, tmp_path):
    # loop held open at the lock voltage: the period mean of vs_p - vs_n over the phase
    # error must be K_PD at the trimmed rd, with the sign following the error
    n = 12
    codes = loopmodel.trim(params, n)
    f_vco = n * loopmodel.F_REF
    t_p = loopmodel.window_width(params, n)
    t_centre = loopmodel.reference_edges(loopmodel.F_REF, loopmodel.T_FIRST)[0] + t_p / 2
    held = {"en": 1, "track": 0, "div_en": 0, "steer_up": 0, "steer_dn": 0, "preset0": 0, "preset1": 0,
            "rc_start": 0, "wide": 1}
    for key, width in (("band", 4), ("rd", 5), ("cs", 3)):
        for bit in range(width):
            held[f"{key}{bit}"] = (codes[key] >> bit) & 1
    stop = 30 / loopmodel.F_REF
    means = {}
    for error in (0.02 / f_vco, -0.035 / f_vco):
        work = tmp_path / f"e{error:.3g}"
        work.mkdir()
        phase0 = (-f_vco * error - f_vco * t_centre) % 1.0
        text, values, states, _ = loopmodel._format_params(params, n, loopmodel.F_REF, phase0, None)
        (work / "params.sp").write_text(text)
        v = codes["vctrl_lock"]
        ic = {"vctrl": v, "c1": v, "vring": v, "ready": 1, "xp": 0, "xn": 0, "rc": 0}
        deck = "\n".join([
            "detector held open", f".include {work / 'params.sp'}",
            f".include {loopmodel.ROOT / 'model' / 'loop_model.sp'}",
            *[f"vhold_{key} {key} 0 {value}" for key, value in held.items()],
            ".ic " + " ".join(f"v({node})={value}" for node, value in ic.items()),
            ".options method=trap reltol=1e-5", ""])
        deck += loopmodel._control(["vs_p", "vs_n"], ["vs_p", "vs_n"], [], stop, loopmodel.GRID_S, "open.txt")
        (work / "open.sp").write_text(deck)
        t, waves, _ = loopmodel._run(work / "open.sp", work, "open.txt", ["vs_p", "vs_n"])
        last = (t >= stop - 4 / loopmodel.F_REF) & (t < stop)
        difference = waves["vs_p"][last] - waves["vs_n"][last]
        means[error] = np.trapezoid(difference, t[last]) / (t[last][-1] - t[last][0])
    kpd = loopmodel.kpd(params, n, codes["rd"])
    for error, mean in means.items():
        assert abs(mean) == pytest.approx(kpd * 2 * math.pi * f_vco * abs(error), rel=0.02)
    assert np.sign(means[0.02 / f_vco]) == -np.sign(means[-0.035 / f_vco])


def test_linear_at_the_trim_codes_is_linear(params):
    codes = loopmodel.trim(params, 12)
    assert loopmodel.linear_at(params, 12, codes) == loopmodel.linear(params, 12)
    higher = loopmodel.linear_at(params, 12, dict(codes, rd=codes["rd"] + 4))
    assert higher["kpd_v_per_rad"] / loopmodel.linear(params, 12)["kpd_v_per_rad"] == pytest.approx(
        (1 + (codes["rd"] + 4) / 20) / (1 + codes["rd"] / 20), rel=1e-9)
    assert higher["bandwidth_mhz"] > loopmodel.linear(params, 12)["bandwidth_mhz"]
    slower = loopmodel.linear_at(params, 12, dict(codes, band=codes["band"] + 1))
    assert slower["vctrl_lock"] > codes["vctrl_lock"]
    with pytest.raises(ValueError, match="tp code"):
        loopmodel.linear_at(params, 12, dict(codes, tp=5))
    with pytest.raises(ValueError):
        loopmodel.linear_at(params, 12, dict(codes, rd=32))
    with pytest.raises(KeyError):
        loopmodel.linear_at(params, 12, {"band": 6, "rd": 15, "cs": 3})


def test_linear_between_the_measured_ratios(params):
    # K_PD and T_P are interpolated as K_PD N and T_P N between the measured ratios
    table = params["detector"]["kpd_v_per_rad"]
    rd = params["detector"]["rd_code"]
    assert 11 * loopmodel.kpd(params, 11, rd) == pytest.approx((10 * table["10"] + 12 * table["12"]) / 2, rel=1e-9)
    assert 13 * loopmodel.kpd(params, 13, rd) == pytest.approx((12 * table["12"] + 14 * table["14"]) / 2, rel=1e-9)
    assert 11 * loopmodel.window_width(params, 11) == pytest.approx(0.75 * 10e-9 + 0.25 * 14 * 7.14e-10, rel=1e-9, abs=0)
    for n in range(10, 15):
        figures = loopmodel.linear(params, n)
        assert figures["kpd_v_per_rad"] == pytest.approx(loopmodel.kpd(params, n, figures["rd"]), rel=1e-12)
        assert 1.5 < figures["bandwidth_mhz"] < 3.5


def test_code_mismatches():
    trimmed = {"band": 6, "rd": 15, "cs": 3, "tp": 4}
    assert loopmodel.code_mismatches(trimmed, trimmed) == []
    for rd in (14, 16):
        assert loopmodel.code_mismatches(dict(trimmed, rd=rd), trimmed) == []
    for rd in (13, 17):
        assert loopmodel.code_mismatches(dict(trimmed, rd=rd), trimmed) == [f"rd {rd} where the trim gives 15"]
    assert loopmodel.code_mismatches(dict(trimmed, band=7), trimmed) == ["band 7 where the trim gives 6"]
    assert loopmodel.code_mismatches(dict(trimmed, band=5), trimmed) == ["band 5 where the trim gives 6"]
    assert loopmodel.code_mismatches(dict(trimmed, cs=2), trimmed) == ["cs 2 where the trim gives 3"]
    assert len(loopmodel.code_mismatches(dict(trimmed, tp=3, cs=4, rd=12), trimmed)) == 3
    with pytest.raises(KeyError):
        loopmodel.code_mismatches({"band": 6, "rd": 15, "cs": 3}, trimmed)


START_KEYS = ("bias_settle_s", "vi_error_a", "vi_start_s", "vi_tau_s", "handover_charge_c")


@pytest.mark.parametrize("key", START_KEYS)
def test_missing_start_up_key_fails(params, key, tmp_path):
    del params["startup"][key]
    with pytest.raises(KeyError, match=f"startup.{key}"):
        loopmodel.start_up_terms(params)
    with pytest.raises(KeyError, match=f"startup.{key}"):
        loopmodel.run_logic(params, 12, tmp_path)


def test_garbled_start_up_fails(params):
    for key, value in (("vi_tau_s", "3.4u"), ("vi_tau_s", 0.0), ("bias_settle_s", -1e-9),
                       ("vi_start_s", -1e-6), ("handover_charge_c", None)):
        broken = copy.deepcopy(params)
        broken["startup"][key] = value
        with pytest.raises(ValueError, match=f"startup.{key}"):
            loopmodel.start_up_terms(broken)


def test_runs_in_track_need_no_start_up(params):
    del params["startup"]
    text, values, _, _ = loopmodel._format_params(params, 12, loopmodel.F_REF, 0.0, None)
    assert values["vi_error_a"] == 0 and values["q_handover"] == 0
    with pytest.raises(KeyError, match="startup"):
        loopmodel._format_params(params, 12, loopmodel.F_REF, 0.0, None, cold=True)


def test_vi_start_error_shape(params):
    start = params["startup"]
    since = np.array([0.0, 0.5e-6, 1e-6, 1e-6 + 3.4e-6, 1e-6 + 6.8e-6])
    expected = -140e-9 * np.array([1, 1, 1, math.exp(-1), math.exp(-2)])
    assert np.allclose(loopmodel.vi_start_error(params, since), expected, rtol=1e-12, atol=0)
    assert start["vi_error_a"] < 0


@pytest.mark.parametrize("charge, error", [(-25e-15, -140e-9), (40e-15, 60e-9)])
def test_start_up_currents_into_the_filter(params, tmp_path, charge, error):
    start = params["startup"]
    start["handover_charge_c"], start["vi_error_a"] = charge, error
    rises = (0.6e-6, 3.6e-6)
    reset = (3.2e-6, 3.3e-6)
    t, waves = loopmodel.start_up(params, tmp_path, [(rises[0], 3.0e-6), (rises[1], 5e-6)], 5e-6, [reset])
    q = waves["charge"]

    def at(time):
        return float(np.interp(time, t, q))

    # bias: one pole, 95 % at bias_settle_s and 1 - 20^-0.5 at half of it
    ready = lambda time: float(np.interp(loopmodel.T_EN + time, t, waves["ready"]))
    assert ready(start["bias_settle_s"]) == pytest.approx(0.95, abs=0.005)
    assert ready(start["bias_settle_s"] / 2) == pytest.approx(1 - 20 ** -0.5, abs=0.01)

    # nothing reaches the filter while track is low
    assert abs(at(rises[0] - 2e-9)) < 1e-3 * abs(charge)
    assert at(rises[1] - 2e-9) == pytest.approx(at(3.0e-6 + 2e-9), abs=1e-3 * abs(charge))

    # the kick at each rising edge of track, less the error current over the same 21 ns
    for rise, held in ((rises[0], error), (rises[1], error)):
        kick = at(rise + 20e-9) - at(rise - 1e-9) - held * 21e-9
        assert kick == pytest.approx(charge, rel=0.01, abs=0)

    # error current: held before vi_start, then its exponential, and restarted by the reset
    def current(t0, t1):
        return (at(t1) - at(t0)) / (t1 - t0)

    assert current(0.7e-6, 0.95e-6) == pytest.approx(error, rel=0.01, abs=0)
    for t0 in np.arange(1.2e-6, 2.9e-6, 0.1e-6):
        middle = t0 + 0.05e-6
        expected = float(loopmodel.vi_start_error(params, middle - loopmodel.T_EN))
        assert current(t0, t0 + 0.1e-6) == pytest.approx(expected, rel=0.02, abs=0)
    assert current(3.7e-6, 3.8e-6) == pytest.approx(error, rel=0.01, abs=0)
    after = float(loopmodel.vi_start_error(params, 4.85e-6 - reset[1]))
    assert current(4.8e-6, 4.9e-6) == pytest.approx(after, rel=0.02, abs=0)
    assert abs(after) < 0.9 * abs(error)


def test_bench_takes_the_logic_codes_and_flags_a_mismatch(params, monkeypatch, tmp_path, capsys):
    from model import bench

    chosen = {}

    def fake_lock_run(params, n, work):
        codes = loopmodel.trim(params, n)
        codes = {key: codes[key] for key in ("band", "rd", "cs", "tp")}
        codes.update(chosen.get(n, {}))
        return {"lock_time_us": 20.0 + n, "codes": codes, "vctrl": 1.15}

    monkeypatch.setattr(loopmodel, "lock_run", fake_lock_run)
    rows, problems = bench.loop_figures(params, tmp_path)
    assert sorted(rows) == [10, 11, 12, 13, 14] and problems == []
    for n, row in rows.items():
        assert row["linear"] == loopmodel.linear(params, n)

    # rd one code off is taken at the logic's code; band, cs or rd two codes off fail
    trimmed = loopmodel.trim(params, 12)
    chosen.update({11: {"rd": loopmodel.trim(params, 11)["rd"] + 1}, 12: {"band": trimmed["band"] + 1},
                   13: {"rd": loopmodel.trim(params, 13)["rd"] - 2}, 14: {"cs": 2}})
    rows, problems = bench.loop_figures(params, tmp_path)
    assert rows[11]["linear"]["rd"] == loopmodel.trim(params, 11)["rd"] + 1
    assert rows[11]["linear"]["kpd_v_per_rad"] > loopmodel.linear(params, 11)["kpd_v_per_rad"]
    assert rows[12]["linear"]["band"] == trimmed["band"] + 1
    assert [problem.split(":")[0] for problem in problems] == ["N = 12", "N = 13", "N = 14"]

    # the block figures that the bench prints beside each measured ratio
    params["detector"].update(cs=3, kvco_hz_per_v={key: 9.2e8 for key in ("10", "12", "14")},
                              band={"10": 9, "12": 6, "14": 4})
    bench.print_loop(params, rows)
    printed = capsys.readouterr().out
    assert printed.count("bandwidth_mhz = ") == 5 and printed.count("lock_time_us = ") == 5
    assert "N = 11: K_PD and T_P interpolated" in printed


def test_bench_fails_on_a_cold_start_error(params, monkeypatch, tmp_path):
    from model import bench

    def broken(params, n, work):
        raise RuntimeError("the logic flagged a failure")

    monkeypatch.setattr(loopmodel, "lock_run", broken)
    rows, problems = bench.loop_figures(params, tmp_path)
    assert rows == {} and len(problems) == 5


def test_band_search_lists_the_other_outcome_of_a_close_count(params):
    # at N = 11 no count of the search lies within one cycle of 16 N = 176; band 8 is then
    # scaled to put its count just below, just above and clear of that threshold
    assert loopmodel.trim(params, 11)["alternatives"] == []
    ring = loopmodel.Ring(params)
    tap_mid = params["window"]["tap_mid_v"]
    for cycles, kept in ((175.6, False), (176.4, True), (174.9, False)):
        scaled = copy.deepcopy(params)
        factor = cycles * loopmodel.F_REF / 16 / float(ring.frequency(8, tap_mid))
        scaled["ring"]["f_hz"]["8"] = [f * factor for f in params["ring"]["f_hz"]["8"]]
        codes = loopmodel.trim(scaled, 11)
        searched = [codes["band"]] + [other["band"] for other in codes["alternatives"]]
        assert (searched[0] >= 8) == kept
        if abs(cycles - 176) < 1:
            assert len(searched) == 2 and (searched[1] >= 8) != kept
            other = codes["alternatives"][0]
            assert loopmodel.code_mismatches(dict(other, tp=4), codes) == []
            assert loopmodel.code_mismatches(dict(other, rd=other["rd"] + 2, tp=4), codes) == [
                f"rd {other['rd'] + 2} where the trim gives {other['rd']}"]
        else:
            assert len(searched) == 1
            assert loopmodel.code_mismatches(dict(codes, band=codes["band"] ^ 8), codes)[0].startswith("band")


@pytest.mark.parametrize("rd, zero, pole", [(0, "", ""), (15, "", ""), (16, "_rd16", "_rd20"),
                                            (23, "_rd16", "_rd20"), (24, "_rd24", "_rd28"), (31, "_rd24", "_rd28")])
def test_rd_range_edges(rd, zero, pole):
    assert loopmodel.rd_range(rd) == (zero, pole)


def test_zero_and_pole_follow_the_rd_range(params):
    codes = {"rd": 12, "cs": params["rccal"]["cs"], "kvco_hz_per_v": 1.2e9}
    low = loopmodel.loop_terms(params, 12, codes)
    high = loopmodel.loop_terms(params, 12, dict(codes, rd=24))
    middle = loopmodel.loop_terms(params, 12, dict(codes, rd=16))
    assert low["vi_zero_hz"] == pytest.approx(3.5e6)
    assert middle["vi_zero_hz"] == pytest.approx(3.5e6 / 1.05, rel=1e-6)
    assert high["vi_zero_hz"] == pytest.approx(3.5e6 / 1.10, rel=1e-6)
    assert middle["detector_pole_hz"] == pytest.approx(3.5e6 / 1.03, rel=1e-6)
    assert high["detector_pole_hz"] == pytest.approx(3.5e6 / 1.09, rel=1e-6)


def test_range_factors_are_the_time_constant_steps(params):
    factors = loopmodel.range_factors(params)
    assert factors["kz16"] == pytest.approx(0.05, abs=1e-6)
    assert factors["kz24"] == pytest.approx(0.05, abs=1e-6)
    assert factors["kd16"] == pytest.approx(0.03, abs=1e-6)
    assert factors["kd24"] == pytest.approx(0.06, abs=1e-6)


def test_missing_range_zero_fails(params):
    del params["vi"]["zero_hz_rd24"]
    with pytest.raises(KeyError, match="vi.zero_hz_rd24"):
        loopmodel.range_factors(params)
