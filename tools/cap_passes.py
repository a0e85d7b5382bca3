#!/usr/bin/env python3
"""Cap passes of the drawn macro."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from gen_ladder import cmim_cap  # noqa: E402

LADDER = os.path.join(ROOT, "top", "ladder.sp")
# a pass that moves no cap by more than this ends the loop (plan section 10)
SETTLED = 0.005
MAX_PASSES = 6
STEPS = [
    ["make", "build/layout/lectrimladder.gds"],
    ["signoff", "extract", "signoff/lectrimladder_layout.toml", "lectrimladder", "ota", "cmfb", "buffer"],
    [sys.executable, "tools/gen_ladder.py", "--drawn"],
]


def drawn_caps(path=LADDER):
    """{cap: F} of each node side and floating pair side, as drawn (the XC lines of top/ladder.sp)."""
    caps = {}
    for line in open(path):
        m = re.match(r"XC(\w+?)_\d+ \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", line)
        if m:
            if m.group(2) != m.group(3):
                raise SystemExit(f"cap_passes: {line.strip()} is not square")
            caps[m.group(1)] = caps.get(m.group(1), 0.0) + cmim_cap(float(m.group(2)))
    if not caps:
        raise SystemExit(f"cap_passes: {path} holds no cap_cmim")
    return caps


def main():
    before = drawn_caps()
    for n in range(1, MAX_PASSES + 1):
        print(f"cap_passes: pass {n}: draw, extract, regenerate", flush=True)
        for step in STEPS:
            done = subprocess.run(step, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if done.returncode:
                sys.exit(f"cap_passes: {' '.join(step)} failed:\n{done.stdout[-2000:]}")
        after = drawn_caps()
        if set(after) != set(before):
            sys.exit(f"cap_passes: the caps changed names: {sorted(before)} against {sorted(after)}")
        moves = {cap: after[cap] / before[cap] - 1 for cap in sorted(after)}
        print("cap_passes: pass %d moved " % n + ", ".join(f"{cap} {100 * move:+.2f} %" for cap, move in moves.items()),
              flush=True)
        if max(abs(m) for m in moves.values()) <= SETTLED:
            print(f"cap_passes: settled after {n} pass{'es' if n > 1 else ''}: no cap moved by more than "
                  f"{100 * SETTLED:g} %; top/ladder.sp holds the wiring of the macro drawn in the last pass")
            return
        before = after
    sys.exit(f"cap_passes: a cap still moved by more than {100 * SETTLED:g} % after {MAX_PASSES} passes")


if __name__ == "__main__":
    main()
