#!/usr/bin/env python3
"""Production trim bench of lectrimladder."""
import argparse
import fcntl
import glob
import hashlib
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import measure  # noqa: E402
from lectrimladder.modelrun import OP_CHECK, OP_CM_LIMIT_V  # noqa: E402
from lectrimladder.trim import TrimError, trim_search  # noqa: E402

# trim point, whatever the run's own supply and temperature
TRIM_VDD, TRIM_TEMP = 3.3, 27.0
# one AC sweep of the macro in the rows' fixture, after the operating-point check
DECK = """trim sweep: macro AC response at code {code} ({what})
.include {header}
{cells}
{trim_point}
{code_params}
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include {root}/benches/fixture.sp
.control
set num_threads=1
{op_check}
ac dec 200 1e4 6e6
let h = v(outp) - v(outn)
wrdata {out} h
.endc
.end
"""

# one tester probe: the gain at f against 10 kHz, after the operating-point check
PROBE_DECK = """trim probe: macro gain at {f_mhz:.4f} MHz against 10 kHz at code {code} (trim point 3.3 V, 27 C)
.include {header}
{cells}
{trim_point}
{code_params}
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include {root}/benches/fixture.sp
.control
set num_threads=1
{op_check}
* ac lin 2 returns one point, so three points span 10 kHz .. f
ac lin 3 1e4 {f_hz:.9g}
let h = v(outp) - v(outn)
let npts = length(frequency)
let ref_hz = real(frequency[0])
let f_hz = real(frequency[2])
let gain_db = db(h[2]) - db(h[0])
echo "probe_points = $&npts"
echo "probe_ref_hz = $&ref_hz"
echo "probe_f_hz = $&f_hz"
echo "probe_gain_db = $&gain_db"
.endc
.end
"""
PROBE_NAMES = ("probe_points", "probe_ref_hz", "probe_f_hz", "probe_gain_db")
# ngspice echoes six significant digits
PROBE_HZ_TOL = 1e-5

# files besides the header and cells that the search's result rests on
SEARCH_SOURCES = ("top/*.sp", "benches/fixture.sp", "benches/nodeset.sp", "benches/trim.py",
                  "lectrimladder/trim.py", "lectrimladder/measure.py", "lectrimladder/modelrun.py")


# code pins b4..b0 of benches/fixture.sp
def code_params(code):
    return ".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


# The trim point's .temp and .param vdd follow the header's, and ngspice
# takes the last of each.
TRIM_POINT = f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}"


def printed(text, name, tag):
    """The one number that a deck printed under name."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{tag}.sp printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"{tag}.sp printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{tag}.sp printed {name} = {found[0]}")
    return value


class Runner:
    def __init__(self, workdir, header, cells):
        self.workdir, self.header, self.cells = workdir, header, cells
        self.count = 0

    def run(self, tag, deck):
        """ngspice on deck, with every node's common mode checked; its output."""
        with open(os.path.join(self.workdir, f"{tag}.sp"), "w") as f:
            f.write(deck)

        # Run ngspice with stderr apart: its notes (gmin stepping) land
        # mid-line in the buffered stdout when both share one pipe.
        p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=self.workdir,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        with open(os.path.join(self.workdir, f"{tag}.log"), "w") as f:
            f.write(p.stdout + "\n* stderr\n" + p.stderr)
        errors = [l for l in (p.stdout + "\n" + p.stderr).splitlines() if l.lower().startswith("error")]
        if p.returncode != 0 or errors:
            raise RuntimeError(f"ngspice failed on {tag}.sp: {errors[:2] or p.returncode}")

        # check every node's common mode at vcm
        cm = printed(p.stdout, "op_cm_error_sum_v", tag)
        if not cm < OP_CM_LIMIT_V:
            raise RuntimeError(f"{tag}.sp: the nodes' common modes are {cm:g} V (sum) off vcm")
        return p.stdout

    # one AC sweep at code; trim: at 3.3 V and 27 C
    def sweep(self, code, trim):
        self.count += 1
        tag = f"{'trim' if trim else 'meas'}_{code:02d}_{self.count}"
        deck = DECK.format(
            code=code, what="trim point 3.3 V, 27 C" if trim else "run's own supply and temperature",
            header=self.header, cells=self.cells, root=ROOT, trim_point=TRIM_POINT if trim else "",
            op_check=OP_CHECK, code_params=code_params(code), out=f"{tag}.txt")
        self.run(tag, deck)
        return measure.read_ac(os.path.join(self.workdir, f"{tag}.txt"))

    # one probe at the trim point: gain in dB at f_hz against 10 kHz
    def probe(self, code, f_hz):
        self.count += 1
        tag = f"probe_{code:02d}_{self.count}"
        deck = PROBE_DECK.format(
            code=code, f_hz=f_hz, f_mhz=f_hz / 1e6, header=self.header, cells=self.cells, root=ROOT,
            trim_point=TRIM_POINT, op_check=OP_CHECK, code_params=code_params(code))
        text = self.run(tag, deck)

        # read the probe strictly
        points, ref_hz, at_hz, gain = (printed(text, name, tag) for name in PROBE_NAMES)
        if points != 3:
            raise RuntimeError(f"{tag}.sp: the AC analysis gave {points:g} points, not 3")
        for want, got in ((10e3, ref_hz), (f_hz, at_hz)):
            if abs(got / want - 1) > PROBE_HZ_TOL:
                raise RuntimeError(f"{tag}.sp: probed {got:g} Hz, not {want:g} Hz")
        print(f"trim probe {self.count}: code {code}, {f_hz / 1e6:.4f} MHz, {gain:.4f} dB", flush=True)
        return gain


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


def search_key(header, netlist):
    """Hash of all that the search's result rests on, except the run's own supply and temperature."""
    key = hashlib.sha256()
    with open(header) as f:
        for line in f.read().splitlines()[1:]:
            if not line.startswith((".temp", ".param vdd")):
                key.update(line.encode() + b"\n")
    with open(netlist, "rb") as f:
        key.update(f.read())
    for pattern in SEARCH_SOURCES:
        paths = sorted(glob.glob(os.path.join(ROOT, pattern)))
        if not paths:
            raise RuntimeError(f"no file matches {pattern} for the search's cache key")
        for path in paths:
            key.update(os.path.relpath(path, ROOT).encode() + b"\0")
            with open(path, "rb") as f:
                key.update(f.read())
    return key.hexdigest()[:16]


# The search runs at 3.3 V and 27 C whatever the run's own point, so every
# supply and temperature point of one corner and seed shares one search: the
# first run does it under a lock, and the others read its result, or its
# failure, from the bench's folder.
def shared_search(workdir, header, netlist, search):
    base = os.path.join(os.path.dirname(os.path.abspath(workdir)), f"trim_search_{search_key(header, netlist)}")

    with open(base + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(base + ".json"):
            with open(base + ".json") as f:
                found = json.load(f)
            print(f"trim: search shared from {os.path.basename(base)}.json", flush=True)
        else:
            try:
                found = search()
            except (TrimError, RuntimeError, ValueError) as e:
                found = {"error": str(e)}
            with open(base + ".tmp", "w") as f:
                json.dump(found, f)
            os.replace(base + ".tmp", base + ".json")
    if "error" in found:
        raise TrimError(found["error"])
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
    run = Runner(workdir, header, cells)

    # search by probes, then sweep code 16 for the untrimmed edge
    def search():
        res = trim_search(run.probe)
        print("trim: sweep at code 16 for the untrimmed edge", flush=True)
        edge_untrimmed = measure.edge_hz(*run.sweep(16, trim=True))
        return {"code": res["code"], "c_star": res["c_star"], "probes": res["probes"],
                "n_probes": res["n_probes"], "edge_untrimmed": edge_untrimmed}

    try:
        if a.standalone:
            res = search()
        else:
            res = shared_search(workdir, header, os.environ["SIGNOFF_NETLIST"], search)

        # sweep the chosen code at the run's own supply and temperature
        at_trim_point = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
        print(f"trim: sweep at code {res['code']}, {vdd:g} V, {temp:g} C", flush=True)
        f, h = run.sweep(res["code"], trim=at_trim_point)
        figures = {
            "code": res["code"],
            "c_star": res["c_star"],
            "n_probes": res["n_probes"],
            "edge_mhz": measure.edge_hz(f, h) / 1e6,
            "ripple_db": measure.ripple_db(f, h),
            "atten_db": measure.atten_db(f, h),
            "gain_1mhz_db": measure.gain_at_db(f, h, 1e6),
            "last_peak_db": measure.last_peak_db(f, h),
            "edge_untrimmed_mhz": res["edge_untrimmed"] / 1e6,
        }
    except (TrimError, RuntimeError, ValueError, OSError) as e:
        sys.exit(f"trim: {e}")
    print("trim probes: " + ", ".join(f"({c}, {f_hz / 1e6:.4f} MHz, {g:.4f} dB)" for c, f_hz, g in res["probes"]))
    for k, v in figures.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")


if __name__ == "__main__":
    main()
