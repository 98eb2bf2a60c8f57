#!/usr/bin/env python3
"""Front-end gain with typical transistors and the passives at their corners"""
import os
import re
import sys
from pathlib import Path

from spicerun import MeasurementError, figures, run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "noise.sp"
PASSIVES = {
    "high": {"parameters_res_nom": "parameters_res_high", "parameters_cap_nom": "parameters_cap_high",
             "res_typical__cap_typical": "res_high__cap_high"},
    "low": {"parameters_res_nom": "parameters_res_low", "parameters_cap_nom": "parameters_cap_low",
            "res_typical__cap_typical": "res_low__cap_low"},
}


def passive_corner(header, side):
    """The typical header with the resistor and capacitor files of one passive corner."""
    if "parameters_fet_tt" not in header:
        raise MeasurementError("the header is not a typical-transistor corner")
    for old, new in PASSIVES[side].items():
        if old not in header:
            raise MeasurementError(f"the header names no {old}, so the {side} passives can't be swapped in")
        header = header.replace(old, new)
    return header


def deck_body(text, netlist):
    """The front-end bench without its title and cell files, reading the given netlist instead."""
    lines = text.split("\n")[1:]
    kept = [line for line in lines if not re.match(r"\s*\.include\s+\$ROOT/spice/", line)]
    return f".include {netlist}\n" + "\n".join(kept).replace("$ROOT", str(ROOT))


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"capgain: {', '.join(missing)} must be set", file=sys.stderr)
        return 1
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        header = Path(header_path).read_text()
        body = deck_body(DECK.read_text(), netlist)
        for side in ("high", "low"):
            output = run(folder, f"capgain_{side}", "* front end, passives " + side + "\n"
                         + passive_corner(header, side) + body, "capgain")
            gain = figures(output, ["peak_mv_per_fc"])["peak_mv_per_fc"]
            print(f"gain_cap_{side}_mv_per_fc = {gain:.5g}")
    except (MeasurementError, OSError) as error:
        print(f"capgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
