#!/usr/bin/env python3
"""Edge drift over temperature on the model, for variants of the ota."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spicerun  # noqa: E402
from lectrimladder import measure, modelrun, wiring  # noqa: E402

# the codes that the trim chose at 3.3 V, 27 C on the extracted cells
CODES = {"tt": 13, "slow": 26, "fast": 2}
VDD = 3.3
TEMPS = (-40, 27, 105)
CORNERS = ("tt", "slow", "fast")
R1_LINE = "XR1 s1 s2 vss rppd w=1u l=142u b=0"
# rhigh at w = 1u: 1360 Ohm/sq over an effective width of 0.96u
RHIGH_SQ = 1360.0 / 0.96


def rhigh_share(share):
    """R1 as rppd in series with rhigh, rhigh taking `share` of its 36.9 kOhm at 27 C.

    rhigh's -2300 ppm/K against rppd's +170 ppm/K offsets the pair's PTAT 2nU_T/I_C1.
    """
    r1 = 36.9e3
    l_ppd = 142.0 * (1 - share)
    l_high = share * r1 / RHIGH_SQ
    return lambda text: _swap(text, R1_LINE,
                              f"XR1 s1 sm vss rppd w=1u l={l_ppd:.2f}u b=0\n"
                              f"XR1H sm s2 vss rhigh w=1u l={l_high:.2f}u b=0")


def wider_range(text):
    """V_L 1.5 x: R1 1.5 x, and I_C2 1.5 x to hold Gm (tail, output pair and fixed sinks 1.5 x wide).

    The PTAT share 2nU_T/V_L falls from about 19 to 13 %. Junction areas are left as drawn.
    """
    text = _swap(text, R1_LINE, "XR1 s1 s2 vss rppd w=1u l=213u b=0")
    text = _swap(text, "XMT t pc2 vdd vdd sg13_hv_pmos w=80u l=4u ng=8", "XMT t pc2 vdd vdd sg13_hv_pmos w=120u l=4u ng=12")
    for dev in ("XM3 y1 x1 t", "XM4 y2 x2 t"):
        text = _swap(text, f"{dev} vdd sg13_hv_pmos w=45u l=0.5u ng=5", f"{dev} vdd sg13_hv_pmos w=67.5u l=0.5u ng=5")
    for dev in ("XMF1 z1", "XMF2 z2"):
        text = _swap(text, f"{dev} nc2 vss vss sg13_hv_nmos w=1.875u", f"{dev} nc2 vss vss sg13_hv_nmos w=2.8125u")
    return text


def _swap(text, old, new):
    if text.count(old) != 1:
        raise SystemExit(f"drift: cells/ota.sp no longer holds exactly one '{old}'")
    return text.replace(old, new)


VARIANTS = {
    "product": lambda text: text,
    "rhigh15": rhigh_share(0.15),
    "rhigh25": rhigh_share(0.25),
    "range15": wider_range,
}


def run_point(variant, corner, temp, base):
    """Fitted Gm and the model's edge of one variant at one corner and temperature."""
    workdir = os.path.join(base, variant, f"{corner}_{temp}")
    os.makedirs(workdir, exist_ok=True)
    header = os.path.join(workdir, "header.sp")
    with open(header, "w") as f:
        f.write(spicerun.header(corner, VDD, temp, 1, False, False, cells=False))
    spicerun.write_spiceinit(workdir)
    cells = "\n".join(f".include {c}" for c in spicerun.cell_files(False) if not c.endswith("ota.sp"))
    cells += f"\n.include {os.path.join(base, variant, 'ota.sp')}"
    p = modelrun.ota_params(workdir, header, cells, CODES[corner])
    p["wiring"] = wiring.from_ladder()
    f, h = modelrun.model_sweep(workdir, header, p)
    return p["gm"], measure.edge_hz(f, h)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("variants", nargs="*", default=list(VARIANTS), help=f"of {', '.join(VARIANTS)}")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    base = os.path.join(ROOT, "build", "drift")

    # write each variant's ota
    with open(os.path.join(ROOT, "cells", "ota.sp")) as f:
        product = f.read()
    for v in a.variants:
        if v not in VARIANTS:
            raise SystemExit(f"drift: no variant {v!r}")
        os.makedirs(os.path.join(base, v), exist_ok=True)
        with open(os.path.join(base, v, "ota.sp"), "w") as f:
            f.write(VARIANTS[v](product))

    # fit and sweep every point
    points = [(v, c, t) for v in a.variants for c in CORNERS for t in TEMPS]
    with ThreadPoolExecutor(a.jobs) as pool:
        done = dict(zip(points, pool.map(lambda p: run_point(*p, base), points)))

    # drift of the held code against 27 C, and the spread at 27 C
    print(f"drift: model on the schematic ota, codes {CODES}, {VDD} V; edge in MHz, drift against 27 C")
    for v in a.variants:
        for c in CORNERS:
            e27 = done[(v, c, 27)][1]
            row = ", ".join(f"{t} C {done[(v, c, t)][1]/1e6:.4f} ({100*(done[(v, c, t)][1]/e27-1):+.2f} %)"
                            for t in TEMPS)
            print(f"{v} {c}: Gm {done[(v, c, 27)][0]*1e6:.2f} uS at 27 C; {row}")
        e = [done[(v, c, 27)][1] for c in CORNERS]
        print(f"{v} spread at 27 C: slow/tt {e[1]/e[0]:.4f}, fast/tt {e[2]/e[0]:.4f}")


if __name__ == "__main__":
    main()
