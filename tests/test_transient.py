# ============================================================================
# test_transient.py   ngspice runs of the command benches
# ============================================================================

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import transient
from measure.data import MeasureError

RUSAGE = """\
Total iterations = 33458
Transient iterations = 28789
Circuit Equations = 1678
Transient timepoints = 8504
Accepted timepoints = 7308
Rejected timepoints = 1211
Total analysis time (seconds) = 66.4346
Transient iterations for the last time point = 0
"""

FALLBACK = """\
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xtop.xmod.xbias.nc

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


# ----------------------------------------------------------------------------
# rusage
# ----------------------------------------------------------------------------

def test_rusage_counts():
    assert transient.rusage(RUSAGE, "test") == {"iterations": 28789, "accepted": 7308, "rejected": 1211}


@pytest.mark.parametrize("text, match", [
    (RUSAGE.replace("Transient iterations = 28789\n", ""), "0 lines of 'Transient iterations'"),
    (RUSAGE + "Accepted timepoints = 12\n", "2 lines of 'Accepted timepoints'"),
    (RUSAGE.replace("= 1211", "= 1.2e3"), "not a count"),
    (RUSAGE.replace("= 28789", "="), "not a count"),
    ("", "0 lines"),
])
def test_rusage_missing_or_garbled(text, match):
    with pytest.raises(MeasureError, match=match):
        transient.rusage(text, "test")


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def test_operating_point_clean():
    assert transient.operating_point_failure(RUSAGE + "Note: Simulation executed from .control section\n") is None


@pytest.mark.parametrize("line, reason", [
    ("Warning: singular matrix:  check node xtop.xmod.xbias.nc", "singular matrix"),
    ("Warning: Singular Matrix:  check node 12", "singular matrix"),
    ("Note: Transient op started", "transient operating point"),
])
def test_operating_point_failures(line, reason):
    assert reason in transient.operating_point_failure(RUSAGE + line + "\n")


# ----------------------------------------------------------------------------
# Runs through a stand-in for ngspice
# ----------------------------------------------------------------------------

def fake_ngspice(folder, monkeypatch, stdout, stderr="", code=0):
    tools = folder / "tools"
    tools.mkdir()
    (tools / "out.txt").write_text(stdout)
    (tools / "err.txt").write_text(stderr)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {tools / 'out.txt'}\ncat {tools / 'err.txt'} >&2\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_simulate_returns_the_output_and_keeps_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, RUSAGE)
    assert transient.simulate(tmp_path, "run", "* deck\n.end\n") == RUSAGE
    assert (tmp_path / "run.sp").read_text() == "* deck\n.end\n"
    assert (tmp_path / "run.log").read_text() == RUSAGE


@pytest.mark.parametrize("stdout, stderr, match", [
    (RUSAGE, FALLBACK, "singular matrix"),
    (RUSAGE, "Note: Transient op started\nNote: Transient op finished successfully\n",
     "transient operating point"),
])
def test_simulate_fails_on_the_operating_point_and_names_the_log(tmp_path, monkeypatch, stdout, stderr, match):
    fake_ngspice(tmp_path, monkeypatch, stdout, stderr)
    with pytest.raises(MeasureError, match=match) as error:
        transient.simulate(tmp_path, "search", "* deck\n.end\n")
    assert str(tmp_path / "search.log") in str(error.value)


@pytest.mark.parametrize("stderr, code", [("", 1), ("Error: no such vector clk\n", 0),
                                          ("doAnalyses: TRAN:  Timestep too small\n", 0)])
def test_simulate_fails_when_ngspice_fails(tmp_path, monkeypatch, stderr, code):
    fake_ngspice(tmp_path, monkeypatch, RUSAGE, stderr, code)
    with pytest.raises(MeasureError, match="ngspice failed"):
        transient.simulate(tmp_path, "run", "* deck\n.end\n")


def test_simulate_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        transient.simulate(tmp_path, "run", "* deck\n.end\n")
