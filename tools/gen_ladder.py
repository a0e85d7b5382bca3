#!/usr/bin/env python3
"""Write top/ladder.sp: the signal-flow-graph ladder of eleven otas, five cmfbs
and the cap_cmim pairs, from the prototype and the cells' measured loading.

Each node's capacitance per side is g_k Gm/omega_p (design review R1: Gm is
counted on the differential output current, so per-side caps carry the
prototype value, not twice it). The grounded cap_cmim of a node is that value
less what the cells and wires already put there, per side:
    outputs of the otas driving it  x ota_cout
    inputs of the otas reading it   x ota_cin
    its cmfb's input                x cmfb_cin
    the buffer's input (n5 only)    x buffer_cin
    estimated wire load             WIRE_F_PER_PIN x pins on the node
The cells' figures and Gm come from benches/blocks/node_caps.sp at tt, code 16
(read from its run log). The floating caps (C2 n1-n3, C4 n3-n5) keep their
prototype values: the parasitics above all go to ground.

Phase lead: the ota's Gm lags by phi at 1 MHz (excess phase: the poles at its
diode and cascode nodes), which raises each integrator's Q and the peaks near
the edge (doc/notes/excess-phase.md). Each cap_cmim gets an rppd in series, so
that the node admittance becomes s C_t (1 - s tau) with tau = phi/omega_p:
R = tau C_t / C_mim^2 for a grounded cap (its node's parasitics get no lead),
R = tau / C for a floating one.

    python3 tools/gen_ladder.py [NODE_CAPS_RUN_LOG]  (default build/blocks/node_caps.tt/run.log)
"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder.prototype import elliptic_prototype, node_caps  # noqa: E402

F_EDGE = 1.0e6
# Untrimmed design edge at tt, code 16 (before the lead's share of peaking).
# The code moves the edge from 0.75 (code 0) to 1.21 (code 31) of code 16's
# (benches/blocks/ota_gm.sp, tt), and the process moves it from about 0.83
# (slow) to 1.22 (fast) of typical: the design edge puts code 31 at slow and
# code 0 at fast about equally far (3 to 5 %) beyond 1.00 MHz, as the trim runs
# at slow and fast read them (benches/trim.py --standalone, schematic).
F_DESIGN = 1.047e6
# Share of the measured excess phase that the series rppd cancels. The lead
# follows rppd x cap_cmim (+-20 % over the corners) while the lag follows the
# MOS corner; too much lead droops the last passband peak and the edge reading
# jumps down (design review R7), too little only raises ripple, so the lead is
# set under the typical lag (doc/notes/excess-phase.md).
LEAD_SHARE = 0.80
# The lag grows with temperature (about 1900 ppm/K, benches/blocks/node_caps.sp
# at -40, 27 and 105 C) while rppd's tc1 is 170 ppm/K: each lead resistor is
# rsil (3100 ppm/K) and rppd in series, with rsil this share of it at 27 C, so
# the lead follows the lag over temperature (doc/notes/lead-tracking.md).
RSIL_SHARE = 0.58
# Wire estimate: about 100 um of Metal2/Metal3 per pin on a node at 0.1 fF/um.
WIRE_F_PER_PIN = 10e-15
# cap_cmim (typical): 1.5 fF/um^2 of area and 40 aF/um of perimeter.
CMIM_AREA = 1.5e-15
CMIM_PERIM = 40e-18
# rppd (typical): 260 Ohm/sq and about 40 Ohm of heads, at w = 1 um.
RPPD_SQ = 260.0
RPPD_HEADS = 40.0
# rsil (typical): 7 Ohm/sq and about 9 Ohm of heads, at w = 1 um.
RSIL_SQ = 7.0
RSIL_HEADS = 9.0

# Signal-flow graph of architecture.md section 1: (name, input pair, output pair).
# A crossed input pair (n, p) is a -Gm branch.
OTAS = [
    ("g_in", ("inp", "inn"), ("n1p", "n1n")),
    ("g_s", ("n1n", "n1p"), ("n1p", "n1n")),
    ("g_21", ("n2n", "n2p"), ("n1p", "n1n")),
    ("g_12", ("n1p", "n1n"), ("n2p", "n2n")),
    ("g_32", ("n3n", "n3p"), ("n2p", "n2n")),
    ("g_23", ("n2p", "n2n"), ("n3p", "n3n")),
    ("g_43", ("n4n", "n4p"), ("n3p", "n3n")),
    ("g_34", ("n3p", "n3n"), ("n4p", "n4n")),
    ("g_54", ("n5n", "n5p"), ("n4p", "n4n")),
    ("g_45", ("n4p", "n4n"), ("n5p", "n5n")),
    ("g_l", ("n5n", "n5p"), ("n5p", "n5n")),
]
# Grounded prototype element of each node, and the floating ones.
GROUNDED = {1: "c1", 2: "l2", 3: "c3", 4: "l4", 5: "c5"}
FLOATING = [("c2", 1, 3), ("c4", 3, 5)]


def read_figures(log):
    with open(log) as f:
        text = f.read()
    out = {}
    for key in ("cin", "gmr", "gmph", "cout", "gout", "ccm", "cbuf"):
        m = re.search(rf"^{key} = (\S+)$", text, re.M)
        if not m:
            raise SystemExit(f"gen_ladder: no '{key}' in {log}: run benches/blocks/node_caps.sp first")
        out[key] = float(m.group(1))
    return out


def cmim_side(c):
    """Side of a square cap_cmim of capacitance c (um)."""
    a, b = CMIM_AREA, 4 * CMIM_PERIM
    return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)


def lead(name, node, cap_plate, r):
    """The lead resistor from node to cap_plate: rsil then rppd, both w = 1 um."""
    sil = max((RSIL_SHARE * r - RSIL_HEADS) / RSIL_SQ, 0.5)
    ppd = max(((1 - RSIL_SHARE) * r - RPPD_HEADS) / RPPD_SQ, 0.5)
    return [f"XS{name} {node} l{name} vss rsil w=1u l={sil:.3f}u b=0",
            f"XR{name} l{name} {cap_plate} vss rppd w=1u l={ppd:.3f}u b=0"]


def main():
    log = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/blocks/node_caps.tt/run.log")
    fig = read_figures(log)
    gm = fig["gmr"]
    proto = elliptic_prototype()
    caps = node_caps(gm, F_DESIGN)
    tau = -LEAD_SHARE * math.radians(fig["gmph"]) / (2 * math.pi * F_EDGE)

    lines = [
        "* ladder: eleven otas, five cmfbs and the cap_cmim pairs of the elliptic ladder",
        "* GENERATED by tools/gen_ladder.py; do not edit: change the generator or the cells.",
        f"* Prototype (tools: lectrimladder.prototype, from scipy's elliptic response, 5th order,",
        f"* 0.5 dB, 50 dB, equal terminations): " + ", ".join(f"{k} {v:.4f}" for k, v in proto.items()),
        f"* Gm = {gm*1e6:.2f} uS (phase {fig['gmph']:.2f} deg at 1 MHz), ota Cin {fig['cin']*1e15:.1f} fF,",
        f"* Cout {fig['cout']*1e15:.1f} fF, Gout {fig['gout']*1e9:.2f} nS, cmfb Cin {fig['ccm']*1e15:.1f} fF,",
        f"* buffer Cin {fig['cbuf']*1e15:.1f} fF per side: benches/blocks/node_caps.sp, tt, schematic.",
        f"* Phase lead: tau = {tau*1e9:.3f} ns ({LEAD_SHARE:.2f} of the lag) in series with every cap_cmim (rsil {RSIL_SHARE:.2f}, rppd, w=1u).",
        f"* Node k per side: g_k Gm/omega_p (edge designed at {F_DESIGN/1e6:.3f} MHz untrimmed, code 16)",
        "* less its cells' and wires' capacitance.",
        ".subckt ladder inp inn n5p n5n vcm vsu cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5",
        "+ nb pc2 nc2 ncas pcas vdd vss",
    ]
    for name, (ip, im), (op, on) in OTAS:
        k = int(op[1])
        lines.append(f"X{name} {ip} {im} {op} {on} co{k} nb pc2 nc2 ncas pcas vdd vss ota")
    for k in range(1, 6):
        lines.append(f"Xcmfb{k} n{k}p n{k}n vcm cf{k} pc2 vsu vdd vss cmfb")
    total_mim = 0.0
    for k in range(1, 6):
        drivers = sum(1 for _, _, o in OTAS if o[0] == f"n{k}p")
        readers = sum(1 for _, i, _ in OTAS if f"n{k}p" in i)
        pins = drivers + readers + 1 + (1 if k == 5 else 0)
        par = (drivers * fig["cout"] + readers * fig["cin"] + fig["ccm"]
               + (fig["cbuf"] if k == 5 else 0.0) + pins * WIRE_F_PER_PIN)
        target = caps[GROUNDED[k]]
        mim = target - par
        a = cmim_side(mim)
        total_mim += 2 * mim
        lines.append(f"* n{k}: {GROUNDED[k]} = {target*1e12:.4f} pF per side; {drivers} ota outputs, "
                     f"{readers} ota inputs, cmfb{' and buffer' if k == 5 else ''}, wires: "
                     f"{par*1e15:.1f} fF ({100*par/target:.1f} %); cap_cmim {mim*1e12:.4f} pF")
        r = tau * target / mim ** 2
        lines.append(f"*   lead {r:.0f} Ohm")
        for s in "pn":
            lines += lead(f"{k}{s}", f"n{k}{s}", f"m{k}{s}", r)
            lines.append(f"XC{k}{s} m{k}{s} vss cap_cmim w={a:.3f}u l={a:.3f}u")
            lines.append(f"CW{k}{s} n{k}{s} vss {pins * WIRE_F_PER_PIN:.4g}  $ estimated wire load, {pins} pins")
    for name, i, j in FLOATING:
        c = caps[name]
        a = cmim_side(c)
        total_mim += 2 * c
        lines.append(f"* {name.upper()}: floating n{i}-n{j}, {c*1e12:.4f} pF per side")
        r = tau / c
        lines.append(f"*   lead {r:.0f} Ohm")
        for s in "pn":
            lines += lead(f"{name}{s}", f"n{i}{s}", f"m{name}{s}", r)
            lines.append(f"XC{name}{s} m{name}{s} n{j}{s} cap_cmim w={a:.3f}u l={a:.3f}u")
    lines.append(f"* total cap_cmim: {total_mim*1e12:.1f} pF ({total_mim/CMIM_AREA*1e-12*1e12:.0f} um^2)")
    lines.append(".ends ladder")
    out = os.path.join(ROOT, "top", "ladder.sp")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"gen_ladder: wrote {out} (Gm {gm*1e6:.2f} uS, total MIM {total_mim*1e12:.1f} pF)")


if __name__ == "__main__":
    main()
