#!/usr/bin/env python3
"""Per-seed figures of a mismatch run."""
import argparse
import glob
import os
import re
import sys

# figure printed by each bench, and which end is worse
FIGURES = {
    "im3": [("im3_c0_dbc", max), ("im3_c16_dbc", max), ("im3_c31_dbc", max), ("im3_dbc", max)],
    "cmloop": [("pm_min_deg", min)],
    "startup": [("settle_us", max)],
}


def sample_number(folder):
    return int(folder.rsplit("_sample_", 1)[1])


def read_figure(folder, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = []
    for log in sorted(glob.glob(os.path.join(folder, "*.log"))):
        with open(log) as f:
            found += pattern.findall(f.read())
    if not found:
        raise SystemExit(f"seeds: no '{name} =' in {folder}")
    return float(found[-1])


def main():
    ap = argparse.ArgumentParser(description="per-seed figures of signoff sim --samples N")
    ap.add_argument("folder", help="build/signoff/CONFIG.sim.BENCH/spec/BENCH")
    a = ap.parse_args()
    bench = os.path.basename(os.path.normpath(a.folder))
    if bench not in FIGURES:
        raise SystemExit(f"seeds: no figures known for bench {bench}")
    samples = sorted(glob.glob(os.path.join(a.folder, "*_sample_*")), key=sample_number)
    if not samples:
        raise SystemExit(f"seeds: no sample folders in {a.folder}")

    # read each seed's figures
    names = [n for n, _ in FIGURES[bench]]
    rows = [(sample_number(s), [read_figure(s, n) for n in names]) for s in samples]

    # print the table and the worst
    print(f"{bench}, {len(rows)} seeds ({a.folder})")
    print("| seed | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for seed, values in rows:
        print(f"| {seed} | " + " | ".join(f"{v:.4g}" for v in values) + " |")
    worst = [pick(v[i] for _, v in rows) for i, (_, pick) in enumerate(FIGURES[bench])]
    print("| worst | " + " | ".join(f"{v:.4g}" for v in worst) + " |")


if __name__ == "__main__":
    sys.exit(main())
