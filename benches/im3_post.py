#!/usr/bin/env python3
"""Post of the im3 bench: IM3 of the two-tone record that benches/im3.sp wrote.

Reads im3.txt (wrdata: time, v(outp)-v(outn)) in the run folder ($SIGNOFF_DIR,
else the current folder), takes the FFT over the last two periods of the
30 kHz grid and prints
    im3_dbc = 20 log10(max(|V(2f1-f2)|, |V(2f2-f1)|) / min(|V(f1)|, |V(f2)|))
Exits non-zero, with the reason, when the record is missing or garbled.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lectrimladder.measure import im3_dbc, read_columns  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", os.environ.get("SPICERUN_DIR", "."))
    d = read_columns(os.path.join(run, "im3.txt"), 2)
    print(f"im3_dbc = {im3_dbc(d[:, 0], d[:, 1], f1=300e3, f2=330e3, grid_hz=30e3, periods=2):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as e:
        sys.exit(f"im3_post: {e}")
