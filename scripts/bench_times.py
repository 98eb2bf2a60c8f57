#!/usr/bin/env python3
"""Wall and CPU time of each bench of a signoff run"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_spans(spec):
    """Start and end of every run folder under spec/, by bench, from the times of the files it wrote."""
    spans = defaultdict(list)
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        times = [path.lstat().st_mtime for path in folder.iterdir() if not path.is_symlink()]
        if times:
            spans[folder.parent.name].append((folder.name, min(times), max(times)))
    return spans


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run's output folder, for example build/signoff/channel")
    args = parser.parse_args()
    spec = args.folder / "spec"
    if not spec.is_dir():
        print(f"bench_times: {spec} is missing", file=sys.stderr)
        return 1
    spans = run_spans(spec)
    if not spans:
        print(f"bench_times: no runs under {spec}", file=sys.stderr)
        return 1

    # Print each bench, longest first
    total_cpu = 0.0
    rows = []
    for bench, runs in spans.items():
        starts = {name: start for name, start, _ in runs}
        ends = {name: end for name, _, end in runs}
        cpu = sum(ends[name] - starts[name] for name in starts)
        wall = max(ends.values()) - min(starts.values())
        total_cpu += cpu
        rows.append((wall, bench, len(starts), cpu))
    print(f"{'bench':<16} {'runs':>5} {'wall s':>8} {'run s':>8}")
    for wall, bench, count, cpu in sorted(rows, reverse=True):
        print(f"{bench:<16} {count:>5} {wall:>8.0f} {cpu:>8.0f}")
    print(f"sum of run times {total_cpu:.0f} s over {sum(row[2] for row in rows)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
