#!/usr/bin/env python3
"""Trim search of the discriminator on DC trip points from ngspice, run through the model"""
import argparse
import os
import sys
from pathlib import Path

from spicerun import MeasurementError, figures, run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.trim import BITS, LIMIT_FC, MID_CODE, evaluate, search, trip_at  # noqa: E402,F401

FIGURES = ["trip_mv", "half_mv"] + [f"step{bit}_mv" for bit in range(BITS - 1, -1, -1)]


def deck_text(header, netlist, vdd):
    """DC deck that servoes the comparator onto its trip point at each trim setting."""
    high = f"{vdd:.6g}"
    lines = [
        "* discriminator trip points for the trim search",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {high}",
        "vss vss 0 0",
        "",
        "* bias from a 1 uA bench reference",
        "iref_n vdd vbn 1u",
        "rref_n vdd vbn 10meg",
        "xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "iref_p vbp vss 1u",
        "rref_p vbp vss 10meg",
        "xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vbl vbl 0 0.85",
        "",
        "* servo the input so that the output stage sits at a set level",
        f"vlevel level 0 {0.5 * vdd:.6g}",
        "eservo vsh xdut.thr xdut.out3 level 1",
        "",
        "* controls, no threshold current",
        f"vt4 trim4 0 {high}",
        "vt3 trim3 0 0",
        "vt2 trim2 0 0",
        "vt1 trim1 0 0",
        "vt0 trim0 0 0",
        "vcal cal_done 0 0",
        "xdut vsh vbl ithr trim4 trim3 trim2 trim1 trim0 cal_done flag vbn vbp vdd vss disc",
        "",
        "* start the flag logic in its low state, where the servo holds it",
        ".nodeset v(xdut.en_hys)=0 v(flag)=0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* trip point at code 10000 in calibration, the output stage at the flag's switching level",
        "op",
        "let trip_mv = (v(vsh) - v(vbl)) * 1000",
        'set trip = "$&trip_mv"',
        'echo "trip_mv = $trip"',
        "",
        "* half cell moved by cal_done, the output stage at 0.8 vdd so that the flag logic stays low",
        f"alter vlevel dc = {0.8 * vdd:.6g}",
        "op",
        "let calibration_mv = (v(vsh) - v(vbl)) * 1000",
        'set calibration = "$&calibration_mv"',
        f"alter vcal dc = {high}",
        "op",
        "let half_mv = (v(vsh) - v(vbl)) * 1000 - $calibration",
        'echo "half_mv = $&half_mv"',
        "alter vcal dc = 0",
        f"alter vlevel dc = {0.5 * vdd:.6g}",
        "",
        "* step of each bit from code 10000",
        "alter vt4 dc = 0",
        "op",
        "let step4_mv = $trip - (v(vsh) - v(vbl)) * 1000",
        'echo "step4_mv = $&step4_mv"',
        f"alter vt4 dc = {high}",
    ]
    for bit in range(BITS - 2, -1, -1):
        lines += [
            f"alter vt{bit} dc = {high}",
            "op",
            f"let step{bit}_mv = (v(vsh) - v(vbl)) * 1000 - $trip",
            f'echo "step{bit}_mv = $&step{bit}_mv"',
            f"alter vt{bit} dc = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text):
    """Every figure of the deck as a float, or MeasurementError."""
    return figures(text, FIGURES)


def environment(names):
    """The named SIGNOFF_* variables, or MeasurementError naming those that are missing."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} must be set")
    return [os.environ[name] for name in names]


def simulate(folder, header, netlist, vdd):
    """Write and run the deck, returning its figures."""
    return parse(run(folder, "trim_dc", deck_text(header, netlist, vdd), "trim"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=200.0,
                        help="shaper gain at the hold output in mV/fC, used to refer the threshold to the input")
    args = parser.parse_args()
    try:
        header, netlist, folder, vdd = environment(
            ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
        values = simulate(Path(folder), header, netlist, float(vdd))
    except (MeasurementError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    result = evaluate(values, args.gain)
    steps = ", ".join(f"{values[name]:.4f}" for name in FIGURES[2:])
    print(f"trim: steps {steps} mV, code {result['code']:05b}, gain {args.gain:g} mV/fC", flush=True)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"untrimmed_trip_mv = {values['trip_mv'] + values['half_mv']:.5g}")
    print(f"lsb_mv = {values['step0_mv']:.5g}")
    print(f"trim_code = {result['code']}")
    for name in ("offset_signed_mv", "offset_before_mv", "offset_after_mv", "residual_fc"):
        print(f"{name} = {result[name]:.5g}")
    print(f"trim_pass = {result['trim_pass']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
