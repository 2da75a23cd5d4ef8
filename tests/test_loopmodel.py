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
    assert np.allclose(np.diff(edges), 1 / 600e6)
    with pytest.raises(RuntimeError):
        loopmodel.ring_edges(t, 1 - t)


def test_step_response_follows_the_linear_loop(params, tmp_path):
    n = 12
    codes = loopmodel.trim(params, n)
    state = dict(codes, vctrl=codes["vctrl_lock"])
    step = 0.1 / (n * loopmodel.F_REF)
    refs, offsets = loopmodel.step_response(params, n, state, step, 2.5e-6, tmp_path)
    error = offsets - loopmodel.window_width(params, n) / 2
    assert error[0] == pytest.approx(step, rel=0.01)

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
        "nring vring band win count scale phase sine clock ring_fit",
        ring.model_card("ring_fit", 0.0),
        ".ic v(phase)=0",
        ".control", "set num_threads=1", f"pre_osdi {loopmodel.RING_OSDI}",
        "tran 1n 100n 0 0.1n uic", "print v(phase)[length(time) - 1]", ".endc", ".end", ""])
    (tmp_path / "card.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "card.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    cycles = float(result.stdout.split("v(phase)[length(time) - 1] = ")[1].split()[0])
    assert cycles / 100e-9 == pytest.approx(float(ring.frequency(6, 1.2)), rel=1e-3)
