import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import acquisition  # noqa: E402
from acquisition import BenchError  # noqa: E402

# captures of run A at tt (23 ring cycles a reference period), edges 4 to 8 of each ratio
N10 = [34, 57, 6, 51, 26]
N14 = [46, 5, 58, 33, 22]


def test_known_captures_count_exactly():
    assert acquisition.count_error(N10, 10, 23) == 0
    assert acquisition.count_error(N14, 14, 23) == 0


def test_one_cycle_short_and_long():
    # edge pair 34 -> 57 is 23 cycles; with 22 or 24 expected each is off by one
    assert acquisition.count_error(N10, 10, 22) == 1
    assert acquisition.count_error(N10, 10, 24) == 1


def test_alternating_miscount_found_in_either_order():
    # positions 38 -> 21 is 23 cycles; swapping a gray bit moves one capture by 10
    swapped = [34, 57 ^ 16, 6, 51, 26]
    assert acquisition.count_error(swapped, 10, 23) == 10
    assert acquisition.count_error(list(reversed(swapped)), 10, 40 - 23) == 10


def test_gray_order_sets_the_position():
    # 00, 01, 11, 10 step by N; a decoder that took binary order would see 2N for 01 -> 11
    states = [16 * gray + 10 for gray in (0, 1, 3, 2)]
    assert acquisition.count_error(states, 10, 10) == 0


def test_illegal_counter_state_is_a_miscount():
    assert acquisition.count_error([34, 57, 0, 51], 10, 23) == acquisition.MISCOUNT
    assert acquisition.count_error([34, 57, 11, 51], 10, 23) == acquisition.MISCOUNT


def test_single_capture_fails():
    with pytest.raises(BenchError):
        acquisition.count_error([34], 10, 23)


def capture_log(skip=None, extra=""):
    lines = []
    for ratio, states in ((10, [40] + N10), (14, [41] + N14)):
        for edge, state in zip(acquisition.EDGES, states):
            if (ratio, edge) != skip:
                lines.append(f"capture n {ratio} edge {edge} state {state}")
    return "\n".join(lines) + "\n" + extra


def test_captures_in_edge_order():
    found = acquisition.captures(capture_log())
    assert found[10] == [40] + N10
    assert found[14] == [41] + N14


def test_missing_capture_fails():
    with pytest.raises(BenchError, match="N = 14"):
        acquisition.captures(capture_log(skip=(14, 6)))


def test_garbled_or_stray_capture_fails():
    with pytest.raises(BenchError):
        acquisition.captures(capture_log(extra="capture n 10 edge 5 state x1\n"))
    with pytest.raises(BenchError):
        acquisition.captures(capture_log(extra="capture n 12 edge 5 state 3\n"))
    with pytest.raises(BenchError):
        acquisition.captures(capture_log(extra="capture n 10 edge 5 state 64\n"))


def test_figures_take_print_lines_only():
    text = "\n".join([
        "const.i_leak_hi_pa = -2.16e+00",
        "op2.leak_pa = 1.036e+01",
        "r_first             =  2.57e-08",
        "vreg_top            =  1.24e+00 from=  2.5e-08 to=  4e-08",
        "settle_us = 3.0e-01",
        "settle_us = 2.3e-01",
    ])
    assert acquisition.figures(text) == {"i_leak_hi_pa": -2.16, "leak_pa": 10.36, "settle_us": 0.23}


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        acquisition.figures("rc_count = forty\n")
    with pytest.raises(BenchError):
        acquisition.figures("leak_pa = nan\n")


def test_failed_measure_is_trouble():
    assert acquisition.trouble("Error: measure  s_lo  when(WHEN) : out of interval\n")
    assert acquisition.trouble(" meas tran s_lo when e_lo=1m fall=last failed!\n")
    assert acquisition.trouble("rc_count = 4.1e+01\nNote: Simulation executed\n") is None


def test_required_names_the_missing_figure():
    with pytest.raises(BenchError, match="settle_us"):
        acquisition.required({"leak_pa": 1.0}, ("leak_pa", "settle_us"), "the preset run")


def test_count_params_from_the_ring_run():
    params, cycles = acquisition.count_params(
        {"cycles_true": 23.0, "f_count_mhz": 1150.0, "vreg_top": 1.246, "f_ring_max_mhz": 1127.6})
    assert cycles == 23
    assert params == {"fsrc": 1.15e9, "swing": 1.246}
    with pytest.raises(BenchError):
        acquisition.count_params({"cycles_true": 23.5, "f_count_mhz": 1175.0, "vreg_top": 1.2})
    with pytest.raises(BenchError):
        acquisition.count_params({"cycles_true": 23.0, "f_count_mhz": 1100.0, "vreg_top": 1.2})


def test_deck_text_puts_the_corner_before_the_fragment(tmp_path):
    fragment = tmp_path / "part.sp"
    fragment.write_text("part: title\nvdd vdd 0 {vdd}\n.end\n")
    text = acquisition.deck_text(fragment, "/h/header.spice", "/h/cells.spice", {"vc": 0.96914})
    assert text.splitlines()[:5] == ["part: title", ".include /h/header.spice",
                                     ".include /h/cells.spice", ".param vc=0.96914", "vdd vdd 0 {vdd}"]
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(BenchError):
        acquisition.deck_text(empty, "h", "n", {})


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def test_runner_fails_on_exit_status_and_on_errors(tmp_path, monkeypatch):
    fragment = tmp_path / "part.sp"
    fragment.write_text("part: title\n.end\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    runner = acquisition.Runner(tmp_path / "work", "h", "n")

    fake_ngspice(tmp_path, "echo 'rc_count = 4.1e+01'\n")
    found, _ = runner.run("good", fragment)
    assert found == {"rc_count": 41.0}

    fake_ngspice(tmp_path, "echo 'rc_count = 4.1e+01'\nexit 1\n")
    with pytest.raises(BenchError, match="exit status 1"):
        runner.run("crash", fragment)

    fake_ngspice(tmp_path, "echo 'Error: measure  t_done  when(WHEN) : out of interval'\n")
    with pytest.raises(BenchError, match="t_done"):
        runner.run("measure", fragment)


def test_main_needs_the_corner_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        acquisition.main()
