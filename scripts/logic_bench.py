#!/usr/bin/env python3
"""Trim search benches in Icarus and Verilator, and its reset test"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "cal.sv"]
BENCH = ROOT / "bench" / "cal_tb.sv"
RESET_BENCH = ROOT / "bench" / "cal_reset_tb.sv"
TIMEOUT_S = 300

BENCH_SUMMARY = re.compile(r"^cal_tb: (\d+) cases, (\d+) checks, (\d+) failures, digest ([0-9a-f]{8})$",
                           re.MULTILINE)
RESET_SUMMARY = re.compile(r"^cal_reset_tb: (\d+) searches finished, (\d+) samples, (\d+) unknowns$",
                           re.MULTILINE)
RESET_SEARCHES = 5


class BenchError(RuntimeError):
    """A tool that is missing, failed or left its summary out."""


def summary(text, pattern, name):
    """The fields of the one summary line that a bench prints, or BenchError."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{name} printed its summary {len(found)} times")
    return found[0]


def bench_failures(text, name):
    """Failures and case digest of the self-checking bench, which must have run some cases and checks."""
    cases, checks, failures, digest = summary(text, BENCH_SUMMARY, name)
    cases, checks, failures = int(cases), int(checks), int(failures)
    if cases == 0 or checks == 0:
        raise BenchError(f"{name} ran {cases} cases and {checks} checks")
    print(f"logic: {name} ran {cases} cases (digest {digest}) with {checks} checks, {failures} failed",
          flush=True)
    return failures, digest


def reset_unknowns(text):
    """Unknown output samples of the reset test, which must have finished every search it started."""
    searches, samples, unknowns = (int(value) for value in summary(text, RESET_SUMMARY, "reset test"))
    if samples == 0:
        raise BenchError("the reset test took no samples")
    if searches != RESET_SEARCHES:
        raise BenchError(f"the reset test finished {searches} of {RESET_SEARCHES} searches")
    print(f"logic: reset test took {samples} samples, {unknowns} unknown", flush=True)
    return unknowns


def tool(name):
    """Full path of a tool on PATH, or BenchError."""
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, log):
    """Run a command in folder, keep its output in log, and return its standard output."""
    print(f"logic: running {Path(command[0]).name} in {folder}", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} did not finish in {TIMEOUT_S} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    print(f"logic: {Path(command[0]).name} took {time.monotonic() - start:.1f} s", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def icarus(folder, bench, top, name):
    """Compile a bench with the RTL in Icarus and return what the simulation printed."""
    image = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", image, bench, *RTL], folder,
        f"{top}_iverilog.log")
    return run([tool("vvp"), "-n", image], folder, f"{top}_{name}.log")


def verilator(folder, bench, top):
    """Build the bench with Verilator and return what the binary printed."""
    build = folder / "verilator"
    if build.exists():
        shutil.rmtree(build)

    # Build without optimisation, which halves the C++ compile time of this short run
    run([tool("verilator"), "--binary", "--timing", "--build-jobs", "2", "-CFLAGS", "-O0",
         "--top-module", top, "--Mdir", build, "-o", top, bench, *RTL], folder, f"{top}_verilator_build.log")
    return run([build / top], folder, f"{top}_verilator.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    errors = []

    # Self-checking bench in Icarus
    try:
        figures["icarus_failures"], icarus_digest = bench_failures(
            icarus(folder, BENCH, "cal_tb", "icarus"), "Icarus")
    except (BenchError, OSError) as error:
        errors.append(f"Icarus bench: {error}")
        icarus_digest = None

    # Same bench in Verilator
    try:
        figures["verilator_failures"], verilator_digest = bench_failures(
            verilator(folder, BENCH, "cal_tb"), "Verilator")
        if icarus_digest is not None and verilator_digest != icarus_digest:
            raise BenchError(f"Verilator ran other cases than Icarus (digest {verilator_digest}, "
                             f"not {icarus_digest})")
    except (BenchError, OSError) as error:
        errors.append(f"Verilator bench: {error}")
        figures.pop("verilator_failures", None)

    # Reset test in Icarus
    try:
        figures["reset_unknowns"] = reset_unknowns(icarus(folder, RESET_BENCH, "cal_reset_tb", "reset"))
    except (BenchError, OSError) as error:
        errors.append(f"reset test: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
