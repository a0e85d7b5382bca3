#!/usr/bin/env python3
"""Block bench runner."""
import argparse
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

# corners of signoff/lectrimladder.limits.toml
CORNERS = {
    "tt": dict(mos="tt", res="typ", cap="typ", hbt="typ", vdd=3.3, temp=27),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.7, temp=-40),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", vdd=3.6, temp=105),
    # crossings of the supply and temperature ranges (make crossings)
    "x_ss_cold_lowv": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.7, temp=-40),
    "x_ff_hot_lowv": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", vdd=2.7, temp=105),
    "x_ss_cold_highv": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", vdd=3.6, temp=-40),
    "x_ss_bcs": dict(mos="ss", res="bcs", cap="bcs", hbt="bcs", vdd=3.3, temp=27),
    "x_ff_wcs": dict(mos="ff", res="wcs", cap="wcs", hbt="wcs", vdd=3.3, temp=27),
}

# drawn cells and their extracted netlists (signoff extract)
EXTRACTED = {cell: os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
             for cell in ("ota", "cmfb", "dac", "bias", "buffer")}


# the ota's Verilog-A model, once built
MODEL_OSDI = os.path.join(ROOT, "build", "model", "ota_gmc.osdi")


def extracted_default():
    return os.environ.get("SPICERUN_EXTRACTED", "") not in ("", "0")


def cell_files(extracted):
    """Leaf cells to include: cells/*.sp, or the extracted leaves in their place."""
    files = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")))
    if not extracted:
        return files
    missing = [p for p in EXTRACTED.values() if not os.path.isfile(p)]
    if missing:
        raise SystemExit(f"spicerun: --extracted, but no extracted netlist {', '.join(missing)}")
    out = []
    for f in files:
        name = os.path.splitext(os.path.basename(f))[0]
        out.append(EXTRACTED.get(name, f))
    return out


# the kind of header that signoff writes: corner libraries, seed, .temp, .param vdd, cells
def header(corner, vdd, temp, seed, mismatch, extracted=None, cells=True):
    c = CORNERS[corner]
    mm = "_mismatch" if mismatch else ""
    if extracted is None:
        extracted = extracted_default()
    view = "extracted" if extracted else "schematic"
    lines = [
        f"* spicerun: {corner}, {vdd} V, {temp} C, seed {seed}, {view}",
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
    if cells:
        lines += [f".include {cell}" for cell in cell_files(extracted)]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, model=MODEL_OSDI):
    """.spiceinit: the kit's OSDI models and the ota model's once built, the project's root on the source path."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ng_nomodcheck\nset num_threads=1\n")
        for o in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {OSDI}/{o}\n")
        if model and os.path.isfile(model):
            f.write(f"osdi {model}\n")
        f.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def main():
    ap = argparse.ArgumentParser(
        description="Run a block bench (benches/blocks/) in plain ngspice at one corner, outside "
                    "signoff, with the header that signoff writes. Exits non-zero when ngspice "
                    "fails or prints an error.")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--mismatch", action="store_true")
    ap.add_argument("--extracted", action="store_true",
                    help="extracted leaves (build/extracted/) in place of cells/*.sp; "
                         "SPICERUN_EXTRACTED=1 does the same")
    ap.add_argument("--out", help="run folder (default build/blocks/DECK.CORNER)")
    a = ap.parse_args()
    c = CORNERS[a.corner]
    vdd = c["vdd"] if a.vdd is None else a.vdd
    temp = c["temp"] if a.temp is None else a.temp
    name = os.path.splitext(os.path.basename(a.deck))[0]
    out = a.out or os.path.join(ROOT, "build", "blocks", f"{name}.{a.corner}")
    os.makedirs(out, exist_ok=True)

    # put the header after the deck's title line
    with open(a.deck) as f:
        deck = f.read().splitlines()
    text = deck[0] + "\n" + header(a.corner, vdd, temp, a.seed, a.mismatch,
                                  a.extracted or extracted_default()) + "\n".join(deck[1:]) + "\n"
    with open(os.path.join(out, "run.sp"), "w") as f:
        f.write(text)
    write_spiceinit(out)

    # run ngspice, reporting on stderr because stdout carries its output
    print(f"spicerun: {a.deck} at {a.corner}, {vdd} V, {temp} C, in {out}", file=sys.stderr, flush=True)
    env = dict(os.environ, SPICERUN_DIR=out)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out, "run.log"), "w") as f:
        f.write(p.stdout)
    sys.stdout.write(p.stdout)

    # fail on ngspice's errors
    bad = [l for l in p.stdout.splitlines() if l.lower().startswith("error") or "fatal" in l.lower()]
    if p.returncode != 0 or bad:
        sys.stderr.write(f"spicerun: ngspice failed in {out}: {bad[:3]}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
