#!/usr/bin/env python3
"""Datasheet plots."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import measure  # noqa: E402
from lectrimladder.plot import plot_ac, plot_noise  # noqa: E402
from lectrimladder.prototype import ideal_response  # noqa: E402


# the view a run's header names: schematic, or extracted ota and cmfb
def view(folder):
    with open(os.path.join(ROOT, folder, "run.sp")) as f:
        head = f.read(2000)
    if ", extracted\n" in head:
        return "extracted ota and cmfb"
    if ", schematic\n" in head:
        return "schematic"
    raise SystemExit(f"datasheet_plots: {folder}/run.sp names no view")


# inputs from the tt runs of `make plots`
def main():
    # plot the AC response at tt, code 16, against the ideal ladder
    print("datasheet_plots: AC response from build/blocks/ac.tt", flush=True)
    f, h = measure.read_ac(os.path.join(ROOT, "build/blocks/ac.tt/ac.txt"))
    fi = np.logspace(4, 7, 600)
    plot_ac(os.path.join(ROOT, "doc/ac_tt.png"), f, h, fi, ideal_response(fi),
            title=f"tt, 3.3 V, 27 C, code 16, {view('build/blocks/ac.tt')}: edge {measure.edge_hz(f, h)/1e6:.3f} MHz")

    # plot the output noise density at tt, code 16
    print("datasheet_plots: output noise from build/blocks/noise.tt", flush=True)
    d = measure.read_columns(os.path.join(ROOT, "build/blocks/noise.tt/noise.txt"), 2)
    plot_noise(os.path.join(ROOT, "doc/noise_tt.png"), d[:, 0], d[:, 1])
    print("datasheet_plots: wrote doc/ac_tt.png, doc/noise_tt.png")


if __name__ == "__main__":
    main()
