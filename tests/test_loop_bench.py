import pytest

from scripts import loop_bench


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
