#!/usr/bin/env python3
"""Production trim bench of lectrimladder."""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import drawn, measure  # noqa: E402
from lectrimladder.modelrun import CM_CHECK, OP_CM_LIMIT_V, ngspice_errors, run_deck  # noqa: E402
from lectrimladder.trim import (BISECT_DB, TARGET_HZ, TARGETS_HZ, TrimError, predicted_start,  # noqa: E402
                                row_ends, trim_search)

# trim point, whatever the run's own supply and temperature
TRIM_VDD, TRIM_TEMP = 3.3, 27.0
SWEEP_AC = "ac dec 200 1e4 6e6"

# AC analyses keep their operating point (keepopinfo) as the plot before
# them, so the common-mode check reads it there: an op of its own would cost
# as much again.
KEEP_OP = ".option keepopinfo"

# KLU solves the operating point's 8501 equations in about 0.6 of Sparse's
# time, with the same sweep to 2e-7 (doc/notes/run-costs.md); never for .noise.
SOLVER = ".options klu"

# One AC sweep of the macro in the rows' harness, and the operating-point
# check. The macro comes from the cells' lines alone: $SIGNOFF_NETLIST under
# signoff (design review R24).
DECK = """trim sweep: macro AC response at code {code}, range {rng} (run's own supply and temperature)
.include {header}
{cells}
{code_params}
.param rng={rng}
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include {root}/benches/harness.sp
.include {root}/benches/nodeset.sp
{keep_op}
{solver}
.control
set num_threads=1
{sweep}
let h = v(outp) - v(outn)
wrdata {out} h
setplot previous
{cm_check}
.endc
.end
"""

# The search's session: the macro at the trim point, loaded once. Each probe
# sets the code pins' sources, then runs an AC analysis and the
# operating-point check in the same ngspice process.
SESSION_DECK = """trim search: the macro at the trim point 3.3 V, 27 C, range {rng}, code pins set by alter
.include {header}
{cells}
{trim_point}
{code_params}
.param rng={rng}
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include {root}/benches/harness.sp
.include {root}/benches/nodeset.sp
{keep_op}
{solver}
.end
"""

# one tester probe: the gain at f against 10 kHz, from point {index} of a
# linear sweep from 10 kHz
PROBE = """ac lin {points} 1e4 {stop_hz:.9g}
let h = v(outp) - v(outn)
let npts = length(frequency)
let ref_hz = real(frequency[0])
let f_hz = real(frequency[{index}])
let gain_db = db(h[{index}]) - db(h[0])
echo "probe_points = $&npts"
echo "probe_ref_hz = $&ref_hz"
echo "probe_f_hz = $&f_hz"
echo "probe_gain_db = $&gain_db"
"""
# ac lin 2 returns one point, so three points span 10 kHz .. f
PROBE_POINTS = 3
# The bracket's probes sweep on to 2 MHz in 10 kHz steps, which holds the
# row ends of both ranges as points (0.98 and 1.02 MHz, 0.49 and 0.51 MHz),
# so each also gives where its code reads -1.5 dB for the prediction. The
# extra points cost a small part of the operating point.
BRACKET_STEP_HZ, BRACKET_STOP_HZ = 10e3, 2e6
PROBE_NAMES = ("probe_points", "probe_ref_hz", "probe_f_hz", "probe_gain_db")
# ngspice echoes six significant digits
PROBE_HZ_TOL = 1e-5
# a session's reply to one batch of commands ends at this line
MARK = "trim_session_done"

# The trim point's .temp and .param vdd follow the header's, and ngspice
# takes the last of each.
TRIM_POINT = f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}"


# code pins b4..b0 of benches/harness.sp
def code_params(code):
    return ".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


# The code pins' sources VB4..VB0 of benches/harness.sp, set in place: no
# reset, so no new parse of the netlist.
def alter_code(code):
    return [f"alter vb{bit} dc={TRIM_VDD * ((code >> bit) & 1):g}" for bit in range(4, -1, -1)]


def printed(text, name, tag):
    """The one number that a deck printed under name."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{tag} printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"{tag} printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{tag} printed {name} = {found[0]}")
    return value


def check_op(text, tag):
    """Every node's common mode at vcm, from the operating-point check's line."""
    cm = printed(text, "op_cm_error_sum_v", tag)
    if not cm < OP_CM_LIMIT_V:
        raise RuntimeError(f"{tag}: the nodes' common modes are {cm:g} V (sum) off vcm")


def probe_plan(f_hz, target_hz=TARGET_HZ):
    """Points, stop and index of f of a probe's sweep from 10 kHz, for the trim to target_hz."""
    if f_hz in row_ends(target_hz):
        points = round((BRACKET_STOP_HZ - 10e3) / BRACKET_STEP_HZ) + 1
        index = round((f_hz - 10e3) / BRACKET_STEP_HZ)
        if abs(10e3 + index * BRACKET_STEP_HZ - f_hz) > PROBE_HZ_TOL * f_hz:
            raise RuntimeError(f"{f_hz:g} Hz is not on the bracket's {BRACKET_STEP_HZ:g} Hz grid")
        return points, BRACKET_STOP_HZ, index
    return PROBE_POINTS, f_hz, PROBE_POINTS - 1


def probe_gain(text, f_hz, tag, target_hz=TARGET_HZ):
    """The gain that one probe printed, after checking what it probed."""
    points, ref_hz, at_hz, gain = (printed(text, name, tag) for name in PROBE_NAMES)
    planned = probe_plan(f_hz, target_hz)[0]
    if points != planned:
        raise RuntimeError(f"{tag}: the AC analysis gave {points:g} points, not {planned}")
    for want, got in ((10e3, ref_hz), (f_hz, at_hz)):
        if abs(got / want - 1) > PROBE_HZ_TOL:
            raise RuntimeError(f"{tag}: probed {got:g} Hz, not {want:g} Hz")
    return gain


def sweep_deck(header, cells, code, rng, out):
    """The batch deck of one sweep at code, range rng."""
    return DECK.format(code=code, rng=rng, header=header, cells=cells, root=ROOT, keep_op=KEEP_OP, solver=SOLVER,
                       cm_check=CM_CHECK, code_params=code_params(code), sweep=SWEEP_AC, out=out)


def session_deck(header, cells, rng):
    """The search's session deck at range rng, loaded at code 16."""
    return SESSION_DECK.format(header=header, cells=cells, trim_point=TRIM_POINT, rng=rng,
                               code_params=code_params(16), root=ROOT, keep_op=KEEP_OP, solver=SOLVER)


# one batch deck, for the sweep at the run's own supply and temperature
def sweep(workdir, header, cells, code, rng=0):
    tag = f"meas_{code:02d}"
    deck = sweep_deck(header, cells, code, rng, f"{tag}.txt")
    check_op(run_deck(workdir, tag, deck, outputs=[f"{tag}.txt"]), f"{tag}.sp")
    return measure.read_ac(os.path.join(workdir, f"{tag}.txt"))


def figures(f, h, target_hz):
    """The trimmed sweep's figures: ripple over 10 kHz..0.9 f0, attenuation over 2 f0..5 f0."""
    return {
        "edge_mhz": measure.edge_hz(f, h) / 1e6,
        "ripple_db": measure.ripple_db(f, h, 10e3, 0.9 * target_hz),
        "atten_db": measure.atten_db(f, h, 2 * target_hz, 5 * target_hz),
        "gain_1mhz_db": measure.gain_at_db(f, h, 1e6),
        "gain_f0_db": measure.gain_at_db(f, h, target_hz),
        "last_peak_db": measure.last_peak_db(f, h),
    }


class Session:
    """The search's ngspice process in pipe mode, fed one batch of commands at a time."""

    def __init__(self, workdir, header, cells, rng=0):
        self.workdir, self.batches, self.count = workdir, 0, 0
        self.target_hz = TARGETS_HZ[rng]
        # where the codes that the bracket swept read -1.5 dB, or the reason for none
        self.levels = {}
        with open(os.path.join(workdir, "trim_session.sp"), "w") as f:
            f.write(session_deck(header, cells, rng))
        self.log = open(os.path.join(workdir, "trim_session.log"), "w")
        self.err = open(os.path.join(workdir, "trim_session.err"), "w+")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=self.err, text=True)
        self.send(["set num_threads=1", "source trim_session.sp"], "loading trim_session.sp")

    def send(self, commands, tag):
        """Run commands; what ngspice printed, failing on any error that it reports."""
        self.batches += 1
        mark = f"{MARK} {self.batches}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"trim session: ngspice ended before {tag}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise RuntimeError(f"trim session: ngspice ended during {tag} (exit {self.process.wait()})")
        self.log.flush()
        text = "".join(lines)
        self.err.seek(0)
        errors = ngspice_errors(text + "\n" + self.err.read())
        if errors:
            raise RuntimeError(f"trim session: ngspice failed during {tag}: {errors[:2]}")
        return text

    def analyse(self, code, lines, tag):
        """At code: the lines of one AC analysis, then the check of its operating point."""
        commands = ["destroy all"] + alter_code(code) + lines + ["setplot previous"]
        text = self.send(commands + CM_CHECK.splitlines(), tag)
        check_op(text, tag)
        return text

    # one probe at the trim point: gain in dB at f_hz against 10 kHz
    def probe(self, code, f_hz):
        self.count += 1
        tag = f"probe {self.count} (code {code}, {f_hz / 1e6:.4f} MHz)"
        points, stop_hz, index = probe_plan(f_hz, self.target_hz)
        lines = PROBE.format(points=points, stop_hz=stop_hz, index=index).splitlines()
        out = self.fresh(f"probe_{self.count}.txt")
        if points > PROBE_POINTS:
            lines.append(f"wrdata {out} h")
        gain = probe_gain(self.analyse(code, lines, tag), f_hz, tag, self.target_hz)
        print(f"trim probe {self.count}: code {code}, {f_hz / 1e6:.4f} MHz, {gain:.4f} dB", flush=True)

        # where a bracket code reads -1.5 dB, for the prediction
        if points > PROBE_POINTS:
            try:
                f, h = measure.read_ac(os.path.join(self.workdir, out))
                self.levels[code] = measure.edge_hz(f, h, drop_db=-BISECT_DB)
            except (OSError, ValueError) as e:
                self.levels[code] = f"no -1.5 dB point in its sweep ({e})"
        return gain

    def predict(self):
        """The code at which the search for c* starts, or None to bisect."""
        ends = [self.levels.get(code, "not swept") for code in (0, 31)]
        if any(isinstance(e, str) for e in ends):
            print(f"trim: no prediction, codes 0 and 31: {ends[0]}; {ends[1]}", flush=True)
            return None
        code = predicted_start(*ends, target_hz=self.target_hz)
        start = "bisecting" if code is None else f"search starts at code {code}"
        print(f"trim: -1.5 dB at {ends[0] / 1e6:.4f} MHz (code 0) and {ends[1] / 1e6:.4f} MHz (code 31), "
              f"{start}", flush=True)
        return code

    def fresh(self, name):
        """name, with any old copy in the run folder removed."""
        if os.path.exists(os.path.join(self.workdir, name)):
            os.remove(os.path.join(self.workdir, name))
        return name

    # one full sweep at the trim point
    def sweep(self, code):
        tag = f"sweep at code {code}"
        out = self.fresh(f"session_{code:02d}.txt")
        self.analyse(code, [SWEEP_AC, "let h = v(outp) - v(outn)", f"wrdata {out} h"], tag)
        return measure.read_ac(os.path.join(self.workdir, out))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()
        self.err.close()


# outside signoff: tools/spicerun.py's header, which includes the leaves, and
# the schematic macro
def standalone(corner, workdir):
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import spicerun  # noqa: E402
    c = spicerun.CORNERS[corner]
    os.makedirs(workdir, exist_ok=True)
    text = spicerun.header(corner, c["vdd"], c["temp"], 1, False)
    with open(os.path.join(workdir, "header.sp"), "w") as f:
        f.write(text)
    spicerun.write_spiceinit(workdir)
    return os.path.join(workdir, "header.sp"), f".include {os.path.join(ROOT, drawn.SCHEMATIC)}", c["vdd"], c["temp"]


def arguments(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standalone", metavar="CORNER", help="run outside signoff at tt, slow or fast")
    ap.add_argument("--range", type=int, choices=sorted(TARGETS_HZ), default=0, dest="rng",
                    help="cutoff range, the rng pin: " + ", ".join(
                        f"{r} trims to {hz / 1e6:g} MHz" for r, hz in sorted(TARGETS_HZ.items())))
    return ap.parse_args(argv)


def main():
    a = arguments()
    target_hz = TARGETS_HZ[a.rng]

    # take the header, cells, run folder, supply and temperature
    if a.standalone:
        run = f"trim.{a.standalone}" + (f".rng{a.rng}" if a.rng else "")
        workdir = os.path.join(ROOT, "build", "blocks", run)
        header, cells, vdd, temp = standalone(a.standalone, workdir)
        print(f"trim: {drawn.MACRO} from {drawn.SCHEMATIC}, the schematic (standalone, not the drawn macro)",
              flush=True)
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not os.environ.get(key):
                sys.exit(f"trim: {key} is not set (run under signoff, or with --standalone CORNER)")
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

        # check that the netlist holds the drawn macro
        netlist = os.environ["SIGNOFF_NETLIST"]
        try:
            ref = drawn.reference()
            print("trim: " + drawn.check(netlist, ref).summary(ref), flush=True)
        except drawn.NetlistError as e:
            sys.exit(f"trim: {e}")
        cells = f".include {netlist}"

    try:
        # This run's own search by probes at the trim point, in one ngspice
        # session. A nominal run at the trim point also sweeps code 16 for the
        # untrimmed edge.
        at_trim_point = abs(vdd - TRIM_VDD) < 1e-6 and abs(temp - TRIM_TEMP) < 1e-6
        untrimmed = at_trim_point and "_mismatch" not in open(header).read()
        print(f"trim: range {a.rng}, to {target_hz / 1e6:.2f} MHz", flush=True)
        session = Session(workdir, header, cells, a.rng)
        try:
            res = trim_search(session.probe, predict=session.predict, target_hz=target_hz)
            if untrimmed:
                print("trim: sweep at code 16 for the untrimmed edge", flush=True)
                edge_untrimmed = measure.edge_hz(*session.sweep(16))
            if at_trim_point:
                print(f"trim: sweep at code {res['code']}, {vdd:g} V, {temp:g} C (trim point)", flush=True)
                f, h = session.sweep(res["code"])
        finally:
            session.close()

        # sweep the chosen code at the run's own supply and temperature
        if not at_trim_point:
            print(f"trim: sweep at code {res['code']}, {vdd:g} V, {temp:g} C", flush=True)
            f, h = sweep(workdir, header, cells, res["code"], a.rng)
        results = {"code": res["code"], "c_star": res["c_star"], "n_probes": res["n_probes"]}
        results.update(figures(f, h, target_hz))
        if untrimmed:
            results["edge_untrimmed_mhz"] = edge_untrimmed / 1e6
    except (TrimError, RuntimeError, ValueError, OSError) as e:
        sys.exit(f"trim: {e}")
    print("trim probes: " + ", ".join(f"({c}, {f_hz / 1e6:.4f} MHz, {g:.4f} dB)" for c, f_hz, g in res["probes"]))
    for k, v in results.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")


if __name__ == "__main__":
    main()
