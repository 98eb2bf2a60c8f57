"""Tests of the passive-corner gain bench"""
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import capgain  # noqa: E402
from spicerun import MeasurementError, figures  # noqa: E402

TYPICAL = """.include kit/continuous/parameters_fet_tt.spice
.include kit/continuous/parameters_res_nom.spice
.include kit/continuous/parameters_cap_nom.spice
.include kit/rescap/res_typical__cap_typical.spice
.temp 27
"""


# swap both passives to one side
@pytest.mark.parametrize("side", ["high", "low"])
def test_swap_names_one_side(side):
    header = capgain.passive_corner(TYPICAL, side)
    assert f"parameters_res_{side}" in header and f"parameters_cap_{side}" in header
    assert f"res_{side}__cap_{side}.spice" in header
    assert "_nom" not in header and "typical" not in header
    assert "parameters_fet_tt" in header


# refuse a header of another transistor corner
def test_swap_refuses_slow_header():
    with pytest.raises(MeasurementError):
        capgain.passive_corner(TYPICAL.replace("fet_tt", "fet_ss"), "high")


# refuse a header whose passives are already swapped
def test_swap_refuses_missing_passive():
    with pytest.raises(MeasurementError):
        capgain.passive_corner(TYPICAL.replace("res_typical__cap_typical", "res_high__cap_high"), "low")


# drop the cell files and title, keep the rest
def test_deck_body_reads_given_netlist():
    text = "title\n.include $ROOT/spice/csa.spice\nvdd vdd 0 {vdd}\n.include $ROOT/bench/extra.spi\n.end\n"
    body = capgain.deck_body(text, "/tmp/cells.spice")
    assert body.startswith(".include /tmp/cells.spice\n")
    assert "spice/csa.spice" not in body and "title" not in body
    assert "vdd vdd 0 {vdd}" in body
    assert f"{capgain.ROOT}/bench/extra.spi" in body


# read a figure, and fail on a missing, repeated or garbled one
def test_figures_known_value():
    assert figures("x\npeak_mv_per_fc = 181.5\n", ["peak_mv_per_fc"]) == {"peak_mv_per_fc": 181.5}


@pytest.mark.parametrize("text", ["", "peak_mv_per_fc = 1\npeak_mv_per_fc = 2\n", "peak_mv_per_fc = abc\n",
                                  "peak_mv_per_fc = nan\n", "peak_mv_per_fc = 1e9\n"])
def test_figures_bad_output_fails(text):
    with pytest.raises(MeasurementError):
        figures(text, ["peak_mv_per_fc"])


def fake_simulator(folder, body, code=0):
    """An ngspice stand-in on PATH that prints body and exits with code."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{body}END\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def bench_environment(tmp_path, monkeypatch, body, code=0, header=TYPICAL):
    """Point the command at a fake simulator and a header in tmp_path."""
    (tmp_path / "bin").mkdir()
    binaries = fake_simulator(tmp_path / "bin", body, code)
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))


# print both gains from a good simulation
def test_command_prints_both_gains(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, "peak_mv_per_fc = 201.5\n")
    assert capgain.main() == 0
    out = capsys.readouterr().out
    assert "gain_cap_high_mv_per_fc = 201.5" in out
    assert "gain_cap_low_mv_per_fc = 201.5" in out


# fail, printing no gain, on every bad simulation or header
@pytest.mark.parametrize("body, code, header", [
    ("peak_mv_per_fc = 201.5\n", 1, TYPICAL),
    ("no figure here\n", 0, TYPICAL),
    ("peak_mv_per_fc = 201.5\nTimestep too small\n", 0, TYPICAL),
    ("peak_mv_per_fc = 201.5\n", 0, TYPICAL.replace("fet_tt", "fet_ff")),
])
def test_command_fails_on_bad_run(tmp_path, monkeypatch, capsys, body, code, header):
    bench_environment(tmp_path, monkeypatch, body, code, header)
    assert capgain.main() != 0
    captured = capsys.readouterr()
    assert "gain_cap_" not in captured.out
    assert captured.err.startswith("capgain: ")


# refuse to fall back on a default folder or header
@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_command_fails_without_environment(tmp_path, monkeypatch, capsys, missing):
    bench_environment(tmp_path, monkeypatch, "peak_mv_per_fc = 201.5\n")
    monkeypatch.delenv(missing)
    assert capgain.main() != 0
    assert missing in capsys.readouterr().err
