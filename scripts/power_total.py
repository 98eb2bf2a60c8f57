#!/usr/bin/env python3
"""Channel power from the transistors and the routed logic"""
import os
import re
import sys
from pathlib import Path

REPORT = Path("build/flow/power_typical.rpt")
SOURCES = [Path("rtl/cal.sv"), Path("flow/config.mk"), Path("flow/cal.sdc"), Path("flow/activity.sv")]
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def fail(message):
    print(f"power: {message}", file=sys.stderr)
    sys.exit(1)


def transistor_mw(log):
    found = re.findall(rf"(?m)^transistor_mw = {NUMBER}\s*$", log.read_text())
    if len(found) != 1:
        fail(f"expected one transistor_mw in {log}, found {len(found)}")
    return float(found[0])


def logic_mw(report):
    if not report.is_file():
        fail(f"{report} is missing; run make flow")
    stale = [str(source) for source in SOURCES if source.stat().st_mtime > report.stat().st_mtime]
    if stale:
        fail(f"{report} is older than {', '.join(stale)}; run make flow")
    text = report.read_text()

    # Take the total only when every pin carries the search's toggles
    unannotated = re.search(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if not unannotated or int(unannotated[1]) != 0:
        fail(f"{report} does not show every pin annotated from the search")
    total = re.findall(rf"(?m)^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text)
    if len(total) != 1:
        fail(f"expected one Total line in {report}, found {len(total)}")
    return float(total[0][3]) * 1e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    transistors = transistor_mw(folder / "run.log")
    logic = logic_mw(REPORT)
    print(f"logic_mw = {logic:.6f}")
    print(f"power_mw = {transistors + logic:.6f}")
    print("power: power_mw is the transistors' supply power plus the routed logic's power "
          "at the typical corner and the search's toggles")


if __name__ == "__main__":
    main()
