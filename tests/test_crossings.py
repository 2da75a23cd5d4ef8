import pytest

from scripts import crossings

LIMITS = """
kind = "models"
[[spec]]
name = "range_low"
figure = "ring.f_low_mhz"
max = 500
[[spec]]
name = "range_high"
figure = "ring.f_high_mhz"
min = 700
"""


def test_locked_row_by_name():
    assert crossings.locked_row("range_high", LIMITS)["min"] == 700
    assert crossings.locked_row("range_low", LIMITS)["max"] == 500
    with pytest.raises(KeyError):
        crossings.locked_row("range_mid", LIMITS)


def test_the_locked_range_high_is_the_one_judged():
    row = crossings.locked_row("range_high")
    assert row["figure"] == "ring.f_high_mhz" and row["min"] == 700


def test_judge_against_min_and_max():
    high, low = crossings.locked_row("range_high", LIMITS), crossings.locked_row("range_low", LIMITS)
    assert crossings.judge(high, {"f_high_mhz": [725.2]}) == (725.2, True)
    assert crossings.judge(high, {"f_high_mhz": [699.9]}) == (699.9, False)
    assert crossings.judge(low, {"f_low_mhz": [457.0]}) == (457.0, True)
    assert crossings.judge(low, {"f_low_mhz": [500.1]}) == (500.1, False)


def test_judge_takes_the_last_value_printed():
    row = crossings.locked_row("range_high", LIMITS)
    assert crossings.judge(row, {"f_high_mhz": [650.0, 720.0]}) == (720.0, True)
    assert crossings.judge(row, {"f_high_mhz": [720.0, 650.0]}) == (650.0, False)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    row = crossings.locked_row("range_high", LIMITS)
    assert crossings.judge(row, None) == (None, False)
    assert crossings.judge(row, {"f_low_mhz": [457.0]}) == (None, False)
    log = tmp_path / "run.log"
    log.write_text("f_low_mhz = 4.57e+02\nf_high_mhz = 7.2525e+02\n")
    assert crossings.judge(row, crossings.figures(log)) == (725.25, True)
    log.write_text("f_low_mhz = 4.57e+02\nf_high_mhz = 7.25x+02\n")
    assert crossings.judge(row, crossings.figures(log)) == (None, False)
