#!/usr/bin/env python3
"""im3 bench post: IM3 at codes 0, 16 and 31 (or those given), and the worst."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lectrimladder.measure import im3_dbc, read_columns  # noqa: E402

CODES = (0, 16, 31)
# tones and grid at rng = 0; at rng = 1 all frequencies halve and times double
F1, F2, GRID_HZ = 300e3, 330e3, 30e3
# the figure's window is the record's last period of the grid; the same
# reading a period that ends SHIFT_S earlier must agree within SETTLED_DB
PERIODS = 1
SHIFT_S = 10e-6
SETTLED_DB = 0.2


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", type=int, choices=(0, 1), default=0, help="the rng pin of the run")
    ap.add_argument("--codes", default="0,16,31", help="the codes the deck recorded (default 0,16,31)")
    a = ap.parse_args()
    codes = tuple(int(c) for c in a.codes.split(","))
    if not codes or any(c not in CODES for c in codes):
        raise ValueError(f"--codes {a.codes}: codes are among {CODES}")
    s = 1 + a.range
    f1, f2, grid_hz, shift_s = F1 / s, F2 / s, GRID_HZ / s, SHIFT_S * s
    run = os.environ.get("SIGNOFF_DIR", os.environ.get("SPICERUN_DIR", "."))

    # measure each code's record (wrdata: time, v(outp)-v(outn)), keep the worst
    worst = None
    for code in codes:
        d = read_columns(os.path.join(run, f"im3_c{code}.txt"), 2)
        t, v = d[:, 0], d[:, 1]
        x = im3_dbc(t, v, f1=f1, f2=f2, grid_hz=grid_hz, periods=PERIODS)

        # the same over the period that ends shift_s earlier: the record has settled
        early = t <= t[-1] - shift_s
        settle = abs(x - im3_dbc(t[early], v[early], f1=f1, f2=f2, grid_hz=grid_hz, periods=PERIODS))
        print(f"im3_c{code}_settle_db = {settle:.3f}")
        if not settle <= SETTLED_DB:
            raise ValueError(f"code {code}: IM3 moves {settle:.3f} dB between the last period and the one "
                             f"{shift_s * 1e6:g} us before it, over {SETTLED_DB} dB: the record has not settled")
        print(f"im3_c{code}_dbc = {x:.2f}")
        worst = x if worst is None else max(worst, x)
    print(f"im3_dbc = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as e:
        sys.exit(f"im3_post: {e}")
