#!/usr/bin/env python3
"""trim: the production trim of lectrimladder, run on the transistor macro.

A command bench of signoff (and the production procedure): at 3.3 V and 27 C,
whatever the run's own supply and temperature, it searches the code with
lectrimladder.trim.trim_search (design review R2: each probe is one AC sweep;
bisection on that sweep's passband edge against 1.00 MHz, after checking that
codes 0 and 31 bracket it; the nearer neighbour wins). Then, with that code held,
it sweeps the macro at the run's own supply and temperature and prints

    code, edge_mhz, ripple_db, atten_db, gain_1mhz_db, last_peak_db,
    edge_untrimmed_mhz (code 16 at 3.3 V, 27 C)

Each sweep is a plain ngspice deck that includes $SIGNOFF_HEADER (the corner's
models, seed, .temp, .param vdd) and $SIGNOFF_NETLIST, then the rows' common
fixture, benches/fixture.sp (the macro, its supply, reference, code pins,
source and loads); trim sweeps add `.temp 27` and `.param vdd=3.3` after the
header, and ngspice takes the last of each. signoff gives a command bench
the netlist of its one cell (the ota, schematic or extracted); the other leaf
cells, which signoff does not give it, come from cells/ as they stand.
Outside signoff, tools/spicerun.py's header stands in (--standalone CORNER).
Exits non-zero when a simulation or a measurement fails.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import measure  # noqa: E402
from lectrimladder.trim import TrimError, trim_search  # noqa: E402

TRIM_VDD, TRIM_TEMP = 3.3, 27.0
# Sum over the five nodes of |common mode - vcm| that an operating point may
# show (the cmfbs hold each within a few mV; a dead or railed node is volts).
OP_CM_LIMIT_V = 0.1

DECK = """trim probe: macro AC response at code {code} ({what})
.include {header}
{cells}
{trim_point}
{code_params}
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include {root}/benches/fixture.sp
.control
set num_threads=1
op
let e1 = abs((v(xdut.xcore.xladder.n1p)+v(xdut.xcore.xladder.n1n))/2 - v(vcm))
let e2 = abs((v(xdut.xcore.xladder.n2p)+v(xdut.xcore.xladder.n2n))/2 - v(vcm))
let e3 = abs((v(xdut.xcore.xladder.n3p)+v(xdut.xcore.xladder.n3n))/2 - v(vcm))
let e4 = abs((v(xdut.xcore.xladder.n4p)+v(xdut.xcore.xladder.n4n))/2 - v(vcm))
let e5 = abs((v(xdut.xcore.n5p)+v(xdut.xcore.n5n))/2 - v(vcm))
let ecm = maximum(e1) + maximum(e2) + maximum(e3) + maximum(e4) + maximum(e5)
echo "op_cm_error_sum_v = $&ecm"
ac dec 200 1e4 6e6
let h = v(outp) - v(outn)
wrdata {out} h
.endc
.end
"""


def code_params(code):
    """The code as benches/fixture.sp takes it: b4..b0, each 0 or 1."""
    return ".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


class Runner:
    def __init__(self, workdir, header, cells):
        self.workdir, self.header, self.cells = workdir, header, cells
        self.count = 0

    def sweep(self, code, trim):
        """One AC sweep of the macro at code; trim=True: at 3.3 V and 27 C."""
        self.count += 1
        tag = f"{'trim' if trim else 'meas'}_{code:02d}_{self.count}"
        deck = DECK.format(
            code=code, what="trim point 3.3 V, 27 C" if trim else "run's own supply and temperature",
            header=self.header, cells=self.cells, root=ROOT,
            trim_point=f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}" if trim else "",
            code_params=code_params(code), out=f"{tag}.txt")
        path = os.path.join(self.workdir, f"{tag}.sp")
        with open(path, "w") as f:
            f.write(deck)
        p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=self.workdir,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(self.workdir, f"{tag}.log"), "w") as f:
            f.write(p.stdout)
        errors = [l for l in p.stdout.splitlines() if l.lower().startswith("error")]
        if p.returncode != 0 or errors:
            raise RuntimeError(f"ngspice failed on {tag}.sp: {errors[:2] or p.returncode}")
        # The operating point is checked, not trusted: every integrating node's
        # common mode must sit at vcm (the cmfbs hold it within millivolts).
        m = re.search(r"^op_cm_error_sum_v = (\S+)$", p.stdout, re.M)
        if not m:
            raise RuntimeError(f"{tag}.sp printed no operating-point check")
        if not float(m.group(1)) < OP_CM_LIMIT_V:
            raise RuntimeError(f"{tag}.sp: the nodes' common modes are {m.group(1)} V (sum) off vcm")
        return measure.read_ac(os.path.join(self.workdir, f"{tag}.txt"))


def other_cells(netlist):
    """.include lines for the leaf cells that the given netlist does not define."""
    with open(netlist) as f:
        given = {l.split()[1].lower() for l in f if l.lower().startswith(".subckt")}
    if not given:
        raise SystemExit(f"trim: no .subckt in {netlist}")
    lines = [f".include {netlist}"]
    for name in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        if name.endswith(".sp") and name[:-3].lower() not in given:
            lines.append(f".include {os.path.join(ROOT, 'cells', name)}")
    return "\n".join(lines)


def standalone(corner, workdir):
    """Header and cells as tools/spicerun.py writes them, for use outside signoff."""
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import spicerun  # noqa: E402
    c = spicerun.CORNERS[corner]
    os.makedirs(workdir, exist_ok=True)
    text = spicerun.header(corner, c["vdd"], c["temp"], 1, False)
    with open(os.path.join(workdir, "header.sp"), "w") as f:
        f.write(text)
    spicerun.write_spiceinit(workdir)
    return os.path.join(workdir, "header.sp"), "", c["vdd"], c["temp"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standalone", metavar="CORNER", help="run outside signoff at tt, slow or fast")
    a = ap.parse_args()
    if a.standalone:
        workdir = os.path.join(ROOT, "build", "blocks", f"trim.{a.standalone}")
        header, cells, vdd, temp = standalone(a.standalone, workdir)
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not os.environ.get(key):
                sys.exit(f"trim: {key} is not set (run under signoff, or with --standalone CORNER)")
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = other_cells(os.environ["SIGNOFF_NETLIST"])
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    run = Runner(workdir, header, cells)
    cache = {}

    def probe(code):
        if code not in cache:
            cache[code] = run.sweep(code, trim=True)
        return cache[code]

    try:
        res = trim_search(probe)
        f16, h16 = probe(16)
        edge_untrimmed = measure.edge_hz(f16, h16)
        at_trim_point = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
        f, h = probe(res["code"]) if at_trim_point else run.sweep(res["code"], trim=False)
        figures = {
            "code": res["code"],
            "edge_mhz": measure.edge_hz(f, h) / 1e6,
            "ripple_db": measure.ripple_db(f, h),
            "atten_db": measure.atten_db(f, h),
            "gain_1mhz_db": measure.gain_at_db(f, h, 1e6),
            "last_peak_db": measure.last_peak_db(f, h),
            "edge_untrimmed_mhz": edge_untrimmed / 1e6,
        }
    except (TrimError, RuntimeError, ValueError, OSError) as e:
        sys.exit(f"trim: {e}")
    print("trim probes (code, edge MHz): " + ", ".join(f"({c}, {e/1e6:.4f})" for c, e in res["probes"]))
    for k, v in figures.items():
        print(f"{k} = {v}" if k == "code" else f"{k} = {v:.4f}")


if __name__ == "__main__":
    main()
