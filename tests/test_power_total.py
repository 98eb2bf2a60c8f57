"""Tests of the power bench's sum of transistors and logic"""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import power_total  # noqa: E402

REPORT_HEAD = "Annotated 308 pin activities.\nvcd           308\nunannotated     0\n"
TOTAL = "Total                1.000000e-05 3.000000e-06 4.000000e-10 2.500000e-05 100.0%\n"


def flow_tree(root, report):
    """Logic sources older than the power report of the routed netlist."""
    for source in power_total.SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text("source\n")
        os.utime(root / source, (1e9, 1e9))
    (root / power_total.REPORT).parent.mkdir(parents=True, exist_ok=True)
    (root / power_total.REPORT).write_text(report)


def run(root, monkeypatch, capsys, transistor_line="transistor_mw = 0.188\n"):
    (root / "run").mkdir()
    (root / "run/run.log").write_text("supply = 1.8\n" + transistor_line)
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_DIR", str(root / "run"))
    power_total.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


# take the total column in watts and add it in milliwatts
def test_known_sum(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path, REPORT_HEAD + TOTAL)
    figures = run(tmp_path, monkeypatch, capsys)
    assert float(figures["logic_mw"]) == pytest.approx(0.025)
    assert float(figures["power_mw"]) == pytest.approx(0.213)


# fail on a missing, garbled, partly annotated or stale report
def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path, REPORT_HEAD + TOTAL)
    (tmp_path / power_total.REPORT).unlink()
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("report", [REPORT_HEAD, REPORT_HEAD + TOTAL.replace("2.500000e-05", "n/a"),
                                    REPORT_HEAD.replace("unannotated     0", "unannotated    12") + TOTAL,
                                    TOTAL])
def test_bad_report_fails(tmp_path, monkeypatch, capsys, report):
    flow_tree(tmp_path, report)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


def test_stale_report_fails(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path, REPORT_HEAD + TOTAL)
    os.utime(tmp_path / power_total.REPORT, (1e8, 1e8))
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys)


# fail when the deck's transistor figure is missing
def test_missing_transistor_figure_fails(tmp_path, monkeypatch, capsys):
    flow_tree(tmp_path, REPORT_HEAD + TOTAL)
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, capsys, transistor_line="")
