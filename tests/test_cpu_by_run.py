import os

import pytest

from scripts import cpu_by_run

TICKS = os.sysconf("SC_CLK_TCK")


def stat_line(name, user_ticks, system_ticks):
    fields = ["S", "1", "1", "1", "0", "-1", "4194304", "100", "0", "0", "0",
              str(user_ticks), str(system_ticks), "0", "0", "20", "0", "1", "0", "12345", "1000"]
    return f"4242 ({name}) " + " ".join(fields)


def test_user_and_system_add():
    name, seconds = cpu_by_run.parse_stat(stat_line("ngspice", 3 * TICKS, TICKS))
    assert name == "ngspice"
    assert seconds == pytest.approx(4.0)


def test_name_with_brackets_and_spaces():
    name, seconds = cpu_by_run.parse_stat(stat_line("a) (b c", TICKS, 0))
    assert name == "a) (b c"
    assert seconds == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", "4242 ngspice S 1 2", "4242 (ngspice) S 1 2 3", stat_line("x", "u", 1)])
def test_garbled_stat_fails(text):
    with pytest.raises(cpu_by_run.CpuError):
        cpu_by_run.parse_stat(text)


def test_key_prefers_signoff_dir(tmp_path):
    run = tmp_path / "build" / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    key = cpu_by_run.run_key({"SIGNOFF_DIR": str(run)}, str(tmp_path), tmp_path)
    assert key == "build/spec/loop/tt"
    assert cpu_by_run.run_key({}, str(run), tmp_path) == "build/spec/loop/tt"
    assert cpu_by_run.run_key({}, "/", tmp_path) is None


def test_totals_by_run_in_either_order():
    rows = [("a", 2.0), ("b", 5.0), ("a", 3.0)]
    assert cpu_by_run.totals(rows) == {"a": 5.0, "b": 5.0}
    assert cpu_by_run.totals(rows[::-1]) == {"a": 5.0, "b": 5.0}
    with pytest.raises(cpu_by_run.CpuError):
        cpu_by_run.totals([("a", -1.0)])


def test_read_rejects_garbled_table(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("run,cpu_s\nspec/ring/tt,12.5\n")
    assert cpu_by_run.read(good) == [("spec/ring/tt", 12.5)]
    for text in ("", "name,seconds\nx,1\n", "run,cpu_s\nx,fast\n"):
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(cpu_by_run.CpuError):
            cpu_by_run.read(bad)
