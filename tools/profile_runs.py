#!/usr/bin/env python3
"""Core-seconds of one trim run and one im3 run."""
import argparse
import importlib.util
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spicerun  # noqa: E402
from lectrimladder import measure  # noqa: E402
from lectrimladder.modelrun import run_deck  # noqa: E402
from lectrimladder.trim import trim_search  # noqa: E402

OUT = os.path.join(ROOT, "build", "profile")
SOLVERS = {"sparse": "", "klu": ".options klu"}
# ngspice's own account, printed by rusage
USAGE = "rusage time totiter"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
ITERATIONS = re.compile(r"^Total iterations = (\S+)", re.M)
LOAD = re.compile(r"^(Netlist loading time|Subckt and Param expansion time|Netlist parsing time)\s*=\s*(\S+)", re.M)


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches", "trim.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def account(text):
    """ngspice's running totals: analysis seconds and Newton iterations."""
    seconds, iterations = ANALYSIS.findall(text), ITERATIONS.findall(text)
    if not seconds or not iterations:
        raise RuntimeError("rusage printed no analysis time or iteration count")
    return float(seconds[-1]), int(iterations[-1])


class Profiled:
    """The trim bench's session, with ngspice's account after every batch."""

    def __init__(self, bench, workdir, header, cells):
        self.rows, self.total = [], (0.0, 0)
        start = time.time()
        self.session = bench.Session(workdir, header, cells)
        text = self.session.send(["rusage netloadtime netparsetime", USAGE], "load")
        load = sum(float(v) for _, v in LOAD.findall(text))
        self.rows.append(("netlist load and parse", time.time() - start, load, 0))
        self.total = account(text)

    def timed(self, tag, call):
        start = time.time()
        value = call()
        seconds, iterations = account(self.session.send([USAGE], f"account after {tag}"))
        self.rows.append((tag, time.time() - start, seconds - self.total[0], iterations - self.total[1]))
        self.total = (seconds, iterations)
        return value

    def probe(self, code, f_hz):
        return self.timed(f"probe code {code} at {f_hz / 1e6:.4f} MHz", lambda: self.session.probe(code, f_hz))

    def sweep(self, code):
        return self.timed(f"sweep at code {code}", lambda: self.session.sweep(code))


def profile_trim(a, workdir):
    bench = load_trim_bench()
    bench.SOLVER = SOLVERS[a.solver]
    os.environ["SPICERUN_EXTRACTED"] = "1"
    header, cells, vdd, temp = bench.standalone("tt", workdir)
    run = Profiled(bench, workdir, header, cells)
    try:
        predict = run.session.predict if a.search == "predict" else None
        res = trim_search(run.probe, predict=predict)
        f, h = run.sweep(16)
        f, h = run.sweep(res["code"])
    finally:
        run.session.close()

    # the rows' measurements on the last sweep
    start = time.time()
    figures = (measure.edge_hz(f, h), measure.ripple_db(f, h), measure.atten_db(f, h), measure.last_peak_db(f, h))
    run.rows.append(("measurements (Python)", time.time() - start, 0.0, 0))
    print(f"code {res['code']}, c* {res['c_star']}, {res['n_probes']} probes, edge {figures[0] / 1e6:.4f} MHz")

    # a held point's own sweep: a deck of its own, loaded afresh
    deck = bench.DECK.format(code=res["code"], rng=0, header=header, cells=cells, root=ROOT, keep_op=bench.KEEP_OP,
                             solver=bench.SOLVER, cm_check=bench.CM_CHECK + "\n" + USAGE +
                             "\nrusage netloadtime netparsetime", code_params=bench.code_params(res["code"]),
                             sweep=bench.SWEEP_AC, out="held.txt")
    start = time.time()
    text = run_deck(workdir, "held", deck, outputs=["held.txt"])
    seconds, iterations = account(text)
    load = sum(float(v) for _, v in LOAD.findall(text))
    run.rows.append(("held point: load, op and sweep in a deck", time.time() - start, seconds + load, iterations))
    return run.rows


def profile_im3(a, workdir):
    with open(a.deck) as f:
        lines = f.read().splitlines()

    # ngspice's account after every transient, and after the load
    deck = []
    for line in lines:
        deck.append(line)
        if line.strip() == "set num_threads=1":
            deck.append("rusage netloadtime netparsetime")
        if line.split()[:1] == ["tran"]:
            deck.append(USAGE)
    text = lines[0] + "\n" + spicerun.header("tt", 3.3, 27, 1, False, True) + "\n".join(deck[1:]) + "\n"
    for name in os.listdir(workdir):
        if name.startswith("im3_c"):
            os.remove(os.path.join(workdir, name))
    spicerun.write_spiceinit(workdir)
    start = time.time()
    log = run_deck(workdir, "im3", text)
    wall = time.time() - start
    rows = [("netlist load and parse", None, sum(float(v) for _, v in LOAD.findall(log)), 0)]
    # Every transient after the first follows the deck's reset, which starts
    # ngspice's totals again, so each account is that transient's alone.
    for n, (seconds, iterations) in enumerate(zip(ANALYSIS.findall(log), ITERATIONS.findall(log))):
        rows.append((f"transient {n + 1} (op and record)", None, float(seconds), int(iterations)))
    rows.append(("whole deck", wall, None, None))

    # the post's FFTs
    start = time.time()
    post = os.path.join(ROOT, "benches", "im3_post.py")
    code = os.system(f"cd {ROOT} && SPICERUN_DIR={workdir} {sys.executable} {post}")
    if code:
        raise RuntimeError(f"im3_post failed ({code})")
    rows.append(("post (Python)", time.time() - start, 0.0, 0))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="bench", required=True)
    t = sub.add_parser("trim", help="a nominal trim run at tt, extracted leaves")
    t.add_argument("--solver", choices=sorted(SOLVERS), default="klu")
    t.add_argument("--search", choices=("bisect", "predict"), default="predict")
    i = sub.add_parser("im3", help="an im3 deck at tt, extracted leaves")
    i.add_argument("deck", nargs="?", default=os.path.join(ROOT, "benches", "im3.sp"),
                   help="the deck with its own options (default benches/im3.sp)")
    a = ap.parse_args()

    # one run folder a profile
    if a.bench == "trim":
        name = f"trim.{a.solver}.{a.search}"
    else:
        name = "im3." + os.path.splitext(os.path.basename(a.deck))[0]
    workdir = os.path.join(OUT, name)
    os.makedirs(workdir, exist_ok=True)
    print(f"profile_runs: {name} at tt, in {workdir}", file=sys.stderr, flush=True)
    rows = profile_trim(a, workdir) if a.bench == "trim" else profile_im3(a, workdir)

    # table: wall seconds, ngspice's analysis seconds, Newton iterations
    print(f"| step | wall s | ngspice s | iterations |\n|---|---|---|---|")
    for tag, wall, seconds, iterations in rows:
        cells = ["" if x is None else f"{x:.1f}" if isinstance(x, float) else str(x) for x in (wall, seconds, iterations)]
        print(f"| {tag} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as e:
        sys.exit(f"profile_runs: {e}")
