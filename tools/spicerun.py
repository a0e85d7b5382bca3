#!/usr/bin/env python3
"""Run a block bench in plain ngspice, outside signoff, at one corner.

Used for the design benches of single blocks (benches/blocks/) that hold no row
of the specification. It writes the same kind of header that signoff writes for
its own runs (every corner library of the kit, .temp, .param vdd, the seed), the
project's leaf cells, and the deck, into a run folder, and runs ngspice there.

    python3 tools/spicerun.py DECK [--corner tt|slow|fast] [--vdd V] [--temp T]
                              [--seed N] [--mismatch] [--out DIR]

Exits non-zero when ngspice fails or prints an error.
"""
import argparse
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

# The corners of the locked limits file (signoff/lectrimladder.limits.toml).
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", vdd=3.3, temp=27),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.7, temp=-40),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", vdd=3.6, temp=105),
}


def header(corner, vdd, temp, seed, mismatch):
    c = CORNERS[corner]
    mm = "_mismatch" if mismatch else ""
    lines = [
        f"* spicerun: {corner}, {vdd} V, {temp} C, seed {seed}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['mos']}{mm}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}{mm}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}{mm}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{mm}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}{mm}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".option seed={seed} reltol=1e-4 rshunt=1e13",  # as [spice] options in signoff/lectrimladder.toml
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for cell in sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp"))):
        lines.append(f".include {cell}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """The kit's OSDI models and the project's root on ngspice's source path."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ng_nomodcheck\nset num_threads=1\n")
        for o in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {OSDI}/{o}\n")
        f.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--mismatch", action="store_true")
    ap.add_argument("--out")
    a = ap.parse_args()
    c = CORNERS[a.corner]
    vdd = c["vdd"] if a.vdd is None else a.vdd
    temp = c["temp"] if a.temp is None else a.temp
    name = os.path.splitext(os.path.basename(a.deck))[0]
    out = a.out or os.path.join(ROOT, "build", "blocks", f"{name}.{a.corner}")
    os.makedirs(out, exist_ok=True)
    with open(a.deck) as f:
        deck = f.read().splitlines()
    # The deck's title line stays first; the header follows it.
    text = deck[0] + "\n" + header(a.corner, vdd, temp, a.seed, a.mismatch) + "\n".join(deck[1:]) + "\n"
    with open(os.path.join(out, "run.sp"), "w") as f:
        f.write(text)
    write_spiceinit(out)
    env = dict(os.environ, SPICERUN_DIR=out)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out, "run.log"), "w") as f:
        f.write(p.stdout)
    sys.stdout.write(p.stdout)
    bad = [l for l in p.stdout.splitlines() if l.lower().startswith("error") or "fatal" in l.lower()]
    if p.returncode != 0 or bad:
        sys.stderr.write(f"spicerun: ngspice failed in {out}: {bad[:3]}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
