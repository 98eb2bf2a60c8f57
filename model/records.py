"""Runs of signoff benches for the make targets, and their result files"""
import subprocess
import sys
from pathlib import Path

from scripts.spicerun import MeasurementError, figures

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """The commit of the working tree, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if dirty else "")


def simulate(bench, corner, samples, folder):
    """Run one bench of the channel configuration through signoff sim, or MeasurementError."""
    command = ["signoff", "sim", "signoff/channel.toml", bench, "--corner", corner, "--samples", str(samples),
               "-j", "2", "--out", str(folder)]
    print(f"records: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"signoff could not be started: {error}") from None
    (Path(folder).parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    if "gave no value" in result.stdout or "exited with" in result.stdout:
        raise MeasurementError(f"a run of {bench} failed, see {Path(folder).parent / (bench + '.log')}")
    return Path(folder) / "spec" / bench


def run_figures(folder, names, log="command.log", limit=1e6):
    """Figures printed by one run, read from its log."""
    path = Path(folder) / log
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from None
    return figures(text, names, limit)


def write(path, lines):
    """Write a result file and echo it."""
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    sys.stdout.write(text)
