import numpy as np
import pytest

from scripts import loop_bench, measure


class FakeRing:
    """Ring whose frequency falls with the band; the search sees it through pauses only."""

    def __init__(self, table):
        self.table = table
        self.band = None
        self.time = 0.0
        self.visited = []

    def transient(self, step, stop, saves, pause=None):
        self.time = pause

    def resume(self, saves, pause=None, stop=None):
        assert pause is not None and pause < stop
        self.time = pause

    def now(self):
        return self.time


@pytest.fixture
def ring(monkeypatch):
    def make(table):
        fake = FakeRing(table)
        monkeypatch.setattr(loop_bench, "SPICE", fake)
        monkeypatch.setattr(loop_bench, "set_band", lambda band: setattr(fake, "band", band))

        def measure(t_start, t_stop):
            assert t_stop - t_start == pytest.approx(loop_bench.BAND_WINDOW)
            assert t_stop == fake.time
            fake.visited.append(fake.band)
            return fake.table[fake.band], 0.9

        monkeypatch.setattr(loop_bench, "ring_measure", measure)
        return fake
    return make


def bands(first, step):
    return {band: first - step * band for band in range(16)}


@pytest.mark.parametrize("first, step, chosen", [
    (847e6, 15e6, 15),   # ff-like, lowest band nearest
    (855e6, 40e6, 6),    # 615 against 575: the faster band is nearer
    (870e6, 40e6, 7),    # 630 against 590: the slower band is nearer
    (1300e6, 40e6, 15),  # every band fast
    (590e6, 20e6, 0),    # every band slow
])
def test_band_search_picks_the_nearer_band(ring, first, step, chosen):
    fake = ring(bands(first, step))
    band, (frequency, _) = loop_bench.choose_band()
    nearest = min(range(16), key=lambda b: abs(fake.table[b] - loop_bench.F_TARGET))
    assert band == nearest == chosen
    assert frequency == fake.table[band]
    assert len(fake.visited) == len(set(fake.visited)) <= 5


def test_band_search_measures_each_band_after_its_change(ring):
    fake = ring(bands(760e6, 25e6))
    loop_bench.choose_band()
    assert fake.visited[0] == 7
    assert fake.visited[:2] == [7, 3]


def ten_cycle_signals(step_ps=-417.0, tau=80e-9, vctrl_step=-4e-3, drop=None, lock=0.8e-9):
    """Edges and vctrl of a loop corrected from a reference step: eight reference edges in lock,
    the step at 12 ns after the last, then the error decaying with tau."""
    period = 1 / loop_bench.F_TARGET
    refs = 10e-9 + np.arange(20) / loop_bench.F_REF
    switch = refs[7] + 12e-9
    refs[8:] += 0.25 * period
    out = []
    for k, ref in enumerate(refs[:-1]):
        error = 0.0 if k < 8 else step_ps * 1e-12 * np.exp(-(ref - refs[8]) / tau)
        first = ref + lock + error
        out += [first + j * period for j in range(loop_bench.N_RATIO)]
    out = np.array(out)
    out = out[out < refs[-1]]
    if drop is not None:
        out = np.delete(out, drop)
    t = np.linspace(0.0, refs[-1], 20001)
    vctrl = 0.94 + np.where(t > refs[8], vctrl_step * np.exp(-(t - refs[8]) / (3 * tau)), 0.0)
    return t, vctrl, out, refs, switch


def test_ten_cycles_right_count_and_sign():
    t, vctrl, out, refs, switch = ten_cycle_signals()
    right, lock = loop_bench.ten_cycle_checks(t, vctrl, out, refs, switch, 1.3e9)
    assert right
    assert lock == pytest.approx(0.8e-9, abs=1e-15)


def test_ten_cycles_count_with_the_locked_edge_near_the_reference(capsys):
    # the returning edge crosses the reference edge: 11 there, 12 from the locked edge's half period
    t, vctrl, out, refs, switch = ten_cycle_signals(lock=0.1e-9)
    right, lock = loop_bench.ten_cycle_checks(t, vctrl, out, refs, switch, 1.3e9)
    assert right
    assert lock == pytest.approx(0.1e-9, abs=1e-15)
    at_edges = capsys.readouterr().out.split("counted from the reference edges")[1].split()[:10]
    assert sorted(at_edges) == ["11"] + ["12"] * 9


@pytest.mark.parametrize("change", [
    dict(drop=150),                # a missing clk_out edge in the third cycle
    dict(tau=-80e-9),              # the error grows
    dict(vctrl_step=+4e-3),        # vctrl goes the wrong way
    dict(step_ps=+417.0),          # late edge with vctrl falling: wrong sign
    dict(drop=150, lock=0.1e-9),   # a missing edge with the locked edge near the reference
])
def test_ten_cycles_wrong_count_or_sign(change):
    t, vctrl, out, refs, switch = ten_cycle_signals(**change)
    right, _ = loop_bench.ten_cycle_checks(t, vctrl, out, refs, switch, 1.3e9)
    assert not right


def test_ten_cycles_wrong_kvco_sign_and_swapped_edges():
    t, vctrl, out, refs, switch = ten_cycle_signals()
    assert not loop_bench.ten_cycle_checks(t, vctrl, out, refs, switch, -1.3e9)[0]
    swapped = out.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(measure.MeasureError):
        loop_bench.ten_cycle_checks(t, vctrl, swapped, refs, switch, 1.3e9)


def test_ten_cycles_missing_or_garbled_input():
    t, vctrl, out, refs, switch = ten_cycle_signals()
    with pytest.raises(measure.MeasureError):
        loop_bench.ten_cycle_checks(t, vctrl, out, refs[:15], switch, 1.3e9)
    with pytest.raises(measure.MeasureError):
        loop_bench.ten_cycle_checks(t, vctrl, out[out < refs[12]], refs, switch, 1.3e9)
    garbled = vctrl.copy()
    garbled[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_bench.ten_cycle_checks(t, garbled, out, refs, switch, 1.3e9)
    with pytest.raises(measure.MeasureError):
        loop_bench.ten_cycle_checks(t, vctrl, np.array([]), refs, switch, 1.3e9)


def test_settling_top_drops_the_ring_and_divider():
    lines = loop_bench.settle_subckt()
    text = "\n".join(lines)
    assert lines[0].startswith(".subckt cspll_settle ")
    assert lines[-1] == ".ends cspll_settle"
    header_end = next(k for k in range(1, len(lines)) if not lines[k].startswith("+"))
    assert lines[header_end - 1] == "+ live run"
    for word in loop_bench.SETTLE_DROPPED:
        assert not any(line.split()[:1] == [word] for line in lines)
    for kept in ("xbias", "xpulse", "xcspd", "xvi", "xlpf", "xwin", "xrc", "nstage", "cw_ph1"):
        assert any(line.split()[:1] == [kept] for line in lines), kept
    assert "rstage_p stage_p ph1 2k" in text and "rstage_n stage_n phb1 2k" in text


def test_settling_top_fails_when_the_top_changes(monkeypatch, tmp_path):
    top = tmp_path / "circuits"
    top.mkdir()
    text = (loop_bench.ROOT / "circuits" / "cspll.sp").read_text()
    (top / "cspll.sp").write_text(text.replace("xldo ", "xreg "))
    monkeypatch.setattr(loop_bench, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        loop_bench.settle_subckt()


def test_live_span_leads_each_window():
    period = 1 / loop_bench.F_REF
    fields = [float(x) for x in loop_bench.live_source(10.4e-9, (0.7e-9, 1.7e-9)).split()]
    low, high, start, rise, fall, width, repeat = fields
    assert (low, high, repeat) == (0, 1, pytest.approx(period))
    assert start == pytest.approx(10.4e-9 + 0.7e-9 - loop_bench.LIVE_LEAD, rel=1e-4)
    assert width == pytest.approx(1.0e-9 + loop_bench.LIVE_LEAD + loop_bench.LIVE_TRAIL, rel=1e-4)
    # a span that would start before zero starts one reference period later
    early = [float(x) for x in loop_bench.live_source(1e-9, (0.7e-9, 1.7e-9)).split()]
    assert early[2] == pytest.approx(1e-9 + 0.7e-9 - loop_bench.LIVE_LEAD + period, rel=1e-4)
