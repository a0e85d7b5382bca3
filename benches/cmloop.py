#!/usr/bin/env python3
"""Common-mode loop bench of lectrimladder: each node's loop gain, opened in the drawn macro."""
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import drawn  # noqa: E402
from lectrimladder.modelrun import run_deck  # noqa: E402
from lectrimladder.probes import NODES  # noqa: E402

CODE = 16
OPENED = f"{drawn.MACRO}_open"
# The operating point is the same in every AC analysis but ngspice solves it
# again for each, through gmin stepping (about 10 s at tt). A first pass
# solves it once from benches/nodeset.sp and writes every node's voltage; the
# AC pass starts Newton there, which converges at once to the same point.
OP_PASS = """op
wrnodev cmloop_op.ic"""

# The drawn macro holds no open loop, so the bench opens each one in a copy
# of the loaded netlist (drawn.open_loops): the otas' controlled sinks of
# node k take their gates from port co_k, and cmc_k, the cmfb's output, is a
# port beside it.
DECK = """cmloop: common-mode loop gain at code {code}, range {rng}
.include {header}
.include {opened_path}
.param rng={rng}

* supply, the host's reference and code {code}
VDD vdd 0 {{vdd}}
XREF iref vdd 0 hostref
.include {root}/benches/hostref.sp
{code_pins}
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k

* range pin through 10 kOhm
VRNG cr 0 {{rng*vdd}}
RRNG cr rng 10k

* source at the macro's vcm
EMP mp 0 vcm 0 1
RSP mp inp 1k
RSN mp inn 1k

* macro with its cmc lines open
* A zero-volt source in each opened line keeps the macro's operating point and
* takes the voltage injection between the cmfb's diode and the sink gates; a
* zero-ampere source beside it takes the current injection.
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd 0 {loop_ports} {opened}
{sources}

* next stage, 2 pF per side
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u

* operating-point guess
.include {guess}
.options klu
.control
set num_threads=1
{control}
.endc
.end
"""


# Loop k is opened between its source side (the driver) and its load side.
# A voltage injection alone reads Tv = G + Zs/Zl, and the cmfb's diode (Zs) is
# not small beside the sinks' gates (Zl) near unity, so the loop is read twice:
# the voltage in VI_k, then a current in II_k into the load side, and
# T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection). Each measure
# has its own name, so that a failed one cannot lend another loop's value.
LOOP = """* loop {k}, voltage injection
{silence}
alter VI{k} ac=1
ac dec 40 1e3 1e9
let tv = -v({source})/v({load})
set vplot = "$curplot"

* loop {k}, current injection
alter VI{k} ac=0
alter II{k} ac=1
ac dec 40 1e3 1e9
let ti = i(VI{k})/(1 - i(VI{k}))
let t = ({{$vplot}}.tv*ti - 1)/({{$vplot}}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu{k} when tdb=0 fall=1
meas ac phu{k} find tph at=fu{k}
meas ac t0{k} find tdb at=1e3
let pm{k} = 180 + phu{k}
echo "pm{k} = $&pm{k}"
echo "cm loop {k}: dc gain $&t0{k} dB, unity at $&fu{k} Hz"
let pms[{index}] = pm{k}"""


def breaks(ports):
    """The sources that open each loop of ports {k: (source side, load side)}.

    VI_k runs from the load side to the source side; II_k (ac 1) pushes into
    the load side, so i(VI_k) is the part that flows into the driver.
    """
    return "\n".join(f"VI{k} {load} {source} dc 0 ac 0\nII{k} 0 {load} dc 0 ac 0"
                     for k, (source, load) in ports.items())


def control(ports):
    """The .control lines that measure each loop of ports and print pm_k and pm_min_deg."""
    silence = "\n".join(f"alter VI{k} ac=0\nalter II{k} ac=0" for k in ports)
    loops = [LOOP.format(k=k, source=source, load=load, silence=silence, index=i)
             for i, (k, (source, load)) in enumerate(ports.items())]
    return "\n".join([f"let pms = vector({len(ports)})", *loops,
                      "let pm_min_deg = minimum(pms)", 'echo "pm_min_deg = $&pm_min_deg"'])


def code_pins(code):
    """The code pins' sources VB4..VB0 at code."""
    return "\n".join(f"VB{bit} c{bit} 0 {{vdd}}" if (code >> bit) & 1 else f"VB{bit} c{bit} 0 0"
                     for bit in range(4, -1, -1))


def deck(header, opened_path, rng, guess=None, code=CODE):
    """The deck on the opened macro in opened_path: the operating-point pass, or with guess the loop gains."""
    ports = drawn.LOOP_PORTS
    return DECK.format(
        code=code, rng=rng, header=header, opened_path=opened_path, root=ROOT, code_pins=code_pins(code),
        opened=OPENED, loop_ports=" ".join(" ".join(ports[k]) for k in NODES), sources=breaks(ports),
        guess=guess or f"{ROOT}/benches/nodeset.sp", control=control(ports) if guess else OP_PASS)


def nodeset(text):
    """.nodeset lines from the .ic lines that wrnodev writes; every line read, and one node at least."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic (v\([^()\s]+\)) = ([-+]?\d[\d.]*(?:e[-+]?\d+)?)", line.strip(), re.I)
        if not found:
            raise RuntimeError(f"cmloop_op.ic: cannot read {line.strip()!r}")
        lines.append(f".nodeset {found.group(1)} = {found.group(2)}")
    if not lines:
        raise RuntimeError("cmloop_op.ic holds no node voltage")
    return "\n".join(lines) + "\n"


def margins(text, loops=NODES):
    """{pm_k of each loop, pm_min_deg} as the deck printed them, each once and finite."""
    found = {}
    for name in [f"pm{k}" for k in loops] + ["pm_min_deg"]:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise RuntimeError(f"cmloop.sp printed {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise RuntimeError(f"cmloop.sp printed {name} = {values[0]!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise RuntimeError(f"cmloop.sp printed {name} = {values[0]}")
    if re.search(r"(?im)^.*\bmeas\w*\b.*\bfailed\b", text):
        raise RuntimeError("a measure of cmloop.sp failed, so a loop's figures rest on another's")
    if found["pm_min_deg"] != min(found[f"pm{k}"] for k in loops):
        raise RuntimeError("cmloop.sp's pm_min_deg is not the least of the loops' margins")
    return found


# outside signoff: tools/spicerun.py's header, the netlist given
def standalone(corner, workdir):
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import spicerun  # noqa: E402
    c = spicerun.CORNERS[corner]
    os.makedirs(workdir, exist_ok=True)
    header = os.path.join(workdir, "header.sp")
    with open(header, "w") as f:
        f.write(spicerun.header(corner, c["vdd"], c["temp"], 1, False, cells=False))
    spicerun.write_spiceinit(workdir)
    return header


def arguments(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standalone", metavar="CORNER", help="run outside signoff at tt, slow or fast")
    ap.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted", f"{drawn.MACRO}.spice"),
                    help="standalone: the drawn macro's extracted netlist (default: signoff extract's)")
    ap.add_argument("--range", type=int, choices=(0, 1), default=0, dest="rng",
                    help="the rng pin: 0 (1.00 MHz) or 1 (0.500 MHz)")
    return ap.parse_args(argv)


def main():
    a = arguments()

    # take the header, netlist and run folder
    if a.standalone:
        workdir = os.path.join(ROOT, "build", "blocks", f"cmloop.{a.standalone}" + (".r1" if a.rng else ""))
        header, netlist = standalone(a.standalone, workdir), a.netlist
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                sys.exit(f"cmloop: {key} is not set (run under signoff, or with --standalone CORNER)")
        workdir, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    print(f"cmloop: range {a.rng}, code {CODE}", flush=True)

    try:
        # check the drawn macro, then open its loops in a copy
        ref = drawn.reference()
        macro = drawn.check(netlist, ref)
        print("cmloop: " + macro.summary(ref), flush=True)
        text, opened = drawn.open_loops(macro, ref, OPENED)
        for k in NODES:
            line, port = drawn.LOOP_PORTS[k]
            print(f"cmloop: node {k}: {len(opened[k])} sinks of {ref.drivers[line]} otas opened from {line} "
                  f"to {port} ({', '.join(opened[k])})", flush=True)
        opened_path = os.path.join(workdir, f"{OPENED}.spice")
        with open(opened_path, "w") as f:
            f.write(text)

        # solve the operating point once
        print("cmloop: operating point", flush=True)
        run_deck(workdir, "cmloop_op", deck(header, opened_path, a.rng), outputs=["cmloop_op.ic"])
        with open(os.path.join(workdir, "cmloop_op.ic")) as f:
            guess = nodeset(f.read())
        guess_path = os.path.join(workdir, "cmloop_op.nodeset")
        with open(guess_path, "w") as f:
            f.write(guess)
        print(f"cmloop: {len(guess.splitlines())} node voltages as the AC pass's guess", flush=True)

        # run the loop gain of each node
        print("cmloop: AC loop gain of each node", flush=True)
        out = run_deck(workdir, "cmloop", deck(header, opened_path, a.rng, guess_path))
        figures = margins(out)
    except (drawn.NetlistError, RuntimeError, ValueError, OSError) as e:
        sys.exit(f"cmloop: {e}")
    for line in re.findall(r"^cm loop \d.*$", out, re.M):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
