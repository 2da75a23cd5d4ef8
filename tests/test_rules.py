import pytest

from model import rules


def test_rc_count_rounds_up():
    assert rules.rc_count(0.815e-6) == 41
    assert rules.rc_count(0.8e-6) == 40
    assert rules.rc_count(0.8001e-6) == 41
    assert rules.rc_count(40e-9) == 2
    assert rules.rc_count(40.5e-9) == 3


def test_rc_count_rejects_garbage():
    with pytest.raises(ValueError):
        rules.rc_count(0.0)
    with pytest.raises(ValueError):
        rules.rc_count(float("nan"))


def test_cs_codes_at_the_corners():
    assert rules.cs_from_count(41) == 3
    assert rules.cs_from_count(55) == 1
    assert rules.cs_from_count(31) == 6
    assert rules.cs_from_count(28) == 7
    assert rules.cs_from_count(29) == 6
    assert rules.cs_from_count(59) == 0
    assert [rules.cs_from_count(c) for c in (24, 28, 29, 31, 34, 38, 43, 49, 58, 59, 66)] == \
        [7, 7, 6, 6, 5, 4, 3, 2, 1, 0, 0]


def test_cs_code_follows_the_multiplier():
    # m = 40.75/count and cs = round((m - 0.64)/0.12) away from the code edges
    for count in (26, 30, 33, 36, 41, 46, 53, 62):
        assert rules.cs_from_count(count) == min(7, max(0, round((40.75 / count - 0.64) / 0.12)))


def test_ten_megahertz_reference_is_out_of_range():
    assert not rules.rc_count_valid(rules.rc_count(0.815e-6, 10e6))
    assert rules.rc_count_valid(41)
    assert not rules.rc_count_valid(67)


def test_rd_code_from_trim_counts():
    # 1000 MHz/V over 120 mV and 128 reference cycles is 307.2 counts, code 12 at N = 12
    assert rules.rd_from_counts(1000, 1307, 12) == 12
    # twice the gain halves R_D: (12 + 20)/2 - 20 = -4, clipped at 0
    assert rules.rd_from_counts(1000, 1614, 12) == 0
    assert rules.rd_from_counts(1000, 1307, 14) == 17
    with pytest.raises(ValueError):
        rules.rd_from_counts(1307, 1000, 12)


def test_rd_rescale_keeps_the_product():
    assert rules.rd_rescaled(12, 200, 200) == 12
    assert rules.rd_rescaled(12, 200, 220) == 9
    assert rules.rd_rescaled(12, 220, 200) == 15
