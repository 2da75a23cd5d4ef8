from pathlib import Path

import numpy as np
import pytest

from scripts import ngshared

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return ngshared.Ngspice(tmp_path_factory.mktemp("ngshared") / "ngspice.log")


def test_pause_and_resume_keep_one_run(spice):
    spice.load(CASES / "rc_step.sp")
    spice.transient(0.1e-9, 10e-9, ["v(b)"], pause=4e-9)
    assert 4e-9 <= spice.now() < 4.2e-9
    spice.resume(["v(b)"], stop=10e-9)
    t, b = spice.vector("time"), spice.vector("v(b)")
    assert t[0] == 0 and t[-1] == pytest.approx(10e-9)
    # tau = 1 ns, step at 1 ns
    assert np.interp(2e-9, t, b) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(9e-9, t, b) == pytest.approx(1, abs=0.001)


def test_alter_between_runs(spice):
    spice.load(CASES / "rc_step.sp")
    spice.command("alter @v1[pulse] = [ 0 2 1e-09 1e-12 1e-12 1e-07 2e-07 ]")
    spice.transient(0.1e-9, 10e-9, ["v(b)"])
    assert spice.vector("v(b)")[-1] == pytest.approx(2, abs=0.002)


def test_errors_raise(spice):
    with pytest.raises(ngshared.SpiceError):
        spice.command("alter @vmissing[dc] = 1")
    with pytest.raises(ngshared.SpiceError):
        spice.vector("v(nowhere)")


def test_broken_deck_raises(spice):
    with pytest.raises(ngshared.SpiceError):
        spice.load(CASES / "rc_broken.sp")
        spice.transient(0.1e-9, 1e-9, ["v(b)"])


def test_fatal_lines():
    assert ngshared.fatal_line("stderr Error: no such vector v(x)")
    assert ngshared.fatal_line("stderr doAnalyses: TRAN:  Timestep too small")
    assert not ngshared.fatal_line("stderr Warning: Eta0 = -8.67e-19 is negative.")
    assert not ngshared.fatal_line("stdout error is only reported on stderr")
