"""Tests of the ngspice runner of the command benches"""
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from spicerun import MeasurementError, run  # noqa: E402


def fake_simulator(folder, body, code=0):
    """An ngspice stand-in on PATH that prints body and exits with code."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{body}END\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """Install a fake ngspice that prints what the test gives it."""
    binaries = tmp_path / "bin"
    binaries.mkdir()
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    return lambda body, code=0: fake_simulator(binaries, body, code)


# return the output of a clean run and keep its deck and log
def test_clean_run_returns_output(tmp_path, simulator):
    simulator("x = 1\n")
    output = run(tmp_path, "deck", "* title\n.end\n", "test")
    assert "x = 1" in output
    assert (tmp_path / "deck.sp").read_text() == "* title\n.end\n"
    assert "x = 1" in (tmp_path / "deck.log").read_text()


# fail on every sign of an operating point or transient that did not converge
@pytest.mark.parametrize("message", [
    "Warning: source stepping failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "Note: iteration limit reached",
])
def test_non_convergence_fails(tmp_path, simulator, message):
    simulator(f"x = 1\n{message}\n")
    with pytest.raises(MeasurementError, match="did not converge"):
        run(tmp_path, "deck", "* title\n.end\n", "test")


# fail on an error line or a non-zero exit
@pytest.mark.parametrize("body, code", [("Error: no such vector\n", 0), ("x = 1\n", 1)])
def test_error_or_exit_code_fails(tmp_path, simulator, body, code):
    simulator(body, code)
    with pytest.raises(MeasurementError):
        run(tmp_path, "deck", "* title\n.end\n", "test")
