import numpy as np
import pytest

from scripts import measure

F_REF = 50e6
F_VCO = 600e6


def clock(frequency, stop, phase=lambda t: 0.0 * t, points_per_cycle=64):
    t = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    return t, np.sin(2 * np.pi * frequency * t + phase(t))


def test_crossings_rise_and_fall():
    t, v = clock(F_VCO, 20e-9)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(np.diff(rises), 1 / F_VCO, rtol=1e-6)
    assert np.allclose(falls[:5] - rises[1:6], -0.5 / F_VCO, atol=1e-13)


def test_frequency_error_sign_and_size():
    for ppm in (+250.0, -80.0):
        t, v = clock(F_VCO * (1 + ppm * 1e-6), 2e-6)
        edges = measure.crossings(t, v, 0.0)
        error = measure.freq_error_ppm(edges, 1.6e-6, 2e-6, F_VCO)
        assert error == pytest.approx(ppm, abs=2.0)
        frequency = measure.mean_frequency(edges, 1.6e-6, 2e-6)
        assert frequency == pytest.approx(F_VCO * (1 + ppm * 1e-6), rel=2e-6)


def test_phase_drift_of_a_ramp():
    ramp_ps = 30.0
    slope = 2 * np.pi * F_VCO * ramp_ps * 1e-12 / 400e-9
    t, v = clock(F_VCO, 1e-6, phase=lambda t: -slope * np.clip(t - 0.6e-6, 0, None))
    edges = measure.crossings(t, v, 0.0)
    refs = np.arange(1, 50) / F_REF + 0.3e-9
    drift = measure.phase_drift_ps(edges, refs, 0.6e-6, 1.0e-6, 1 / F_VCO)
    assert drift == pytest.approx(ramp_ps, rel=0.06)


def test_phase_drift_across_the_period_wrap():
    t, v = clock(F_VCO * (1 + 50e-6), 1e-6)
    edges = measure.crossings(t, v, 0.0)
    refs = np.arange(1, 50) / F_REF + 1.64e-9
    drift = measure.phase_drift_ps(edges, refs, 0.6e-6, 1.0e-6, 1 / F_VCO)
    expected = 50e-6 * 0.38e-6 * 1e12
    assert drift == pytest.approx(expected, rel=0.1)


def test_spur_of_known_phase_modulation():
    # phase modulation of index beta gives sidebands at beta/2
    for beta in (0.02, 0.005):
        t, v = clock(F_VCO, 2.3e-6, phase=lambda t: beta * np.sin(2 * np.pi * F_REF * t))
        level = measure.spur_dbc(t, v, F_VCO, F_REF, 0.2e-6, 2.2e-6)
        assert level == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def test_spur_picks_the_larger_side_in_either_order():
    for upper, lower in ((0.01, 0.002), (0.002, 0.01)):
        t = np.arange(0, 2.3e-6, 1 / (F_VCO * 64))
        v = (np.sin(2 * np.pi * F_VCO * t) + upper * np.sin(2 * np.pi * (F_VCO + F_REF) * t)
             + lower * np.sin(2 * np.pi * (F_VCO - F_REF) * t))
        level = measure.spur_dbc(t, v, F_VCO, F_REF, 0.2e-6, 2.2e-6)
        assert level == pytest.approx(20 * np.log10(0.01), abs=0.3)


def test_power_of_a_known_current():
    t = np.linspace(0, 1e-6, 1001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    assert measure.power_mw(t, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(3.6, rel=1e-3)
    assert measure.power_mw(t, 2 * current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(7.2, rel=1e-3)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n1 2 1 y\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n1 2 1 2\n2 3 2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short, 3)
    t = np.linspace(0, 1e-6, 100)
    bad = np.sin(t * 1e7)
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, bad, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.freq_error_ppm(np.array([1e-9, 2e-9]), 0, 1e-6, F_VCO)
    with pytest.raises(measure.MeasureError):
        measure.phase_drift_ps(np.array([1e-9]), np.arange(1, 10) / F_REF, 0, 1e-6, 1 / F_VCO)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, np.sin(t * 1e9), F_VCO, F_REF, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(t, np.ones_like(t), 1.8, 0.5e-6, 2e-6)


def ringing(times, step, tau, frequency):
    return step * np.exp(-times / tau) * np.cos(2 * np.pi * frequency * times) + 30e-12


def test_step_error_of_equal_responses_is_zero():
    times = np.arange(100) / F_REF
    offsets = ringing(times, -400e-12, 0.4e-6, 0.5e6)
    assert measure.step_error_pct(times, offsets, times, offsets - 50e-12) == pytest.approx(0, abs=1e-9)


def test_step_error_of_a_scaled_response():
    times = np.arange(200) / F_REF
    offsets = ringing(times, -400e-12, 0.4e-6, 0.5e6)
    model = ringing(times, -200e-12, 0.4e-6, 0.5e6)
    # half the step at the start is 50 % of it; the sign of the step does not matter
    assert measure.step_error_pct(times, offsets, times, model) == pytest.approx(50, abs=0.5)
    assert measure.step_error_pct(times, -offsets, times, -model) == pytest.approx(50, abs=0.5)
    # the first response sets the scale, so swapping them doubles the figure
    assert measure.step_error_pct(times, model, times, offsets) == pytest.approx(100, abs=1)


def test_step_error_of_a_slower_model():
    times = np.arange(200) / F_REF
    offsets = ringing(times, -400e-12, 0.4e-6, 0.0)
    model = ringing(times, -400e-12, 0.8e-6, 0.0)
    fast, slow = np.exp(-times / 0.4e-6), np.exp(-times / 0.8e-6)
    expected = np.max(np.abs((fast - fast[-1]) - (slow - slow[-1]))) / (1 - fast[-1]) * 100
    assert 20 < expected < 30
    assert measure.step_error_pct(times, offsets, times, model) == pytest.approx(expected, rel=1e-3)


def test_step_error_rejects_bad_input():
    times = np.arange(50) / F_REF
    offsets = ringing(times, -400e-12, 0.4e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(times, offsets, times[5:], offsets[5:])
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(times, np.zeros(50), times, offsets)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(times, offsets[:-1], times, offsets)
    garbled = offsets.copy()
    garbled[7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(times, offsets, times, garbled)


def test_cycle_counts_of_a_known_clock():
    refs = 10e-9 + np.arange(11) / F_REF
    edges = 9.0e-9 + np.arange(140) / F_VCO
    assert list(measure.cycle_counts(edges, refs)) == [12] * 10
    # one edge missing and one extra: 11 and 13, in their own cycles
    missing = np.delete(edges, 30)
    assert list(measure.cycle_counts(missing, refs)) == [12, 12, 11] + [12] * 7
    extra = np.sort(np.append(edges, refs[5] + 0.5e-9))
    assert list(measure.cycle_counts(extra, refs)) == [12] * 5 + [13] + [12] * 4
    # a clock of 11/12 the frequency shows 11 in some cycle
    slow = 9.0e-9 + np.arange(140) / (F_VCO * 11 / 12)
    assert 11 in measure.cycle_counts(slow, refs)


def test_cycle_counts_reject_bad_input():
    refs = 10e-9 + np.arange(11) / F_REF
    edges = 9.0e-9 + np.arange(140) / F_VCO
    for out, ref in ((edges, refs[:1]), (edges[::-1], refs), (edges, refs[::-1]), ([], refs),
                     (edges[5:], refs), (edges[:120], refs)):
        with pytest.raises(measure.MeasureError):
            measure.cycle_counts(out, ref)
    garbled = edges.copy()
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(garbled, refs)


def test_correction_of_an_early_edge():
    # an early edge (negative error) is corrected by a later edge and a lower vctrl
    shrinking = -400e-12 * np.exp(-np.arange(11) / 5)
    assert measure.correction(shrinking, -3e-3, 1.3e9) == (True, True)
    # either sign of K_VCO sets the way vctrl must go
    assert measure.correction(shrinking, +3e-3, -1.3e9) == (True, True)
    assert measure.correction(shrinking, +3e-3, 1.3e9) == (True, False)
    # the same for a late edge
    assert measure.correction(-shrinking, +3e-3, 1.3e9) == (True, True)
    assert measure.correction(-shrinking, -3e-3, 1.3e9) == (True, False)


def test_correction_of_a_growing_or_overshooting_error():
    growing = -400e-12 * np.exp(np.arange(11) / 5)
    assert measure.correction(growing, -3e-3, 1.3e9) == (False, True)
    # an error moving away from zero, and one past zero by more than it started
    assert measure.correction(np.linspace(-400e-12, -500e-12, 11), -3e-3, 1.3e9)[0] is False
    assert measure.correction(np.linspace(-400e-12, 450e-12, 11), -3e-3, 1.3e9)[0] is False
    # swapped ends: the error grows from the first edge to the last
    shrinking = -400e-12 * np.exp(-np.arange(11) / 5)
    assert measure.correction(shrinking[::-1], -3e-3, 1.3e9)[0] is False
    # no vctrl change is no correction
    assert measure.correction(shrinking, 0.0, 1.3e9)[1] is False


def test_correction_rejects_bad_input():
    shrinking = -400e-12 * np.exp(-np.arange(11) / 5)
    for errors, change, kvco in ((shrinking[:1], -1e-3, 1e9), (np.zeros(11), -1e-3, 1e9),
                                 (shrinking, np.nan, 1e9), (shrinking, -1e-3, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.correction(errors, change, kvco)
    garbled = shrinking.copy()
    garbled[3] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.correction(garbled, -1e-3, 1e9)


def test_window_mean_of_a_ramp_and_bad_windows():
    t = np.linspace(0.0, 1e-6, 1001)
    assert measure.window_mean(t, 2 * t / 1e-6, 0.2e-6, 0.4e-6) == pytest.approx(0.6, rel=1e-6)
    for start, stop in ((0.4e-6, 0.2e-6), (-1e-9, 0.2e-6), (0.2e-6, 1.1e-6)):
        with pytest.raises(measure.MeasureError):
            measure.window_mean(t, t, start, stop)


def test_step_error_against_given_lock_points():
    times = np.arange(10) / F_REF
    tail = ringing(np.arange(200) / F_REF, -400e-12, 0.4e-6, 0.0)
    offsets = tail[:10]
    # the same response from another lock point gives zero against the lock points given
    model = tail - 70e-12
    assert measure.step_error_pct(times, offsets, np.arange(200) / F_REF, model,
                                  30e-12, -40e-12) == pytest.approx(0, abs=1e-9)
    # taken against their own last values instead, ten cycles of the same response differ
    assert measure.step_error_pct(times, offsets, np.arange(200) / F_REF, model) > 10
    # a lock point 40 ps off is 10 % of the 400 ps step
    assert measure.step_error_pct(times, offsets, np.arange(200) / F_REF, model,
                                  30e-12, 0.0) == pytest.approx(10, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(times, offsets, np.arange(200) / F_REF, model, 30e-12, None)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(times, offsets, np.arange(200) / F_REF, model, np.nan, 0.0)
