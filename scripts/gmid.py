#!/usr/bin/env python3
"""gm/ID tables of the kit devices"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]
SHORTEST = {"pfet_01v8_lvt": 0.35}
WIDTH = 4.0
VDS = 0.6
RATIOS = ("GM_ID", "ID_W", "GM_CGG", "GM_GDS", "VGS", "CGG_W")


def lengths_of(device):
    """The swept lengths that the device's model bins allow."""
    return [length for length in LENGTHS if length >= SHORTEST.get(device, 0)] + ([SHORTEST[device]] if device in SHORTEST else [])


def deck(device, polarity, out):
    """One DC sweep of every length at a fixed |VDS|, writing id, gm, gds and cgg."""
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep of {device}",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".temp 27", ".option savecurrents=0",
             f"vg g 0 0", f"vd d 0 {sign * VDS}", "vb b 0 0"]
    area = WIDTH * 0.29
    for index, length in enumerate(lengths_of(device)):
        lines.append(f"x{index} d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area:.3f} as={area:.3f} pd={2 * (WIDTH + 0.29):.2f} ps={2 * (WIDTH + 0.29):.2f}")
    saves, vectors = [], []
    for index in range(len(lengths_of(device))):
        for quantity in ("id", "gm", "gds", "cgg"):
            name = f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"
            saves.append(name)
            vectors.append(name)
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              f"wrdata {out} " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, polarity, folder):
    """Run ngspice on one device and return a table per length."""
    out = folder / f"{device}.txt"
    path = folder / f"{device}.sp"
    path.write_text(deck(device, polarity, out))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not out.exists():
        sys.exit(f"gmid: ngspice failed on {device}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(out)
    columns = data.shape[1]
    if columns != 8 * len(lengths_of(device)):
        sys.exit(f"gmid: {out} has {columns} columns, expected {8 * len(lengths_of(device))}")
    vgs = np.abs(data[:, 0])
    tables = {}
    for index, length in enumerate(lengths_of(device)):
        drain, gm, gds, cgg = (np.abs(data[:, 2 * (4 * index + k) + 1]) for k in range(4))
        useful = drain > 1e-12
        tables[length] = dict(VGS=vgs[useful], ID=drain[useful], GM=gm[useful], GDS=gds[useful], CGG=cgg[useful])
    return tables


def build():
    """Sweep every device and save its ratios."""
    TABLES.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        for device, polarity in DEVICES.items():
            print(f"gmid: sweeping {device}", flush=True)
            tables = sweep(device, polarity, Path(work))
            arrays = {}
            for length, table in tables.items():
                key = f"L{length:g}"
                arrays[f"{key}_GM_ID"] = table["GM"] / table["ID"]
                arrays[f"{key}_ID_W"] = table["ID"] / WIDTH
                arrays[f"{key}_GM_CGG"] = table["GM"] / table["CGG"]
                arrays[f"{key}_GM_GDS"] = table["GM"] / table["GDS"]
                arrays[f"{key}_VGS"] = table["VGS"]
                arrays[f"{key}_CGG_W"] = table["CGG"] / WIDTH
            np.savez(TABLES / f"{device}.npz", lengths=np.array(sorted(tables)), vds=VDS, **arrays)
            check(device)
    print(f"gmid: tables in {TABLES}")


def lookup(device, ratio, gm_id, L):
    """A ratio of the device at a given gm/ID and length, interpolated in both."""
    if ratio not in RATIOS:
        raise ValueError(f"unknown ratio {ratio}; choose from {RATIOS}")
    path = TABLES / f"{device}.npz"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run python3 scripts/gmid.py")
    table = np.load(path)
    lengths = table["lengths"]
    if not lengths[0] <= L <= lengths[-1]:
        raise ValueError(f"L = {L} um is outside the table ({lengths[0]} to {lengths[-1]} um)")
    values = []
    for length in lengths:
        key = f"L{length:g}"
        x, y = table[f"{key}_GM_ID"], table[f"{key}_{ratio}"]
        peak = int(np.argmax(x))
        x, y = x[peak:][::-1], y[peak:][::-1]
        if not x[0] <= gm_id <= x[-1]:
            values.append(np.nan)
            continue
        values.append(float(np.interp(gm_id, x, y)))
    values = np.array(values)
    if np.isnan(np.interp(L, lengths, values)):
        raise ValueError(f"gm/ID = {gm_id} is out of range for {device} near L = {L} um")
    return float(np.interp(np.log(L), np.log(lengths), values))


def check(device):
    """Fail on a table that is empty or holds nonsense."""
    table = np.load(TABLES / f"{device}.npz")
    for length in table["lengths"]:
        ratio = table[f"L{length:g}_GM_ID"]
        if ratio.size < 50 or not 15 < ratio.max() < 40:
            sys.exit(f"gmid: {device} at L = {length} has a peak gm/ID of {ratio.max():.1f}, outside 15 to 40")


if __name__ == "__main__":
    build()
    for device in DEVICES:
        print(f"gmid: {device} L=1 gm/ID=15: ID/W = {lookup(device, 'ID_W', 15, 1.0) * 1e6:.3f} uA/um, "
              f"fT = {lookup(device, 'GM_CGG', 15, 1.0) / 2 / np.pi / 1e6:.0f} MHz, "
              f"gm/gds = {lookup(device, 'GM_GDS', 15, 1.0):.0f}, VGS = {lookup(device, 'VGS', 15, 1.0):.3f} V")
