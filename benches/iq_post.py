#!/usr/bin/env python3
"""iq bench post: I/Q gain and phase mismatch, and crosstalk, at one trimmed code."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lectrimladder.measure import crosstalk_db, edge_hz, iq_mismatch, read_ac  # noqa: E402

# wrdata of v(outp)-v(outn): I out with input on I, Q out with input on I, Q out with input on Q
FILES = ("iq_i.txt", "iq_x.txt", "iq_q.txt")
# the three sweeps are one ac statement's: the same points
GRID_RTOL = 1e-9
REF_HZ = 10e3
CROSSTALK_HZ = 0.5e6


def main():
    run = os.environ.get("SIGNOFF_DIR", os.environ.get("SPICERUN_DIR", "."))

    # read the three sweeps, check the shared grid
    (f, h_i), (f_x, h_x), (f_q, h_q) = (read_ac(os.path.join(run, name)) for name in FILES)
    for name, g in zip(FILES[1:], (f_x, f_q)):
        if g.size != f.size or np.any(np.abs(g - f) > GRID_RTOL * f):
            raise ValueError(f"{name} is not on the frequency grid of {FILES[0]} "
                             f"({g.size} points {g[0]:g} .. {g[-1]:g} Hz against "
                             f"{f.size} points {f[0]:g} .. {f[-1]:g} Hz)")

    # measure all, then print: no figure when any fails
    edge = edge_hz(f, h_i, ref_hz=REF_HZ, drop_db=0.5)
    gain_05, phase_05 = iq_mismatch(f, h_i, h_q, f_lo=REF_HZ, f_hi=0.5 * edge)
    gain_09, phase_09 = iq_mismatch(f, h_i, h_q, f_lo=REF_HZ, f_hi=0.9 * edge)
    crosstalk = crosstalk_db(f, h_i, h_x, CROSSTALK_HZ)
    figures = (
        ("iq_edge_mhz", edge / 1e6),
        ("iq_gain_mismatch_db", gain_05),
        ("iq_phase_mismatch_deg", phase_05),
        ("iq_gain_mismatch_09_db", gain_09),
        ("iq_phase_mismatch_09_deg", phase_09),
        ("iq_crosstalk_db", crosstalk),
    )
    print("\n".join(f"{name} = {x:.4f}" for name, x in figures))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as e:
        sys.exit(f"iq_post: {e}")
