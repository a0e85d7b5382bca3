#!/usr/bin/env python3
"""im3 bench post: IM3 at codes 0, 16 and 31, and the worst."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lectrimladder.measure import im3_dbc, read_columns  # noqa: E402

CODES = (0, 16, 31)


def main():
    run = os.environ.get("SIGNOFF_DIR", os.environ.get("SPICERUN_DIR", "."))

    # measure each code's record (wrdata: time, v(outp)-v(outn)), keep the worst
    worst = None
    for code in CODES:
        d = read_columns(os.path.join(run, f"im3_c{code}.txt"), 2)
        x = im3_dbc(d[:, 0], d[:, 1], f1=300e3, f2=330e3, grid_hz=30e3, periods=2)
        print(f"im3_c{code}_dbc = {x:.2f}")
        worst = x if worst is None else max(worst, x)
    print(f"im3_dbc = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as e:
        sys.exit(f"im3_post: {e}")
