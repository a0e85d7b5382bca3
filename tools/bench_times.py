#!/usr/bin/env python3
"""Core-minutes of each bench in a signoff run."""
import argparse
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_seconds(folder):
    """A run's span: from its deck or command line to the last file that it wrote."""
    files = [os.path.join(folder, f) for f in os.listdir(folder)]
    starts = [f for f in files if f.endswith((".cmd", "run.sp"))]
    if not starts:
        raise ValueError(f"{folder}: no run.sp or command line")
    begin = min(os.path.getmtime(f) for f in starts)
    end = max(os.path.getmtime(f) for f in files)
    return end - begin


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "lectrimladder"),
                    help="a signoff run folder (default build/signoff/lectrimladder)")
    a = ap.parse_args()

    # each run is one ngspice process on one core, so its span is its core time
    spec = os.path.join(a.run, "spec")
    if not os.path.isdir(spec):
        sys.exit(f"bench_times: {spec} is not a signoff run's spec folder")
    total = 0.0
    print(f"{'bench':<10} {'runs':>5} {'core-min':>9}")
    for bench in sorted(os.listdir(spec)):
        folders = [f for f in glob.glob(os.path.join(spec, bench, "*")) if os.path.isdir(f)]
        if not folders:
            continue
        seconds = sum(run_seconds(f) for f in folders)
        total += seconds
        print(f"{bench:<10} {len(folders):>5} {seconds / 60:>9.1f}")
    print(f"{'all':<10} {'':>5} {total / 60:>9.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as e:
        sys.exit(f"bench_times: {e}")
