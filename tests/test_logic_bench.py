"""Tests of the logic bench script's summary parsing and failure paths"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_bench  # noqa: E402

BENCH_LINE = "cal_tb: 340 cases, 21920 checks, {failures} failures, digest 26f2e71d"
RESET_LINE = "cal_reset_tb: {searches} searches finished, 115680 samples, {unknowns} unknowns"


# check that the failure count and digest come from the summary line
@pytest.mark.parametrize("failures", [0, 7])
def test_bench_summary_is_read(failures):
    text = "cal_tb: 64 cases, 0 failures so far\n" + BENCH_LINE.format(failures=failures) + "\n"
    assert logic_bench.bench_failures(text, "Icarus") == (failures, "26f2e71d")


# check that a missing, doubled or garbled summary fails
@pytest.mark.parametrize("text", [
    "",
    "cal_tb: timed out\n",
    BENCH_LINE.format(failures=0) + "\n" + BENCH_LINE.format(failures=0) + "\n",
    BENCH_LINE.format(failures="x") + "\n",
    "cal_tb: 340 cases, 21920 checks, 0 failures\n",
])
def test_bad_bench_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_failures(text, "Icarus")


# check that a bench that ran nothing fails instead of passing
def test_empty_bench_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_failures("cal_tb: 0 cases, 0 checks, 0 failures, digest 00000000\n", "Icarus")


# check the reset test's count and its unfinished searches
def test_reset_summary():
    assert logic_bench.reset_unknowns(RESET_LINE.format(searches=5, unknowns=3) + "\n") == 3
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknowns(RESET_LINE.format(searches=4, unknowns=0) + "\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknowns("cal_reset_tb: timed out\n")


# check that missing simulators exit non-zero and print no count
def test_missing_simulators_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not on PATH" in captured.err
