#!/usr/bin/env python3
"""Production trim bench of lectrimladder."""
import argparse
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import measure  # noqa: E402
from lectrimladder.trim import TrimError, trim_search  # noqa: E402

# trim point, whatever the run's own supply and temperature
TRIM_VDD, TRIM_TEMP = 3.3, 27.0
# limit on the sum of the five nodes' |cm - vcm|: the cmfbs hold millivolts, a dead node is volts
OP_CM_LIMIT_V = 0.1

# one AC sweep of the macro in the rows' fixture, after an operating-point check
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


# code pins b4..b0 of benches/fixture.sp
def code_params(code):
    return ".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


class Runner:
    def __init__(self, workdir, header, cells):
        self.workdir, self.header, self.cells = workdir, header, cells
        self.count = 0

    # one AC sweep at code; trim: at 3.3 V and 27 C
    def sweep(self, code, trim):
        self.count += 1
        tag = f"{'trim' if trim else 'meas'}_{code:02d}_{self.count}"

        # The trim point's .temp and .param vdd follow the header's, and ngspice
        # takes the last of each.
        deck = DECK.format(
            code=code, what="trim point 3.3 V, 27 C" if trim else "run's own supply and temperature",
            header=self.header, cells=self.cells, root=ROOT,
            trim_point=f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}" if trim else "",
            code_params=code_params(code), out=f"{tag}.txt")
        path = os.path.join(self.workdir, f"{tag}.sp")
        with open(path, "w") as f:
            f.write(deck)

        # run ngspice
        p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=self.workdir,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(self.workdir, f"{tag}.log"), "w") as f:
            f.write(p.stdout)
        errors = [l for l in p.stdout.splitlines() if l.lower().startswith("error")]
        if p.returncode != 0 or errors:
            raise RuntimeError(f"ngspice failed on {tag}.sp: {errors[:2] or p.returncode}")

        # check every node's common mode at vcm
        m = re.search(r"^op_cm_error_sum_v = (\S+)$", p.stdout, re.M)
        if not m:
            raise RuntimeError(f"{tag}.sp printed no operating-point check")
        if not float(m.group(1)) < OP_CM_LIMIT_V:
            raise RuntimeError(f"{tag}.sp: the nodes' common modes are {m.group(1)} V (sum) off vcm")
        return measure.read_ac(os.path.join(self.workdir, f"{tag}.txt"))


# outside signoff: tools/spicerun.py's header, which includes the cells
def standalone(corner, workdir):
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import spicerun  # noqa: E402
    c = spicerun.CORNERS[corner]
    os.makedirs(workdir, exist_ok=True)
    text = spicerun.header(corner, c["vdd"], c["temp"], 1, False)
    with open(os.path.join(workdir, "header.sp"), "w") as f:
        f.write(text)
    spicerun.write_spiceinit(workdir)
    return os.path.join(workdir, "header.sp"), "", c["vdd"], c["temp"]


# The search runs at 3.3 V and 27 C whatever the run's own point, so every
# supply and temperature point of one corner and seed shares one search: the
# first run of a signoff invocation does it under a lock, and the others read
# its result from the bench's folder, which signoff empties before each run.
def shared_search(workdir, header, netlist, search):
    key = hashlib.sha256()
    with open(header) as f:
        for line in f.read().splitlines()[1:]:
            if not line.startswith((".temp", ".param vdd")):
                key.update(line.encode() + b"\n")
    with open(netlist, "rb") as f:
        key.update(f.read())
    base = os.path.join(os.path.dirname(os.path.abspath(workdir)), f"trim_search_{key.hexdigest()[:16]}")

    with open(base + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(base + ".json"):
            with open(base + ".json") as f:
                found = json.load(f)
            print(f"trim: search shared from {os.path.basename(base)}.json", flush=True)
            return found
        found = search()
        with open(base + ".tmp", "w") as f:
            json.dump(found, f)
        os.replace(base + ".tmp", base + ".json")
        return found


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standalone", metavar="CORNER", help="run outside signoff at tt, slow or fast")
    a = ap.parse_args()

    # take the header, cells, run folder, supply and temperature
    if a.standalone:
        workdir = os.path.join(ROOT, "build", "blocks", f"trim.{a.standalone}")
        header, cells, vdd, temp = standalone(a.standalone, workdir)
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not os.environ.get(key):
                sys.exit(f"trim: {key} is not set (run under signoff, or with --standalone CORNER)")
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = ".include " + os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # probe at the trim point, each code once
    run = Runner(workdir, header, cells)
    cache = {}

    def probe(code):
        if code not in cache:
            cache[code] = run.sweep(code, trim=True)
            print(f"trim probe {len(cache)}: code {code}, edge {measure.edge_hz(*cache[code])/1e6:.4f} MHz",
                  flush=True)
        return cache[code]

    def search():
        res = trim_search(probe)
        return {"code": res["code"], "probes": res["probes"], "edge_untrimmed": measure.edge_hz(*probe(16))}

    try:
        # search, then code 16 for the untrimmed edge
        if a.standalone:
            res = search()
        else:
            res = shared_search(workdir, header, os.environ["SIGNOFF_NETLIST"], search)
        edge_untrimmed = res["edge_untrimmed"]

        # measure at the run's own supply and temperature, with the code held
        at_trim_point = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
        if not at_trim_point:
            print(f"trim: sweep at code {res['code']}, {vdd:g} V, {temp:g} C", flush=True)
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
