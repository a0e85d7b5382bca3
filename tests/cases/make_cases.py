#!/usr/bin/env python3
"""Known-answer inputs of the tests."""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))
from lectrimladder.prototype import ideal_response  # noqa: E402

# the trim bench's sweep, ac dec 200 1e4 6e6
SWEEP_HZ = np.logspace(4, np.log10(6e6), int(round(200 * np.log10(6e6 / 1e4))) + 1)
# two tones of 0.1 V at 300 and 330 kHz, products at 270 and 360 kHz
TONE_V, PRODUCT_V = 0.1, 0.1 * 10 ** (-50 / 20)


def ac_text(f, h):
    """wrdata of a complex vector: frequency, real, imaginary."""
    return "".join(f"{x:.9e} {z.real:.9e} {z.imag:.9e}\n" for x, z in zip(f, h))


def two_tone_text(span_s, step_s=50e-9):
    """wrdata of a differential output: time, value, the upper product at half the lower's level."""
    t = np.arange(0.0, span_s + step_s / 2, step_s)
    w = 2 * np.pi * t
    v = (TONE_V * (np.sin(w * 300e3) + np.sin(w * 330e3 + 0.4))
         + PRODUCT_V * np.sin(w * 270e3 + 1.1) + 0.5 * PRODUCT_V * np.sin(w * 360e3 - 0.7))
    return "".join(f"{x:.9e} {y:.9e}\n" for x, y in zip(t, v))


def cases():
    """{file name: text}."""
    ideal = ac_text(SWEEP_HZ, ideal_response(SWEEP_HZ, 1.0e6))
    lines = ideal.splitlines(keepends=True)
    lines[300] = lines[300].replace("e", "x", 1)
    return {
        "ideal_edge_1p000mhz.ac": ideal,
        "ideal_edge_0p950mhz.ac": ac_text(SWEEP_HZ, ideal_response(SWEEP_HZ, 0.95e6)),
        "garbled_line_301.ac": "".join(lines),
        "two_tone_im3_m50dbc.txt": two_tone_text(70e-6),
        "two_tone_short.txt": two_tone_text(50e-6),
    }


def main():
    for name, text in cases().items():
        with open(os.path.join(HERE, name), "w") as f:
            f.write(text)
        print(f"make_cases: wrote tests/cases/{name}, {len(text)} bytes")


if __name__ == "__main__":
    main()
