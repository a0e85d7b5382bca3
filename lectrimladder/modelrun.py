"""Block runs that fit the ota model, and the filter on the model and on transistors."""

import os
import re
import subprocess

import numpy as np

from lectrimladder import measure, model
from lectrimladder.probes import NODES, PROBES, SIDES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "ota_gmc.osdi")
# limit on the sum of the five nodes' |cm - vcm| in the transistor macro
OP_CM_LIMIT_V = 0.1
# every node's common mode against vcm, read from an operating point as op_cm_error_sum_v
CM_CHECK = "\n".join(
    [f"let e{k} = abs((v({PROBES[SIDES[k][0]]})+v({PROBES[SIDES[k][1]]}))/2 - v(vcm))" for k in NODES]
    + ["let ecm = " + " + ".join(f"maximum(e{k})" for k in NODES), 'echo "op_cm_error_sum_v = $&ecm"'])
OP_CHECK = "op\n" + CM_CHECK
# AC sweep of the filter, as the trim bench's
SWEEP = "ac dec 200 1e4 6e6"
# AC sweep of the block fits
BLOCK_SWEEP = "ac dec 20 1e5 4e6"
# DC sweeps: the differential input past the Gm fit's range, and the output
DC_INPUT = f"dc VID -{model.GM_FIT_RANGE_V + 0.1:g} {model.GM_FIT_RANGE_V + 0.1:g} 0.01"
DC_OUTPUT = "dc VOD -0.2 0.2 0.01"

_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|is not a valid .* line|^undefined parameter|unable to open|"
                    r"^too (few|many) parameters for subcircuit|unknown model type|could not find a valid modelname",
                    re.I | re.M)


def ngspice_errors(text):
    """ngspice's error lines in text."""
    return [m.group(0).strip() for m in (_ERROR.search(line) for line in text.splitlines()) if m]


def code_params(code):
    """.param b4..b0 of the trim code."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 31):
        raise ValueError(f"code must be an integer 0 .. 31, got {code!r}")
    return ".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(4, -1, -1))


def check_range(rng):
    """The rng pin's level: 0 (1.00 MHz) or 1 (0.500 MHz)."""
    if isinstance(rng, bool) or rng not in (0, 1):
        raise ValueError(f"range must be 0 or 1, got {rng!r}")


def run_deck(workdir, tag, text, outputs=()):
    """Write tag.sp in workdir, run ngspice on it there, return its output.

    outputs: the files that the deck writes; old copies are removed first, and
    each must be there afterwards.
    """
    for name in outputs:
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    with open(os.path.join(workdir, f"{tag}.sp"), "w") as f:
        f.write(text)
    # Keep stderr apart: its notes (gmin stepping) can land mid-line in stdout.
    p = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=workdir,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(os.path.join(workdir, f"{tag}.log"), "w") as f:
        f.write(p.stdout + "\n* stderr\n" + p.stderr)
    errors = ngspice_errors(p.stdout + "\n" + p.stderr)
    if p.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {tag}.sp (see {tag}.log): {errors[:2] or p.returncode}")
    missing = [name for name in outputs if not os.path.isfile(os.path.join(workdir, name))]
    if missing:
        raise RuntimeError(f"{tag}.sp wrote no {', '.join(missing)} (see {tag}.log)")
    return p.stdout


# ota biased by the bias and dac cells, cmfb and buffer inputs, all about vcm
BLOCK_DECK = """model block: ota, cmfb and buffer at code {code}, range {rng}
.include {header}
{cells}
{code_params}

* supply, bias and trim dac
VDD vdd 0 {{vdd}}
XREF iref vdd 0 hostref
.include {root}/benches/hostref.sp
XBIAS iref nb iu ncas pcas pb vcm vsu rng vdd 0 bias
VRNG rng 0 {{{rng}*vdd}}
VB4 d4 0 {{b4*vdd}}
VB3 d3 0 {{b3*vdd}}
VB2 d2 0 {{b2*vdd}}
VB1 d1 0 {{b1*vdd}}
VB0 d0 0 {{b0*vdd}}
XDAC d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd 0 dac

* differential drives about a copy of vcm
EVH vh 0 vcm 0 1
VID vid 0 dc 0 ac 0
VOD vod 0 dc 0 ac 0
VCD vcd 0 dc 0 ac 0

* ota, inputs and outputs through ammeters
EIP ipd vh vid 0 0.5
EIN ind vh vid 0 -0.5
VIP ipd ip 0
VIN ind in 0
EOP opd vh vod 0 0.5
EON ond vh vod 0 -0.5
VOP op opd 0
VON on ond 0
XOTA ip in op on cmc nb pc2 nc2 ncas pcas vdd 0 ota
* its cmc from a cmfb on a node held at vcm
XCMF vcm vcm vcm cmc pc2 vsu vdd 0 cmfb

* cmfb inputs
ECP cpd vh vcd 0 0.5
ECN cnd vh vcd 0 -0.5
VCP cpd cp 0
VCN cnd cn 0
XCM2 cp cn vcm cmc2 pc2 vsu vdd 0 cmfb

* buffer inputs, 2 pF per output side
EBP bpd vh vcd 0 0.5
EBN bnd vh vcd 0 -0.5
VBP bpd bp 0
VBN bnd bn 0
XBUF bp bn bop bon pb vdd 0 buffer
XCLP bop 0 cap_cmim w=36.46u l=36.46u
XCLN bon 0 cap_cmim w=36.46u l=36.46u

.control
set num_threads=1
set wr_singlescale

* Gm and g3: the differential input swept, outputs held
{dc_input}
let iod = i(VOP) - i(VON)
wrdata {tag}_gm.txt iod

* go: the differential output swept, input at zero
{dc_output}
let iod = i(VOP) - i(VON)
wrdata {tag}_go.txt iod

* ota input, Gm(j omega), cmfb and buffer inputs
alter VID ac=1
alter VCD ac=1
{sweep}
let yin = i(VIP)/0.5
let gmj = i(VOP) - i(VON)
let ycm = i(VCP)/0.5
let ybuf = i(VBP)/0.5
wrdata {tag}_in.txt yin gmj ycm ybuf
alter VID ac=0
alter VCD ac=0

* ota output
alter VOD ac=1
{sweep}
let yout = -i(VOP)/0.5
wrdata {tag}_out.txt yout
.endc
.end
"""


def ota_params(workdir, header, cells, code, tag=None, rng=0):
    """Fit the model at one code and range: the ota's, cmfb's and buffer's figures from a block run.

    header: a file with the corner's models, .temp and .param vdd; cells: the
    deck lines that bring in the cells (such as .include of a netlist).
    """
    check_range(rng)
    tag = tag or f"block_c{code:02d}"
    run_deck(workdir, tag, BLOCK_DECK.format(
        code=code, rng=rng, header=header, cells=cells, code_params=code_params(code), tag=tag, root=ROOT,
        dc_input=DC_INPUT, dc_output=DC_OUTPUT, sweep=BLOCK_SWEEP),
        outputs=[f"{tag}_{part}.txt" for part in ("gm", "go", "in", "out")])
    path = os.path.join(workdir, tag)

    # Gm, g3 and go from the DC sweeps
    v, iod = measure.read_columns(path + "_gm.txt", 2).T
    p = model.fit_gm(v, iod)
    vod, iod = measure.read_columns(path + "_go.txt", 2).T
    p["go"] = model.fit_go(vod, iod)

    # capacitances and lag from the AC runs
    a = measure.read_columns(path + "_in.txt", 9)
    f = a[:, 0]
    yin, gmj, ycm, ybuf = (a[:, k] + 1j * a[:, k + 1] for k in (1, 3, 5, 7))
    p["cin"] = model.fit_capacitance(f, yin)
    lag = model.fit_lag(f, gmj)
    p["gm0"], p["tau"] = lag["gm0"], lag["tau"]
    p["ccm"] = model.fit_capacitance(f, ycm)
    # The follower's gain rolls off with its 2 pF load, so its bootstrapped
    # input capacitance rises above the passband: fit it up to the edge.
    p["cbuf"] = model.fit_capacitance(f, ybuf, f_max=1e6)
    a = measure.read_columns(path + "_out.txt", 3)
    p["cout"] = model.fit_capacitance(a[:, 0], a[:, 1] + 1j * a[:, 2])

    # check the signs before a model is built on them
    wrong = [k for k in ("gm", "go", "cin", "cout", "ccm", "cbuf") if not p[k] > 0]
    if p["tau"] < 0:
        wrong.append("tau")
    if wrong:
        raise ValueError(f"fitted {', '.join(f'{k} = {p[k]:.4g}' for k in wrong)}: "
                         "a working ota, cmfb and buffer give positive values")
    return p


# differential source through 1 kOhm per side, as benches/harness.sp
AC_SOURCE = """VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k"""

# the ladder of top/ladder.sp on the model ota, with the cmfbs and the buffer as loads
MODEL_LADDER_DECK = """model ladder: {title}
.include {header}
{model_card}

* ota: the Verilog-A model, reference at vss
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
NOTA inp inn outp outn vss ota_fit
.ends ota

* cmfb: its input capacitance per side
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
CNP np vss {ccm:.6e}
CNN nn vss {ccm:.6e}
.ends cmfb

.include {root}/top/ladder.sp

* source
{source}

* ladder, bias and cmfb ports tied to vss
XLADDER inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ladder
* buffer input
CBP n5p 0 {cbuf:.6e}
CBN n5n 0 {cbuf:.6e}
* each node's wiring beyond the cells, with its top plates', from the drawn macro
{wiring}

.control
set num_threads=1
{control}
.endc
.end
"""


def model_ladder_deck(header, p, control, title="AC response", source=AC_SOURCE):
    """Deck of the filter on the model ota with fitted parameters p.

    control: the .control lines (analyses, wrdata); the output is v(n5p) - v(n5n).
    source: the lines that drive inp and inn.
    """
    for k in ("ccm", "cbuf"):
        if not (k in p and np.isfinite(p[k]) and p[k] >= 0):
            raise ValueError(f"load capacitance {k} missing or invalid: {p.get(k)!r}")
    nodes = [f"n{k}{s}" for k in range(1, 6) for s in "pn"]
    wires = p.get("wiring") or {}
    if sorted(wires) != sorted(nodes) or not all(np.isfinite(v) and v >= 0 for v in wires.values()):
        raise ValueError(f"the wiring of the ten node sides is missing or invalid: {wires!r}")
    wiring = "\n".join(f"CW{node} {node} 0 {wires[node]:.6e}" for node in nodes)
    return MODEL_LADDER_DECK.format(title=title, header=header, model_card=model.model_card("ota_fit", p),
                                    ccm=p["ccm"], cbuf=p["cbuf"], wiring=wiring, root=ROOT, source=source,
                                    control=control)


def model_sweep(workdir, header, p, tag="model_ladder"):
    """(f, H) of the filter on the model ota."""
    control = f"{SWEEP}\nlet h = v(n5p) - v(n5n)\nwrdata {tag}.txt h"
    run_deck(workdir, tag, model_ladder_deck(header, p, control), outputs=[f"{tag}.txt"])
    return measure.read_ac(os.path.join(workdir, f"{tag}.txt"))


# The macro in the rows' harness, one AC sweep after an operating-point
# check. The macro comes from the cells' lines alone (design review R24).
TRANSISTOR_DECK = """model reference: macro AC response at code {code}, range {rng}
.include {header}
{cells}
{code_params}
.param rng={rng}
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include {root}/benches/harness.sp
.include {root}/benches/nodeset.sp
.control
set num_threads=1
{op_check}
{sweep}
let h = v(outp) - v(outn)
wrdata {tag}.txt h
.endc
.end
"""


def transistor_sweep(workdir, header, cells, code, tag=None, rng=0):
    """(f, H) of the transistor macro at one code and range, at the header's corner.

    cells: the deck lines that bring in lectrimladder and what it instantiates.
    """
    check_range(rng)
    tag = tag or f"macro_c{code:02d}"
    out = run_deck(workdir, tag, TRANSISTOR_DECK.format(
        code=code, rng=rng, header=header, cells=cells, code_params=code_params(code), root=ROOT, sweep=SWEEP, tag=tag,
        op_check=OP_CHECK),
        outputs=[f"{tag}.txt"])

    # check every node's common mode at vcm
    m = re.search(r"^op_cm_error_sum_v = (\S+)$", out, re.M)
    if not m:
        raise RuntimeError(f"{tag}.sp printed no operating-point check")
    if not float(m.group(1)) < OP_CM_LIMIT_V:
        raise RuntimeError(f"{tag}.sp: the nodes' common modes are {m.group(1)} V (sum) off vcm")
    return measure.read_ac(os.path.join(workdir, f"{tag}.txt"))
