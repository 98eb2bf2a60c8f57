"""Tests of the trim search and its measurement parsing"""
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim  # noqa: E402

LSB = 1.5
IDEAL_STEPS = [LSB * 2 ** bit for bit in range(5)]


def figures(trip, half, steps):
    """ngspice output as the trim deck prints it."""
    lines = [f"trip_mv = {trip}", f"half_mv = {half}"]
    lines += [f"step{bit}_mv = {steps[bit]}" for bit in range(4, -1, -1)]
    return "\n".join(lines) + "\n"


def sample(offset_mv, steps=IDEAL_STEPS):
    """Figures of a comparator whose untrimmed offset in operation is offset_mv."""
    half = steps[0] / 2
    return {"trip_mv": offset_mv - half, "half_mv": half, **{f"step{bit}_mv": steps[bit] for bit in range(5)}}


# check a known offset against the hand result
def test_known_offset_gives_known_code():
    result = trim.evaluate(sample(10.0), gain_mv_per_fc=200.0)
    assert result["code"] == 9
    assert result["offset_before_mv"] == pytest.approx(10.0)
    assert result["offset_after_mv"] == pytest.approx(0.5)
    assert result["residual_fc"] == pytest.approx(0.0025)
    assert result["trim_pass"] == 1


# check that the code moves the right way for either sign
def test_sign_of_offset_sets_direction():
    assert trim.evaluate(sample(-10.0), 200.0)["code"] > trim.MID_CODE
    assert trim.evaluate(sample(10.0), 200.0)["code"] < trim.MID_CODE


# check that the residual is centred within half an LSB
def test_residual_is_centred():
    signed = []
    for offset in [x * 0.05 for x in range(-400, 401)]:
        values = sample(offset)
        code = trim.search(values["trip_mv"], IDEAL_STEPS)
        signed.append(trim.trip_at(code, values["trip_mv"], IDEAL_STEPS) + values["half_mv"])
    assert max(abs(value) for value in signed) <= LSB / 2 + 1e-9
    assert min(signed) < -0.4 * LSB and max(signed) > 0.4 * LSB


# check that a residual above the limit fails
def test_large_residual_fails():
    result = trim.evaluate(sample(40.0), 200.0)
    assert result["code"] == 0
    assert result["residual_fc"] > trim.LIMIT_FC
    assert result["trim_pass"] == 0


# check the search with an MSB too large and too small
@pytest.mark.parametrize("msb", [27.0, 21.0])
def test_unequal_steps_bracket_zero(msb):
    steps = IDEAL_STEPS[:4] + [msb]
    for offset in (-12.0, -3.3, 0.2, 4.1, 12.0):
        values = sample(offset, steps)
        code = trim.search(values["trip_mv"], steps)
        below = trim.trip_at(code, values["trip_mv"], steps)
        assert below < 0 or code == 0
        if code < 31:
            higher = [trim.trip_at(other, values["trip_mv"], steps) for other in range(code + 1, 32)]
            assert any(value >= 0 for value in higher)


# check that the gain scales the residual
def test_gain_refers_residual_to_input():
    low = trim.evaluate(sample(10.0), 170.0)["residual_fc"]
    high = trim.evaluate(sample(10.0), 230.0)["residual_fc"]
    assert low == pytest.approx(0.5 / 170.0)
    assert high == pytest.approx(0.5 / 230.0)


# check parsing of good, missing and garbled output
def test_parse_reads_every_figure():
    values = trim.parse(figures(3.25, 0.75, IDEAL_STEPS))
    assert values["trip_mv"] == 3.25
    assert values["step4_mv"] == 24.0


@pytest.mark.parametrize("text", [
    figures(3.25, 0.75, IDEAL_STEPS).replace("step2_mv = 6.0\n", ""),
    figures(3.25, 0.75, IDEAL_STEPS).replace("trip_mv = 3.25", "trip_mv = 3.2.5"),
    figures(3.25, 0.75, IDEAL_STEPS).replace("half_mv = 0.75", "half_mv = nan"),
    figures(3.25, 0.75, IDEAL_STEPS).replace("half_mv = 0.75", "half_mv = "),
    figures(3.25, 0.75, IDEAL_STEPS) + "step0_mv = 1.5\n",
    "",
])
def test_parse_rejects_bad_output(text):
    with pytest.raises(trim.MeasurementError):
        trim.parse(text)


def fake_simulator(folder, body, code=0):
    """An ngspice stand-in on PATH that prints body and exits with code."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{body}END\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("body, code", [
    (figures(3.25, 0.75, IDEAL_STEPS).replace("step0_mv = 1.5\n", ""), 0),
    ("step4_mv = garbage\n", 0),
    (figures(3.25, 0.75, IDEAL_STEPS), 1),
    (figures(3.25, 0.75, IDEAL_STEPS) + "Error: measure failed\n", 0),
])
def test_command_fails_on_bad_simulation(tmp_path, monkeypatch, capsys, body, code):
    (tmp_path / "bin").mkdir()
    binaries = fake_simulator(tmp_path / "bin", body, code)
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setattr(sys, "argv", ["trim.py"])
    assert trim.main() != 0
    assert "trim_pass" not in capsys.readouterr().out


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "bin").mkdir()
    binaries = fake_simulator(tmp_path / "bin", figures(9.25, 0.75, IDEAL_STEPS))
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setattr(sys, "argv", ["trim.py"])
    assert trim.main() == 0
    out = capsys.readouterr().out
    assert "trim_code = 9" in out
    assert "offset_signed_mv = 10" in out
    assert "offset_after_mv = 0.5" in out
    assert "trim_pass = 1" in out


def test_command_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sys, "argv", ["trim.py"])
    assert trim.main() != 0


# refuse to fall back on a default supply or folder
@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_command_fails_without_supply_or_folder(tmp_path, monkeypatch, capsys, missing):
    (tmp_path / "bin").mkdir()
    binaries = fake_simulator(tmp_path / "bin", figures(9.25, 0.75, IDEAL_STEPS))
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice")), ("SIGNOFF_VDD", "1.62")]:
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    monkeypatch.setattr(sys, "argv", ["trim.py"])
    assert trim.main() != 0
    captured = capsys.readouterr()
    assert missing in captured.err
    assert "trim_pass" not in captured.out


# keep the sign of the untrimmed offset for its three-sigma row
@pytest.mark.parametrize("offset", [-7.5, 7.5])
def test_signed_offset_keeps_sign(offset):
    result = trim.evaluate(sample(offset), 200.0)
    assert result["offset_signed_mv"] == pytest.approx(offset)
    assert result["offset_before_mv"] == pytest.approx(abs(offset))
