#!/usr/bin/env python3
"""Routing and slack figures of the routed calibration logic"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
RESULTS = WORK / "results/sky130hd/cal/base"
ROUTE_METRICS = WORK / "logs/sky130hd/cal/base/5_2_route.json"
ROUTE_REPORT = WORK / "reports/sky130hd/cal/base/5_route_drc.rpt"
SDC = Path("flow/cal.sdc")
TIMING = Path("flow/timing.tcl")
SOURCES = [Path("rtl/cal.sv"), Path("flow/config.mk"), SDC]
SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$", re.MULTILINE)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        fail(f"{path} is missing; run make flow")
    return path


def check_fresh(path):
    # Refuse a routed netlist older than the logic or its constraints
    built = need(path).stat().st_mtime
    stale = [str(source) for source in SOURCES if need(source).stat().st_mtime > built]
    if stale:
        fail(f"{path} is older than {', '.join(stale)}; run make flow")


def liberty_files():
    files = {}
    for line in need(WORK / "liberty.txt").read_text().splitlines():
        corner, _, path = line.partition(" ")
        files[corner] = Path(path)
    for corner in ("slow", "fast"):
        if corner not in files:
            fail(f"no {corner} Liberty file in {WORK / 'liberty.txt'}")
        need(files[corner])
    return files


def route_violations():
    metrics = json.loads(need(ROUTE_METRICS).read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail(f"no violation count in {ROUTE_METRICS}")

    # Count the router's own list too, which is empty when the routing is clean
    listed = need(ROUTE_REPORT).read_text().count("violation type:")
    return max(count, listed)


def slacks(corner, liberty, folder):
    # Time one corner alone, with only its Liberty loaded
    env = dict(os.environ,
               FLOW_LIBERTY=str(liberty),
               FLOW_NETLIST=str(need(RESULTS / "6_final.v")),
               FLOW_SPEF=str(need(RESULTS / "6_final.spef")),
               FLOW_SDC=str(need(SDC)))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as out:
        status = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(need(TIMING))],
                                env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"OpenSTA stopped with status {status} at the {corner} corner, see {log}")
    return parse_slacks(log.read_text(), log)


def parse_slacks(text, log):
    if "Error" in text:
        fail(f"OpenSTA reported an error, see {log}")
    found = SLACK.findall(text)
    kinds = [kind for kind, _ in found]
    if sorted(kinds) != ["max", "min"]:
        fail(f"expected one worst setup and one worst hold slack in {log}, found {len(found)}")
    values = {kind: float(value) for kind, value in found}
    return values["max"], values["min"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    # Read the router's violations
    check_fresh(RESULTS / "6_final.v")
    violations = route_violations()
    print(f"route_violations = {violations}")

    # Time the slow and the fast corner
    files = liberty_files()
    for corner in ("slow", "fast"):
        print(f"flow: timing {files[corner].name}")
        setup, hold = slacks(corner, files[corner], folder)
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
