"""Tests of the flow bench's report parsing"""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

TIMING_LOG = "timing_slow.log"


def routed_tree(root, count, listed):
    """Router metrics and the router's own list, as the stock flow leaves them."""
    metrics = root / figures.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 12,
                                   "detailedroute__route__drc_errors": count}))
    report = root / figures.ROUTE_REPORT
    report.parent.mkdir(parents=True)
    report.write_text("".join(f"violation type: Short\n  srcs: net{n}\n" for n in range(listed)))


# read the final count, not an earlier iteration's
@pytest.mark.parametrize("count, listed, expected", [(0, 0, 0), (3, 1, 3), (0, 5, 5)])
def test_route_violations_take_the_larger_count(tmp_path, monkeypatch, count, listed, expected):
    routed_tree(tmp_path, count, listed)
    monkeypatch.chdir(tmp_path)
    assert figures.route_violations() == expected


# fail on missing or garbled router metrics
def test_route_violations_fail_without_metrics(tmp_path, monkeypatch):
    routed_tree(tmp_path, 0, 0)
    (tmp_path / figures.ROUTE_METRICS).unlink()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        figures.route_violations()


def test_route_violations_fail_without_final_count(tmp_path, monkeypatch):
    routed_tree(tmp_path, 0, 0)
    (tmp_path / figures.ROUTE_METRICS).write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        figures.route_violations()


# keep the sign and tell setup from hold in either order
@pytest.mark.parametrize("text", ["worst slack max 9.2649\nworst slack min -0.0123\n",
                                  "worst slack min -0.0123\nworst slack max 9.2649\n"])
def test_slacks_keep_sign_and_kind(text):
    assert figures.parse_slacks(text, TIMING_LOG) == (9.2649, -0.0123)


# fail on a missing hold slack, a repeated one or an OpenSTA error
@pytest.mark.parametrize("text", ["worst slack max 9.2649\n",
                                  "worst slack max 1.0\nworst slack min 0.2\nworst slack min 0.3\n",
                                  "Error: cal.sdc line 4, unknown port\nworst slack max 1.0\nworst slack min 0.2\n",
                                  "worst slack max INF\nworst slack min 0.2\n"])
def test_slacks_fail_on_bad_logs(text):
    with pytest.raises(SystemExit):
        figures.parse_slacks(text, TIMING_LOG)
