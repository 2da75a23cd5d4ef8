import math

import numpy as np
import pytest

from model import blocks
from scripts.measure import crossings
from model.blocks import BlockError


def test_oscillation_frequency_and_its_checks():
    t = np.arange(0, 40e-9, 5e-12)
    for freq in (600e6, 300e6):
        f, first, last = blocks.oscillation(t, np.sin(2 * np.pi * freq * t), 15e-9, 1.0)
        assert f == pytest.approx(freq, rel=1e-5)
        assert 15e-9 <= first < last <= 40e-9
    chirp = np.sin(2 * np.pi * (500e6 * t + 2e15 * t ** 2))
    with pytest.raises(blocks.Unsettled):
        blocks.oscillation(t, chirp, 15e-9, 1.0)
    with pytest.raises(BlockError):
        blocks.oscillation(t, 0.1 * np.sin(2 * np.pi * 600e6 * t), 15e-9, 1.0)
    with pytest.raises(blocks.Unsettled):
        blocks.oscillation(t, np.sin(2 * np.pi * 100e6 * t), 15e-9, 1.0)


def test_geometric_limit_of_a_known_approach():
    n = np.arange(6)
    for limit, q in ((0.0566, 0.707), (-0.02, 0.55)):
        samples = limit - 1.3 * limit * q ** n
        found, ratio = blocks.geometric_limit(samples)
        assert found == pytest.approx(limit, rel=1e-6)
        assert ratio == pytest.approx(q, rel=1e-6)
    with pytest.raises(BlockError):
        blocks.geometric_limit([0.0, 0.02, 0.0, 0.02, 0.0, 0.02])
    # three samples: the approach through them, exactly
    found, ratio = blocks.geometric_limit([0.01, 0.02, 0.025])
    assert found == pytest.approx(0.03, rel=1e-9)
    assert ratio == pytest.approx(0.5, rel=1e-9)
    found, ratio = blocks.geometric_limit([-0.01, -0.016, -0.0196])
    assert found == pytest.approx(-0.025, rel=1e-9)
    assert ratio == pytest.approx(0.6, rel=1e-9)
    for samples in ([0.01, 0.02, 0.04], [0.01, 0.02, 0.01], [0.02, 0.02, 0.02], [0.01, 0.02]):
        with pytest.raises(BlockError):
            blocks.geometric_limit(samples)
    with pytest.raises(BlockError):
        blocks.geometric_limit([0.01, 0.02, float("nan"), 0.03])


def test_settled_level_of_an_overshoot():
    # the detector's common-mode drop at tt: it overshoots by 0.3 mV, so no single geometric
    # approach fits, and the last three samples stand
    drop = [0.06712, 0.084535, 0.092542, 0.095171, 0.095428, 0.095111]
    assert blocks.settled_level(drop, 2e-3) == pytest.approx(0.09524, abs=1e-5)
    n = np.arange(6)
    assert blocks.settled_level(0.08 - 0.05 * 0.5 ** n, 2e-3) == pytest.approx(0.08, rel=1e-6)
    with pytest.raises(BlockError):
        blocks.settled_level([0.0, 0.02, 0.0, 0.02, 0.0, 0.02], 2e-3)
    with pytest.raises(BlockError):
        blocks.settled_level([0.06, 0.08, 0.09, 0.0955, float("nan"), 0.095], 2e-3)


def test_decay_time_constant():
    t = np.linspace(0, 60e-9, 601)
    assert blocks.decay_tau(t, 0.05 * np.exp(-t / 46e-9), 10e-9, 30e-9) == pytest.approx(46e-9, rel=1e-3)
    assert blocks.decay_tau(t, -0.05 * np.exp(-t / 23e-9), 10e-9, 30e-9) == pytest.approx(23e-9, rel=1e-3)
    with pytest.raises(BlockError):
        blocks.decay_tau(t, 0.05 * np.exp(t / 46e-9), 10e-9, 30e-9)
    with pytest.raises(BlockError):
        blocks.decay_tau(t, np.exp(-t / 46e-9), 10e-9, 80e-9)


def test_detector_shape_from_the_quarter_ratio():
    # a sine steering gives 1, a square at half a period gives pi/2
    assert blocks.quarter_ratio(100.0, 0.5) == pytest.approx(1.0, abs=1e-3)
    assert blocks.quarter_ratio(0.01, 0.5) == pytest.approx(math.pi / 2, rel=5e-3)
    for shape in (0.05, 0.2, 1.0):
        assert blocks.detector_shape(blocks.quarter_ratio(shape, 0.49), 0.49) == pytest.approx(shape, rel=1e-3)
    assert blocks.detector_shape(0.9, 0.5) == blocks.SHAPE_LIMITS[1]
    assert blocks.detector_shape(1.7, 0.5) == blocks.SHAPE_LIMITS[0]
    for ratio, window in ((-1.3, 0.5), (math.nan, 0.5), (1.3, 1.0)):
        with pytest.raises(BlockError):
            blocks.detector_shape(ratio, window)


def test_vi_zero_and_poles_recovered():
    freq = np.logspace(4, np.log10(30e6), 45)
    response = blocks.zero_pole_response(freq, 1.0e-6, 3.5e6, [25e6, 60e6])
    figures = blocks.vi_figures(freq, response, 30e6)
    assert figures["gm_a_per_v"] == pytest.approx(1.0e-6, rel=1e-4)
    assert figures["zero_hz"] == pytest.approx(3.5e6, rel=1e-3)
    assert figures["poles_hz"] == pytest.approx([25e6, 60e6], rel=1e-2)
    doubled = blocks.vi_figures(freq, 2 * response, 30e6)
    assert doubled["gm_a_per_v"] == pytest.approx(2.0e-6, rel=1e-4)
    gain, *_ = blocks.zero_pole_fit(freq, -response, 2)
    assert gain == pytest.approx(-1.0e-6, rel=1e-4)
    with pytest.raises(BlockError):
        blocks.zero_pole_fit(freq[:3], response[:3], 2)
    garbled = response.copy()
    garbled[7] = np.nan
    with pytest.raises(BlockError):
        blocks.vi_figures(freq, garbled, 30e6)


def test_filter_values_from_admittance():
    freq = np.logspace(3, 8.5, 56)
    s = 2j * np.pi * freq
    r, c1, c2 = 12.5e3, 150e-12, 0.4e-12
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    found = blocks.filter_values(freq, admittance)
    assert found["r_ohm"] == pytest.approx(r, rel=1e-4)
    assert found["c1_f"] == pytest.approx(c1, rel=1e-4)
    assert found["c2_f"] == pytest.approx(c2, rel=1e-3)
    with pytest.raises(BlockError):
        blocks.filter_values(freq, np.full(freq.size, 1 / r, dtype=complex))
    with pytest.raises(BlockError):
        blocks.filter_values(freq[:3], admittance[:3])


def test_corner_of_a_single_pole():
    freq = np.logspace(5, 10, 101)
    response = 0.998 / (1 + 1j * freq / 40e6)
    assert blocks.corner_frequency(freq, response) == pytest.approx(40e6, rel=0.01)
    assert blocks.corner_frequency(freq, 2 * response) == pytest.approx(40e6, rel=0.01)
    with pytest.raises(BlockError):
        blocks.corner_frequency(freq, np.ones(freq.size))


def test_lock_point_and_band_choice():
    grid = [0.93, 1.08, 1.22, 1.37]
    table = {str(b): [(v - 0.54) * 1.6e9 / (1 + 0.1 * b) for v in grid] for b in range(blocks.BANDS)}
    vctrl, slope = blocks.lock_point(grid, table["2"], 600e6)
    assert vctrl == pytest.approx(0.54 + 600e6 * 1.2 / 1.6e9, rel=1e-9)
    assert slope == pytest.approx(1.6e9 / 1.2, rel=1e-9)
    assert blocks.lock_point(grid, table["2"], 2e9) is None
    window = {"narrow_lo_v": 0.95, "tap_mid_v": 1.15, "narrow_hi_v": 1.35}
    band, vctrl, _ = blocks.choose_band(grid, table, 600e6, window)
    assert band == 6
    assert abs(vctrl - 1.15) < 0.05
    assert blocks.choose_band(grid, table, 700e6, window)[0] == 3
    # no band reaches the target at mid-window: band 0, locked above mid by steering
    band, vctrl, _ = blocks.choose_band(grid, table, 1.0e9, window)
    assert band == 0 and vctrl > 1.15
    # band 5 locks under a narrow window at 1.121 V: steering steps to band 6, at 1.16 V
    narrow = {"narrow_lo_v": 1.14, "tap_mid_v": 1.15, "narrow_hi_v": 1.17}
    band, vctrl, _ = blocks.choose_band(grid, table, 620e6, narrow)
    assert band == 6 and vctrl == pytest.approx(1.16, abs=1e-6)
    with pytest.raises(BlockError):
        blocks.lock_point(grid, table["2"][::-1], 600e6)
    with pytest.raises(BlockError):
        blocks.choose_band(grid, table, 5e9, window)


def state(position, ratio):
    wrap, offset = divmod(position % (4 * ratio), ratio)
    gray = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}[wrap]
    return gray[0] << 5 | gray[1] << 4 | (ratio - offset)


def test_divider_cycles_between_captures():
    for ratio, step in ((10, 21), (14, 20), (12, 12)):
        positions = [5 + k * step for k in range(5)]
        states = [state(p, ratio) for p in positions]
        assert blocks.divider_positions(states, ratio)[0] == 5
        assert blocks.divider_cycles(states, ratio) == [step] * 4
    with pytest.raises(BlockError):
        blocks.divider_positions([0], 10)
    with pytest.raises(BlockError):
        blocks.divider_positions([64], 10)
    with pytest.raises(BlockError):
        blocks.divider_positions([13], 12)


def test_trip_point_and_settling():
    t = np.linspace(0, 20e-6, 2001)
    ramp = 1.15 + 25e3 * t
    flag = np.where(ramp > 1.35, 1.8, 0.0)
    assert blocks.trip_point(t, ramp, flag, 0.9) == pytest.approx(1.35, abs=1e-3)
    assert blocks.trip_point(t, 2.3 - ramp, 1.8 - flag, 0.9) == pytest.approx(0.95, abs=1e-3)
    with pytest.raises(BlockError):
        blocks.trip_point(t, ramp, np.zeros(t.size), 0.9)
    t = np.linspace(0, 30e-6, 30001)
    v = 1.09 + 0.06 * np.exp(-np.clip(t - 1e-6, 0, None) / 3e-6)
    assert blocks.settle_time(t, v, 1.09, 1e-3, 1e-6) == pytest.approx(3e-6 * math.log(60), rel=1e-3)
    with pytest.raises(BlockError):
        blocks.settle_time(t, v, 1.05, 1e-3, 1e-6)


def test_ring_wave_crossings():
    points = blocks.ring_wave(600e6, 1.2, 20e-9, 0.2e-9)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    assert v[0] == pytest.approx(0.6)
    rises = crossings(t, v - 0.6, 0.0, "rise")
    assert rises[0] == pytest.approx(0.2e-9, rel=1e-9)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 1 / 600e6), rel=1e-9)


def test_tables_and_ngspice_failures(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_table(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n1 2 1 3\n")
    with pytest.raises(BlockError):
        blocks.read_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n")
    with pytest.raises(BlockError):
        blocks.read_table(short, 3)
    good = tmp_path / "ac.txt"
    good.write_text("1e3 1 -2 1e3 3 4\n")
    freq, (a, b) = blocks.read_table(good, 2, complex_values=True)
    assert freq[0] == 1e3 and a[0] == 1 - 2j and b[0] == 3 + 4j

    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    session = blocks.Session(tmp_path / "work", header, netlist, 1.8)
    deck = session.deck("divider of two resistors", ["v1 a 0 1", "r1 a b 1k", "r2 b 0 1k"],
                        ["op", "wrdata half.txt v(b)"])
    session.run("half", deck, ["half.txt"])
    assert blocks.read_table(session.work / "half.txt", 1)[1][0][0] == pytest.approx(0.5)
    with pytest.raises(BlockError):
        session.run("missing", deck, ["other.txt"])
    broken = session.deck("unknown device", ["v1 a 0 1", "xq a 0 nokit_device"], ["op", "wrdata x.txt v(a)"])
    with pytest.raises(BlockError):
        session.run("broken", broken, ["x.txt"])
    with pytest.raises(BlockError):
        session.bias({"i_vi"})
    with pytest.raises(BlockError):
        blocks.Session(tmp_path / "work", tmp_path / "none.spice", netlist, 1.8)


def test_decay_start_after_a_start_up_hump():
    t = np.linspace(0, 20e-6, 4001)
    for sign in (1, -1):
        # a hump that ends at 6 us, then its own decay of 2.7 us
        decay = 180e-9 * np.exp(-(t - 6e-6) / 2.7e-6)
        hump = 435e-9 * np.sin(np.pi * np.clip(t, 0, 6e-6) / 12e-6) ** 2
        error = sign * np.where(t < 6e-6, np.maximum(hump, decay), decay)
        start, value, tau = blocks.decay_start(t, error, 0.0)
        assert tau == pytest.approx(2.7e-6, rel=0.02)
        assert 3e-6 < start <= 6.2e-6
        assert value == pytest.approx(error[np.searchsorted(t, start)], rel=0.05)
        assert np.sign(value) == sign


def test_decay_start_of_a_plain_exponential():
    t = np.linspace(0, 20e-6, 2001)
    start, value, tau = blocks.decay_start(t, -140e-9 * np.exp(-t / 3.4e-6), 0.0)
    assert start == pytest.approx(0.0, abs=1e-9)
    assert value == pytest.approx(-140e-9, rel=1e-3)
    assert tau == pytest.approx(3.4e-6, rel=1e-3)
    # halved time constant, same start
    assert blocks.decay_start(t, 140e-9 * np.exp(-t / 1.7e-6), 0.0)[2] == pytest.approx(1.7e-6, rel=1e-3)


def test_decay_start_refuses_what_does_not_decay():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(BlockError):
        blocks.decay_start(t, 50e-9 * np.exp(t / 5e-6), 0.0)
    with pytest.raises(BlockError):
        blocks.decay_start(t, np.full(t.size, 30e-9), 0.0)
    with pytest.raises(BlockError):
        blocks.decay_start(t, 100e-9 * np.sin(2 * np.pi * t / 3e-6), 0.0)
    with pytest.raises(BlockError):
        blocks.envelope_decay(t, np.full(t.size, 0.5e-9), 0.0)


def test_envelope_of_a_start_up_that_rings_out():
    t = np.linspace(0, 20e-6, 8001)
    for sign in (1, -1):
        # 800 nA ringing at 2 us with a 0.5 us envelope from 4 us on
        ring = sign * 800e-9 * np.exp(-np.clip(t - 4e-6, 0, None) / 0.5e-6) * np.cos(2 * np.pi * (t - 4e-6) / 2e-6)
        start, value, tau = blocks.decay_start(t, ring, 0.0)
        # the envelope falls from 800 to 10 nA in 2.19 us; the last peak above 10 nA lies within
        # half a period of that
        assert 4e-6 + 2.19e-6 - 1e-6 <= start <= 4e-6 + 2.19e-6
        assert abs(value) == pytest.approx(10e-9)
        expected = np.sign(ring[np.flatnonzero(np.abs(ring) >= 10e-9)[-1]])
        assert np.sign(value) == expected
        assert 0.5e-6 / 2 < tau < 0.5e-6 * 2
        # twice the envelope's time constant reads longer
        slower = sign * 800e-9 * np.exp(-np.clip(t - 4e-6, 0, None) / 1e-6) * np.cos(2 * np.pi * (t - 4e-6) / 2e-6)
        assert blocks.decay_start(t, slower, 0.0)[2] > 1.4 * tau
    garbled = 100e-9 * np.exp(-t / 3e-6)
    garbled[500] = np.nan
    with pytest.raises(BlockError):
        blocks.decay_start(t, garbled, 0.0)
    with pytest.raises(BlockError):
        blocks.decay_start(t, garbled, 25e-6)


def test_handover_charge_of_a_doublet():
    t = np.linspace(0, 4.2e-6, 8401)
    edge = 0.2e-6
    x = np.clip(t - edge, 0, None)
    # -25 fC in the first 20 ns, +20 fC back over 0.2 us, on a steady 1.4 nA
    kick = -25e-15 * x / 5e-9 ** 2 * np.exp(-x / 5e-9) + 20e-15 * x / 0.1e-6 ** 2 * np.exp(-x / 0.1e-6)
    charge = blocks.handover_charge(t, 1.4e-9 + kick, 1.4e-9, edge)
    assert charge == pytest.approx(-5e-15, abs=0.2e-15)
    assert blocks.handover_charge(t, 1.4e-9 - kick, 1.4e-9, edge) == pytest.approx(5e-15, abs=0.2e-15)
    # a wrong final value leaves a current that never settles
    with pytest.raises(BlockError):
        blocks.handover_charge(t, 1.4e-9 + kick, -0.6e-9, edge)
    with pytest.raises(BlockError):
        blocks.handover_charge(t, 1.4e-9 + kick, 1.4e-9, 5e-6)


def test_bias_settle_of_an_overshoot():
    t = np.linspace(0, 2.1e-6, 2101)
    x = np.clip(t - 0.1e-6, 0, None)
    slow = np.where(t > 0.1e-6, 5e-6 * (1 + 0.4 * np.exp(-x / 50e-9)) * (1 - np.exp(-x / 5e-9)), 0.0)
    fast = np.where(t > 0.1e-6, 2e-6 * (1 - np.exp(-x / 20e-9)), 0.0)
    # 5e-6 * 0.4 * exp(-x/50n) falls to 5 % at 50n * ln 8
    expected = 50e-9 * math.log(8)
    assert blocks.bias_settle_time(t, [fast, slow], 0.1e-6) == pytest.approx(expected, abs=3e-9)
    assert blocks.bias_settle_time(t, [slow, fast], 0.1e-6) == pytest.approx(expected, abs=3e-9)
    with pytest.raises(BlockError):
        blocks.bias_settle_time(t, [np.zeros(t.size)], 0.1e-6)


def test_period_means_of_a_known_wave():
    first = 3e-9
    t = np.linspace(0, first + 5 * blocks.T_REF, 20001)
    # a level that steps at each window, plus a sawtooth whose mean over a period is zero
    level = 0.01 * np.floor((t - first + 0.5e-9) / blocks.T_REF + 1)
    saw = 0.02 * (((t - first + 0.5e-9) / blocks.T_REF) % 1 - 0.5)
    means = blocks.period_means(t, level + saw, first, 5)
    assert means == pytest.approx([0.01, 0.02, 0.03, 0.04, 0.05], abs=2e-5)
    # the sample 0.5 ns before each window sees the end of the sawtooth, not its mean
    samples = [blocks.value_at(t, level + saw, first + k * blocks.T_REF - 0.51e-9) for k in range(1, 6)]
    assert samples[0] == pytest.approx(0.02, abs=1e-4)


def test_internal_nodes_of_a_subcircuit():
    text = """* cells
.subckt leaf a b
r1 a mid 1k
r2 mid b 1k
.ends leaf
.subckt top vdd vss in out
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
xc1 in gate sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xleaf gate tail leaf
c1 tail 0 1f
.ends top
"""
    assert blocks.internal_nodes(text, "top", "xdut") == ["xdut.gate", "xdut.tail"]
    with pytest.raises(BlockError):
        blocks.internal_nodes(text, "absent", "x")
    with pytest.raises(BlockError):
        blocks.internal_nodes(".subckt bare a b\nr1 a b 1k\n.ends\n", "bare", "x")


def test_feedback_sign_of_detector_and_vi():
    blocks.check_feedback({"kpd_signed": {"10": -0.14, "12": -0.12}}, {"sign": 1})
    blocks.check_feedback({"kpd_signed": {"12": 0.12}}, {"sign": -1})
    with pytest.raises(BlockError):
        blocks.check_feedback({"kpd_signed": {"10": -0.14, "12": 0.12}}, {"sign": 1})
    with pytest.raises(BlockError):
        blocks.check_feedback({"kpd_signed": {"12": -0.12}}, {"sign": -1})


def test_ring_timing_holds_its_cycles():
    step, stop, span = blocks.ring_timing(1.0e-9, 1.1e-9)
    assert step == pytest.approx(1.0e-9 / blocks.RING_STEPS_PER_CYCLE)
    assert stop - span == pytest.approx(blocks.RING_SETTLE)
    assert span / 1.1e-9 == pytest.approx(blocks.RING_CYCLES)
    # a span of RING_CYCLES of a period 16 % longer than the slowest still holds RING_EDGES crossings
    assert span / (1.16 * 1.1e-9) >= blocks.RING_EDGES


def test_running_start_is_the_ring_mode():
    levels = blocks.running_start(0.9)
    # ph0 at mid-swing, ph1 and ph3 an eighth of a period either side of a peak, ph2 at its trough
    assert levels["ph0"] == pytest.approx(0.5)
    assert levels["ph1"] == pytest.approx(0.5 + 0.45 * math.sqrt(0.5))
    assert levels["ph2"] == pytest.approx(0.05)
    assert levels["ph3"] == pytest.approx(levels["ph1"])
    for k in range(4):
        assert levels[f"ph{k}"] + levels[f"phb{k}"] == pytest.approx(1.0)
    # stages 1 to 3 invert: a rising ph0 leaves ph1 falling, so ph1 starts above mid
    assert levels["ph1"] > 0.5 > levels["ph2"]

def test_step_tables_read_back_at_their_own_band_and_ratio():
    from model import loopmodel
    grid = [1.0, 1.09, 1.18, 1.27]
    ring = {"f_hz": {"6": [450e6, 550e6, 650e6, 745e6]}, "i_a": {"6": [6.6e-4, 9.0e-4, 1.19e-3, 1.5e-3]},
            "vreg_v": {"6": [1.0, 1.09, 1.18, 1.27]}}
    detector = {"kpd_v_per_rad": {"12": 0.1143}, "tp_s": {"12": 0.838e-9}, "rd_code": 12}
    ring_table, detector_table = blocks.step_tables(grid, ring, 6, detector, 12)
    assert ring_table["bands_measured"] == [6]
    assert all(ring_table["f_hz"][str(b)] == ring["f_hz"]["6"] for b in range(blocks.BANDS))
    params = {"ring": ring_table, "detector": detector_table, "window": {"tap_mid_v": 1.15}}
    assert loopmodel.kpd(params, 12, 12) == pytest.approx(0.1143, rel=1e-12)
    assert loopmodel.window_width(params, 12) == pytest.approx(0.838e-9, rel=1e-12)
    assert loopmodel.Ring(params).vctrl_for(6, 600e6) == pytest.approx(1.135, abs=0.01)
    assert detector_table["ratios_measured"] == [12]
    assert detector["kpd_v_per_rad"] == {"12": 0.1143}
