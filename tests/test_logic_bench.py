import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import logic_bench, loopmodel

CASES = Path(__file__).resolve().parent / "cases"
F_REF = loopmodel.F_REF


@pytest.fixture
def params():
    with open(CASES / "params_tt.json") as source:
        return json.load(source)


def synthetic_run(f_ring, n=12, stop=40e-6, track_at=None):
    """A run whose ring runs at f_ring from t = 0, with track rising just after one reference edge."""
    t = np.linspace(0, stop, 400001)
    edges = loopmodel.reference_edges(F_REF, stop)
    track = np.zeros_like(t)
    if track_at is not None:
        track[t > edges[track_at] + 60e-12] = 1.0
    waves = {"phase": f_ring * t + 0.3, "track": track, "steer_up": 0 * t, "steer_dn": 0 * t}
    return {"t": t, "waves": waves, "ref_edges": edges, "f_ref": F_REF, "n": n, "ref_step": None}


def test_count_window_ends_five_edges_before_the_track_rise():
    edges = loopmodel.reference_edges(F_REF, 20e-6)
    start, end, k = logic_bench.count_window(edges, edges[400] + 0.1e-9)
    assert k == 400
    assert end == edges[395] and start == edges[395 - 128]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_window(edges, edges[100] + 0.1e-9)


def test_handover_error_of_a_known_ring():
    # 0.5 MHz fast at N = 12: 128 periods hold 1536 + 1.28 cycles
    run = synthetic_run(600.5e6, track_at=500)
    (t_rise, count, error), = logic_bench.handovers(run)
    assert t_rise == pytest.approx(run["ref_edges"][500], abs=1e-9)
    assert count - 1536 in (1, 2)
    assert error == pytest.approx(0.5e6, rel=1e-3)


def test_invariants_flag_a_late_handover():
    verdict = logic_bench.Verdict()
    logic_bench.invariants(verdict, synthetic_run(601.0e6, track_at=500))
    passed, detail = verdict.result()
    assert not passed and "+1.000 MHz" in detail
    verdict = logic_bench.Verdict()
    logic_bench.invariants(verdict, synthetic_run(599.4e6, track_at=500))
    assert verdict.result()[0]


def test_invariants_flag_steering_while_tracking():
    run = synthetic_run(600e6, track_at=500)
    run["waves"]["steer_up"] = run["waves"]["track"].copy()
    verdict = logic_bench.Verdict()
    logic_bench.invariants(verdict, run)
    assert "steering while track is high" in verdict.result()[1]


@pytest.mark.parametrize("excess", [1, 2, -1])
def test_shaped_count_reads_the_wanted_count_at_its_largest_error(excess):
    run = synthetic_run(600.2e6, track_at=600)
    points, error = logic_bench.shaped_count(run, run["ref_edges"][600] + 0.1e-9, excess)
    assert error == pytest.approx((excess + 0.85) * F_REF / 128, rel=1e-3)

    # replay the ring through the scale points and count as the logic does
    t, base = run["t"], run["waves"]["phase"]
    factor = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    phase = base[0] + np.concatenate([[0], np.cumsum(0.5 * (factor[1:] + factor[:-1]) * np.diff(base))])
    start, end, _ = logic_bench.count_window(run["ref_edges"], run["ref_edges"][600] + 0.1e-9)
    counted = logic_bench.ring_count(*np.interp([start, end], t, phase))
    assert counted == 128 * 12 + excess


def test_reset_log_parsing():
    assert logic_bench.parse_reset_log("cycles_checked = 60006\nunknown_outputs = 3\n") == (3, 60006)
    for text in ("", "unknown_outputs = 0\n", "cycles_checked = 0\nunknown_outputs = 0\n",
                 "cycles_checked = 10\nunknown_outputs = x\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.parse_reset_log(text)


def test_missing_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "PARAMS", tmp_path)
    (tmp_path / "tt.json").write_text("{}")
    with pytest.raises(logic_bench.BenchError, match="ss.json"):
        logic_bench.parameter_files(None)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parameter_files(str(tmp_path / "nokit.json"))


def test_extremes_are_required(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "PARAMS", tmp_path)
    for name in ("tt", "ss", "ff", "tt_1v71_m40"):
        (tmp_path / f"{name}.json").write_text("{}")
    with pytest.raises(logic_bench.BenchError, match="tt_1v89_125.json"):
        logic_bench.parameter_files(None)
    (tmp_path / "tt_1v89_125.json").write_text("{}")
    files = logic_bench.parameter_files(None)
    assert files["tt_1v89_125"] == tmp_path / "tt_1v89_125.json" and files["ff"] == tmp_path / "ff.json"


def test_slew_limit_of_the_trimmed_loop(params):
    # rd 15 after the trim: K_PD 0.116 V/rad * 1.75/1.6, into 1 uA/V and 150.3 pF
    slew, codes = logic_bench.slew_limit(params, 12)
    assert codes["rd"] == 15
    assert slew == pytest.approx(0.116 * 1.75 / 1.6 * 1e-6 / 150.3e-12, rel=1e-6)
    broken = json.loads(json.dumps(params))
    del broken["filter"]["c1_f"]
    with pytest.raises(KeyError):
        logic_bench.slew_limit(broken, 12)


def excursion(run, t_from=None):
    verdict = logic_bench.Verdict()
    t_from = run["t"][-1] - logic_bench.PHASE_WINDOW if t_from is None else t_from
    worst = logic_bench.check_phase(verdict, run, t_from, "in the test")
    return worst, verdict.result()


def test_phase_of_a_ring_at_n_times_the_reference():
    worst, (passed, detail) = excursion(synthetic_run(600e6))
    assert passed and abs(worst) < 1e-6 and "phase excursion +0.0000 cycle" in detail


@pytest.mark.parametrize("slip", [0.8e6, -0.8e6])
def test_phase_of_a_slipping_ring(slip):
    # 0.8 cycle a microsecond, about 0.78 cycle over the last microsecond's edges
    worst, (passed, detail) = excursion(synthetic_run(600e6 + slip))
    assert not passed and "phase excursion" in detail
    assert math.copysign(1, worst) == math.copysign(1, slip)
    assert 0.74 < abs(worst) < 0.8


@pytest.mark.parametrize("step, passes", [(0.3, False), (-0.3, False), (0.2, True), (-0.2, True)])
def test_phase_of_a_cycle_slip(step, passes):
    run = synthetic_run(600e6)
    t = run["t"]
    run["waves"]["phase"] = run["waves"]["phase"] + step * (t > 39.5e-6)
    worst, (passed, _) = excursion(run)
    assert passed == passes
    assert worst == pytest.approx(step, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3), (-0.3, 0.1), (0.1, -0.3)])
def test_phase_excursion_is_the_largest_either_way(first, second):
    run = synthetic_run(600e6)
    t = run["t"]
    run["waves"]["phase"] = run["waves"]["phase"] + first * ((t > 39.2e-6) & (t < 39.5e-6)) \
        + second * (t > 39.7e-6)
    worst, _ = excursion(run)
    assert worst == pytest.approx(first if abs(first) > abs(second) else second, abs=1e-6)


def test_phase_after_a_reference_step():
    # the ring follows N times a reference stepped to 51 MHz at 20 us
    run = synthetic_run(600e6)
    edges = loopmodel.reference_edges(F_REF, 40e-6, ref_step=(20e-6, 51e6))
    run["ref_edges"] = edges
    cycles = np.interp(run["t"], edges, np.arange(edges.size))
    run["waves"]["phase"] = 12 * cycles + 0.3
    worst, (passed, _) = excursion(run, 20.5e-6)
    assert passed and abs(worst) < 1e-6
    _, error = logic_bench.phase_error(run, 20.5e-6, n=13)
    # the median mirrors the last edge, so it reads the one before
    assert error[-1] == pytest.approx(-(error.size - 2), abs=1e-6)


def test_phase_error_ignores_a_single_bad_sample():
    # one written sample 0.9 cycle off, and a quarter cycle lag a microsecond from 10 us
    run = synthetic_run(600e6)
    t = run["t"]
    run["waves"]["phase"] = run["waves"]["phase"] - 0.25e6 * np.clip(t - 10e-6, 0, None)
    run["waves"]["phase"][np.searchsorted(t, 15.01e-6)] += 0.9
    edges, error = logic_bench.phase_error(run, 10e-6)
    assert edges[0] >= 10e-6 and error[0] == 0
    # the median next to the bad sample reads the neighbouring edge
    assert np.max(np.abs(error + 0.25e6 * (edges - edges[0]))) < 0.0051
    assert error[500] == pytest.approx(-2.5, abs=1e-6)


def garble(run, how):
    t, phase = run["t"], run["waves"]["phase"]
    if how == "not finite":
        phase[-20000] = np.nan
    elif how == "time backwards":
        t[-20000], t[-19999] = t[-19999], t[-20000]
    elif how == "lengths":
        run["waves"]["phase"] = phase[:-1]
    elif how == "ended early":
        run["t"], run["waves"]["phase"] = t[t < 39e-6], phase[t < 39e-6]
    elif how == "started late":
        run["t"], run["waves"]["phase"] = t[t > 39.5e-6], phase[t > 39.5e-6]
    elif how == "no edges":
        run["ref_edges"] = run["ref_edges"][:-60]
    return run


@pytest.mark.parametrize("how", ["not finite", "time backwards", "lengths", "ended early", "started late",
                                 "no edges"])
def test_phase_of_a_garbled_or_short_record_fails(how):
    run = garble(synthetic_run(600e6), how)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.phase_error(run, 39e-6, 40e-6)
    if how != "ended early":
        with pytest.raises(logic_bench.BenchError):
            logic_bench.check_phase(logic_bench.Verdict(), run, 39e-6, "in the test")


def test_check_lock_catches_a_slip_within_the_frequency_tolerance():
    # 0.79 MHz off: inside the 0.80 MHz of the mean frequency, 0.77 cycle over the last microsecond
    run = synthetic_run(600.79e6)
    t = run["t"]
    run["waves"]["fail"] = 0 * t
    run["waves"]["locked"] = (t > 30e-6).astype(float)
    verdict = logic_bench.Verdict()
    assert logic_bench.check_lock(verdict, run, 5e-6) == pytest.approx(30e-6, abs=1e-9)
    passed, detail = verdict.result()
    assert not passed and "phase excursion +0.7" in detail and "ring at" not in detail


def copy_script():
    text = (Path(logic_bench.ROOT) / "model" / "params.mk").read_text()
    return text.split("define MODEL_PARAMS_COPY\n", 1)[1].split("\nendef", 1)[0]


@pytest.mark.parametrize("header_temp, written", [("-40.0", True), ("27", False)])
def test_extreme_copy_checks_the_header(tmp_path, header_temp, written):
    import subprocess
    import sys
    source, header, target = tmp_path / "params.json", tmp_path / "header.spice", tmp_path / "out.json"
    source.write_text(json.dumps({"corner": "tt", "vdd": 1.71, "temp": -40.0, "ring": {}}))
    header.write_text(f"* tt\n.temp {header_temp}\n.param vdd=1.71\n")
    done = subprocess.run([sys.executable, "-c", copy_script(), str(source), str(header), str(target),
                           "tt", "1.71", "-40"], capture_output=True, text=True)
    assert (done.returncode == 0) == written and target.exists() == written
    if written:
        stored = json.loads(target.read_text())
        assert stored["temp"] == -40.0 and "1.71 V and -40 C" in stored["generated"]


def test_reference_outside_every_band(params):
    f_ref, n, code, edge = logic_bench.outside_reference(params)
    assert code == logic_bench.FAIL_BAND_FAST and n == 14
    assert n * f_ref > 1.02 * edge
    assert 24 <= math.ceil(params["rccal"]["tau_s"] * f_ref) <= 66


def test_reference_edges_with_a_step():
    edges = loopmodel.reference_edges(F_REF, 3e-6, ref_step=(1.005e-6, 40e6))
    periods = np.diff(edges)
    assert np.allclose(periods[edges[1:] <= 1.01e-6], 20e-9)
    assert np.allclose(periods[edges[:-1] >= 1.01e-6], 25e-9)
    after = edges[edges > 1e-6]
    assert after[0] == pytest.approx(1.01e-6 + loopmodel.T_EDGE / 2, abs=1e-15)
    assert after[1] == pytest.approx(1.035e-6 + loopmodel.T_EDGE / 2, abs=1e-15)
    assert np.all(periods > 19.99e-9)


def test_register_program():
    edges = loopmodel.reference_edges(F_REF, 4e-6)
    text, falling, address = loopmodel._program(edges, 13, [(2e-6, 0x1, 9)], [(3e-6, 3.2e-6)],
                                                loopmodel.READ_CYCLE)
    rows = [line.split() for line in text.splitlines()]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times)

    def state(when):
        row = [r for r, time in zip(rows, times) if time <= when][-1]
        bits = [int(value[0]) for value in row[1:]]
        return bits[1], bits[2], int("".join(map(str, bits[3:7])), 2), int("".join(map(str, bits[7:])), 2)

    def reference(when):
        row = [r for r, time in zip(rows, times) if time <= when][-1]
        return int(row[1][0])

    assert [reference(edges[40] - 1e-12), reference(edges[40]), reference(falling[40] - 1e-12),
            reference(falling[40])] == [0, 1, 1, 0]

    assert state(falling[5] + 1e-9) == (1, 1, 0x1, 13)
    write = falling[np.searchsorted(falling, 2e-6)]
    assert state(write + 1e-9) == (1, 1, 0x1, 9)
    assert state(write + 21e-9)[1] == 0
    assert state(3.1e-6)[0] == 0 and state(3.3e-6)[0] == 1
    held = address[40:40 + loopmodel.READ_HOLD]
    assert len(set(held.tolist())) == 1
    with pytest.raises(ValueError):
        loopmodel._program(edges, 12, [(1e-6, 0x1, 300)], [], loopmodel.READ_CYCLE)
    with pytest.raises(ValueError):
        loopmodel._program(edges, 12, [(9e-6, 0x1, 10)], [], loopmodel.READ_CYCLE)


def test_register_reads_sample_each_cycle():
    falling = 20e-9 + np.arange(10) * 20e-9
    address = np.array([3, 3, 4, 4, 3, 3, 4, 4, 3, 3])
    t = np.linspace(0, 220e-9, 2201)
    rdata = np.where(t < 100e-9, 5.0, 7.0)
    samples, addresses, values = loopmodel.register_reads(t, rdata, falling, address)
    assert np.all(samples == falling[1:] - 1e-9)
    assert values.tolist() == [5, 5, 5, 5, 7, 7, 7, 7, 7]
    run = {"registers": (samples, addresses, values)}
    assert loopmodel.register_value(run, 4, 100e-9) == 5
    assert loopmodel.register_value(run, 4, 200e-9) == 7
    assert loopmodel.register_value(run, 0xB, 200e-9) is None


def test_hooks_reach_the_deck(params, tmp_path):
    # ring doubled from the start and vctrl held at a voltage of the band, both
    # through the band tables, and n read back through the register port
    factors = [2.0 + 0.01 * band for band in range(16)]
    run = loopmodel.run_logic(params, 11, tmp_path, stop_s=2.6e-6, after_lock_s=None,
                              ring_scale={"fraction": [(0.0, 1.0)], "factors": factors},
                              force=(2.0e-6, 2.6e-6, [1.2 + 0.005 * band for band in range(16)]))
    band = round(logic_bench.level(run, "band", 2.5e-6))
    ring = loopmodel.Ring(params)
    vctrl = logic_bench.level(run, "vctrl", 2.5e-6)
    assert vctrl == pytest.approx(1.2 + 0.005 * band, abs=0.015)
    f_seen = logic_bench.frequency(run, 2.4e-6, 2.55e-6)
    assert f_seen == pytest.approx(factors[band] * float(ring.frequency(band, vctrl)), rel=0.01)
    assert loopmodel.register_value(run, logic_bench.N_REG, 2.5e-6) == 11


def test_hook_inputs_are_checked():
    with pytest.raises(ValueError):
        loopmodel._hooks(F_REF, None, [(0.0, 1.0), (1e-6, -1.0)], None, None)
    with pytest.raises(ValueError):
        loopmodel._hooks(F_REF, None, {"fraction": [(0.0, 1.0)], "factors": [1.0] * 15}, None, None)
    with pytest.raises(ValueError):
        loopmodel._hooks(F_REF, None, None, None, (2e-6, 1e-6, 1.0))
    with pytest.raises(ValueError):
        loopmodel._hooks(F_REF, (1e-6, 0.0), None, None, None)
    values, lines = loopmodel._hooks(F_REF, (1.005e-6, 40e6), None, None, None)
    assert values["t_step"] == pytest.approx(1.01e-6) and values["fref_step"] == 40e6
    assert any(line.startswith("bref ref 0") for line in lines)
    assert "vfine fine 0 dc 0" in lines
    # with the logic the reference is digital and fine follows the stepped edges
    values, lines = loopmodel._hooks(F_REF, (1.005e-6, 40e6), None, None, None, logic=True)
    assert not any(line.startswith(("vref", "bref")) for line in lines)
    stepped = [line for line in lines if line.startswith("vfine_b fine_b 0 pulse")]
    assert len(stepped) == 1 and "t_step" in stepped[0] and "fref_step" in stepped[0]
    assert any(line.startswith("bfine fine 0") for line in lines)


def test_drift_profile_moves_the_lock_voltage_evenly(params):
    ring = loopmodel.Ring(params)
    target = 600e6
    points = logic_bench.drift_profile(ring, 6, 0.85, target, 30e-6, 200e-6)
    assert points[0] == (30e-6, 0.0) and points[-1][0] == pytest.approx(230e-6) and points[-1][1] == pytest.approx(1.0)
    volts = [ring.vctrl_for(6, target / (1 + x * (0.85 - 1))) for _, x in points]
    assert np.allclose(np.diff(volts), (volts[-1] - volts[0]) / 16, rtol=1e-6)
    assert volts[-1] - volts[0] > 0.05
    # a linear fraction would move it unevenly
    assert abs(points[8][1] - 0.5) > 0.01


def test_drift_profile_without_drift(params):
    ring = loopmodel.Ring(params)
    assert logic_bench.drift_profile(ring, 6, 1.0 + 1e-12, 600e6, 30e-6, 10e-6) == [(30e-6, 0.0), (40e-6, 1.0)]
