#!/usr/bin/env python3
"""Model bench of lectrimladder: the fitted Verilog-A ota against the transistors."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import drawn, measure, modelrun, wiring  # noqa: E402

CODE = 16
# the blocks that the model's block runs instantiate (modelrun.BLOCK_DECK)
BLOCKS = ("ota", "cmfb", "dac", "bias", "buffer")


# outside signoff: tools/spicerun.py's header, and the cells in a file of their own
def standalone(corner, extracted, rng=0):
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import spicerun  # noqa: E402
    c = spicerun.CORNERS[corner]
    workdir = os.path.join(ROOT, "build", "blocks", f"model.{corner}" + (".r1" if rng else ""))
    os.makedirs(workdir, exist_ok=True)
    header = os.path.join(workdir, "header.sp")
    with open(header, "w") as f:
        f.write(spicerun.header(corner, c["vdd"], c["temp"], 1, False, extracted, cells=False))
    netlist = os.path.join(workdir, "cells.sp")
    with open(netlist, "w") as f:
        f.write("".join(f".include {cell}\n" for cell in spicerun.cell_files(extracted)))
    spicerun.write_spiceinit(workdir)
    return workdir, header, netlist


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standalone", metavar="CORNER", help="run outside signoff at tt, slow or fast")
    ap.add_argument("--extracted", action="store_true", help="standalone: the extracted leaves")
    ap.add_argument("--range", type=int, choices=(0, 1), default=0, help="the rng pin: 0 (1.00 MHz) or 1 (0.500 MHz)")
    a = ap.parse_args()

    # take the header, cells and run folder
    if a.standalone:
        workdir, header, netlist = standalone(a.standalone, a.extracted, a.range)
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                sys.exit(f"model: {key} is not set (run under signoff, or with --standalone CORNER)")
        workdir, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    cells = f".include {netlist}"

    # check the macro: the drawn one under signoff, the schematic standalone
    try:
        if a.standalone:
            macro = f"{cells}\n.include {os.path.join(ROOT, drawn.SCHEMATIC)}"
            print(f"model: {drawn.MACRO} from {drawn.SCHEMATIC}, the schematic (standalone, not the drawn macro)",
                  flush=True)
        else:
            macro = cells
            ref = drawn.reference()
            print("model: " + drawn.check(netlist, ref).summary(ref), flush=True)

        # the blocks of the fit, each extracted or schematic
        views = drawn.views(netlist, BLOCKS)
    except drawn.NetlistError as e:
        sys.exit(f"model: {e}")
    missing = [name for name, view in views.items() if view is None]
    if missing:
        sys.exit(f"model: {drawn.show(netlist)} holds no {', '.join(missing)}: list them in the bench's cell "
                 f"beside {drawn.MACRO}")
    print(f"model: blocks from {drawn.show(netlist)}: " + ", ".join(f"{n} {v}" for n, v in views.items()), flush=True)
    if not os.path.isfile(modelrun.OSDI):
        sys.exit(f"model: {modelrun.OSDI} is not built (make {os.path.relpath(modelrun.OSDI, ROOT)})")

    # fit the model, then the filter on it
    def on_model():
        p = modelrun.ota_params(workdir, header, cells, CODE, rng=a.range)
        p["wiring"] = wiring.from_ladder() if a.standalone else wiring.from_netlist(netlist)
        print("model: wiring beyond the cells, per side, from " +
              ("top/ladder.sp's header (standalone)" if a.standalone else "the extracted macro") + ": " +
              ", ".join(f"{node} {farads * 1e15:.1f} fF" for node, farads in p["wiring"].items()), flush=True)
        print(f"model: fitted at code {CODE}, range {a.range}, on the {views['ota']} ota: "
              f"Cout {p['cout'] * 1e15:.1f} fF, Gm {p['gm'] * 1e6:.2f} uS", flush=True)
        return p, modelrun.model_sweep(workdir, header, p)

    # the transistor macro alongside
    try:
        with ThreadPoolExecutor(2) as pool:
            transistor = pool.submit(modelrun.transistor_sweep, workdir, header, macro, CODE, rng=a.range)
            fitted = pool.submit(on_model)
            p, (f_m, h_m) = fitted.result()
            f_t, h_t = transistor.result()
        edge_model = measure.edge_hz(f_m, h_m)
        edge_transistor = measure.edge_hz(f_t, h_t)
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"model: {e}")

    # figures
    error = 100 * (edge_model - edge_transistor) / edge_transistor
    figures = {
        "gm_us": p["gm"] * 1e6,
        "gm_ac_us": p["gm0"] * 1e6,
        "g3_ua_per_v3": p["g3"] * 1e6,
        "go_ns": p["go"] * 1e9,
        "cin_ff": p["cin"] * 1e15,
        "cout_ff": p["cout"] * 1e15,
        "ccm_ff": p["ccm"] * 1e15,
        "cbuf_ff": p["cbuf"] * 1e15,
        "tau_ns": p["tau"] * 1e9,
        "edge_model_mhz": edge_model / 1e6,
        "edge_transistor_mhz": edge_transistor / 1e6,
        "edge_error_signed_pct": error,
        "edge_error_pct": abs(error),
    }
    for k, v in figures.items():
        print(f"{k} = {v:.5g}")


if __name__ == "__main__":
    main()
