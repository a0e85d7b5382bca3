#!/usr/bin/env python3
"""Ladder netlist generator."""
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder.prototype import elliptic_prototype, node_caps  # noqa: E402

F_EDGE = 1.0e6
# Untrimmed design edge at tt, code 16. It puts code 31 at slow and code 0 at
# fast about equally far (3 to 5 %) beyond 1.00 MHz (doc/notes/range-recentring.md).
F_DESIGN = 1.047e6
# Share of the measured lag that the lead cancels. The lead follows rppd x
# cap_cmim and the lag the MOS corner, and too much lead droops the last peak
# (design review R7) while too little raises ripple and the hot peak; 0.65
# balances slow, cold against fast, hot on the extracted cells (doc/notes/lead-tracking.md).
LEAD_SHARE = 0.65
# rsil (3100 ppm/K) share of each lead resistor at 27 C, the rest rppd
# (170 ppm/K), so that the lead follows the lag's ~1900 ppm/K (doc/notes/lead-tracking.md).
RSIL_SHARE = 0.58
# Routing between the cells before the macro is drawn: about 100 um of
# Metal2/Metal3 per pin at 0.1 fF/um. With --drawn each node's wiring comes from
# the extracted macro instead. The wiring inside the cells comes from their
# extraction either way.
WIRE_F_PER_PIN = 10e-15
EXTRACTED = os.path.join(ROOT, "build", "extracted")
# cap_cmim, typical: 1.5 fF/um^2 of area, 40 aF/um of perimeter (the kit's
# cmim_core: CJ and CJSW)
CMIM_AREA = 1.5e-15
CMIM_PERIM = 40e-18
# Drawn cap_cmim (design review R25): each node side is repeated unit squares
# and at most one smaller square, as the layout draws them, since LVS merges
# parallel caps only of equal size. One unit for every array keeps the
# nodes' ratios, which the trim cannot take out (plan section 10).
UNIT_UM = 20.0           # 0.6 pF: 1 to 12 units a side, whole arrays of 4 to 26
GRID_UM = 0.005          # drawn sides sit on the layout grid
MIN_SIDE_UM = 1.2        # smallest square the kit allows (MIM.a 1.14 um, MIM.f 1.3 um2)
# rppd, typical at w = 1 um: 260 Ohm/sq, about 40 Ohm of heads
RPPD_SQ = 260.0
RPPD_HEADS = 40.0
# rsil, typical at w = 1 um: 7 Ohm/sq, about 9 Ohm of heads
RSIL_SQ = 7.0
RSIL_HEADS = 9.0

# signal-flow graph: (name, input pair, output pair), a crossed input pair a -Gm branch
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
# grounded prototype element of each node, and the floating ones
GROUNDED = {1: "c1", 2: "l2", 3: "c3", 4: "l4", 5: "c5"}
# floating pairs (name, i, j): the lead and the top plate on node i, the
# bottom plate on node j; set here once, and the layout reads it from the
# netlist (C2's bottom plate on n3, C4's on n5)
FLOATING = [("c2", 1, 3), ("c4", 3, 5)]


def read_figures(log):
    """Cell loading and Gm from the node_caps run log, and the view it ran on."""
    with open(log) as f:
        text = f.read()
    out = {}
    for key in ("cin", "gmr", "gmph", "cout", "gout", "ccm", "cbuf"):
        m = re.search(rf"^{key} = (\S+)$", text, re.M)
        if not m:
            raise SystemExit(f"gen_ladder: no '{key}' in {log}: run benches/blocks/node_caps.sp first")
        out[key] = float(m.group(1))

    # read the view from the spicerun header of run.sp
    deck = os.path.join(os.path.dirname(log), "run.sp")
    with open(deck) as f:
        head = f.read(2000)
    m = re.search(r"^\* spicerun: .*, (schematic|extracted)$", head, re.M)
    if not m:
        raise SystemExit(f"gen_ladder: {deck} names no view (schematic or extracted)")
    out["view"] = "extracted leaves" if m.group(1) == "extracted" else "schematic"
    return out


def cmim_side(c):
    """Side (um) of a square cap_cmim: CMIM_AREA a^2 + 4 CMIM_PERIM a = c."""
    a, b = CMIM_AREA, 4 * CMIM_PERIM
    return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)


def cmim_cap(side):
    """Capacitance of a square cap_cmim of this side (um), area and perimeter."""
    return CMIM_AREA * side * side + 4 * CMIM_PERIM * side


def cmim_units(c):
    """Squares (sides in um) drawing c: units of UNIT_UM and at most one smaller.

    The smaller square's side is rounded to the grid; a rest under the
    smallest legal square is left out. Either way the drawn sum is within
    cmim_resolution() of c.
    """
    n = int(c // cmim_cap(UNIT_UM))
    sides = [UNIT_UM] * n
    rest = round(cmim_side(c - n * cmim_cap(UNIT_UM)) / GRID_UM) * GRID_UM
    if rest >= MIN_SIDE_UM:
        sides.append(rest)
    return sides


def cmim_resolution():
    """Largest error of cmim_units: the smallest square, or half a grid step on a unit."""
    return max(cmim_cap(MIN_SIDE_UM), cmim_cap(UNIT_UM + GRID_UM / 2) - cmim_cap(UNIT_UM))


def cmim_lines(name, top, bottom, sides):
    """Instance lines of the squares from top (PLUS) to bottom (MINUS)."""
    return [f"XC{name}_{i + 1} {top} {bottom} cap_cmim w={a:.3f}u l={a:.3f}u" for i, a in enumerate(sides)]


def describe(sides):
    """'9 units of 20 um and one 13.090 um square' for a header line."""
    n = sides.count(UNIT_UM)
    rest = [a for a in sides if a != UNIT_UM]
    text = f"{n} unit{'s' if n != 1 else ''} of {UNIT_UM:g} um"
    return text + (f" and one {rest[0]:.3f} um square" if rest else "")


def drawn_wiring():
    """{node k: F} beyond its cells, per side in the differential mode: its wiring outside the leaves and
    its top plates', from the extracted macro and leaves (signoff extract)."""
    from lectrimladder import wiring
    found = {}
    for cell in ("lectrimladder", "ota", "cmfb", "buffer"):
        path = os.path.join(EXTRACTED, f"{cell}.spice")
        if not os.path.isfile(path):
            raise SystemExit(f"gen_ladder: --drawn, but no {path}: run signoff extract first")
        found[cell] = wiring.subcircuits(path)[cell]
    extra = wiring.side_extra(found["lectrimladder"], {c: found[c] for c in ("ota", "cmfb", "buffer")})
    return {k: wiring.node_extra(extra, k) for k in range(1, 6)}


def on_grid(length):
    """A drawn length on the layout grid."""
    return round(length / GRID_UM) * GRID_UM


def lead(name, node, cap_plate, r):
    """Lead resistor from node to cap_plate: rsil then rppd, w = 1 um, lengths on the layout grid."""
    sil = on_grid(max((RSIL_SHARE * r - RSIL_HEADS) / RSIL_SQ, 0.5))
    ppd = on_grid(max(((1 - RSIL_SHARE) * r - RPPD_HEADS) / RPPD_SQ, 0.5))
    return [f"XS{name} {node} l{name} vss rsil w=1u l={sil:.3f}u b=0",
            f"XR{name} l{name} {cap_plate} vss rppd w=1u l={ppd:.3f}u b=0"]


def main():
    ap = argparse.ArgumentParser(description="Write top/ladder.sp from the elliptic prototype and "
                                 "the cells' loading measured by benches/blocks/node_caps.sp.")
    ap.add_argument("log", nargs="?", default=os.path.join(ROOT, "build/blocks/node_caps.tt/run.log"),
                    help="node_caps run log (default build/blocks/node_caps.tt/run.log)")
    ap.add_argument("--drawn", action="store_true",
                    help="take each node's wiring and its top plates' from the extracted macro in build/extracted")
    a = ap.parse_args()
    log = a.log
    fig = read_figures(log)
    wires = drawn_wiring() if a.drawn else None
    gm = fig["gmr"]
    proto = elliptic_prototype()

    # per side g_k Gm/omega_p (design review R1)
    caps = node_caps(gm, F_DESIGN)

    # lead tau = phi/omega_p, a share of the measured lag
    tau = -LEAD_SHARE * math.radians(fig["gmph"]) / (2 * math.pi * F_EDGE)

    # head the netlist with its sources
    lines = [
        "* ladder: eleven otas, five cmfbs and the cap_cmim pairs of the elliptic ladder",
        "* GENERATED by tools/gen_ladder.py; do not edit: change the generator or the cells.",
        f"* Prototype (tools: lectrimladder.prototype, from scipy's elliptic response, 5th order,",
        f"* 0.5 dB, 50 dB, equal terminations): " + ", ".join(f"{k} {v:.4f}" for k, v in proto.items()),
        f"* Gm = {gm*1e6:.2f} uS (phase {fig['gmph']:.2f} deg at 1 MHz), ota Cin {fig['cin']*1e15:.1f} fF,",
        f"* Cout {fig['cout']*1e15:.1f} fF, Gout {fig['gout']*1e9:.2f} nS, cmfb Cin {fig['ccm']*1e15:.1f} fF,",
        f"* buffer Cin {fig['cbuf']*1e15:.1f} fF per side: benches/blocks/node_caps.sp, tt, {fig['view']}.",
        f"* Phase lead: tau = {tau*1e9:.3f} ns ({LEAD_SHARE:.2f} of the lag) in series with every cap_cmim (rsil {RSIL_SHARE:.2f}, rppd, w=1u).",
        f"* Node k per side: g_k Gm/omega_p (edge designed at {F_DESIGN/1e6:.3f} MHz untrimmed, code 16)",
        "* less its cells' and wires' capacitance; wires " + (
            "and top plates from the extracted macro (build/extracted/lectrimladder.spice)." if wires else
            f"estimated at {WIRE_F_PER_PIN * 1e15:g} fF a pin."),
        ".subckt ladder inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n vcm vsu",
        "+ cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5 nb pc2 nc2 ncas pcas vdd vss",
    ]

    # place the otas and cmfbs
    for name, (ip, im), (op, on) in OTAS:
        k = int(op[1])
        lines.append(f"X{name} {ip} {im} {op} {on} co{k} nb pc2 nc2 ncas pcas vdd vss ota")
    for k in range(1, 6):
        lines.append(f"Xcmfb{k} n{k}p n{k}n vcm cf{k} pc2 vsu vdd vss cmfb")

    # size the grounded caps, less each node's loading (doc/notes/ladder-synthesis.md)
    total_mim = 0.0
    total_um2 = 0.0
    for k in range(1, 6):
        drivers = sum(1 for _, _, o in OTAS if o[0] == f"n{k}p")
        readers = sum(1 for _, i, _ in OTAS if f"n{k}p" in i)
        pins = drivers + readers + 1 + (1 if k == 5 else 0)
        par = (drivers * fig["cout"] + readers * fig["cin"] + fig["ccm"]
               + (fig["cbuf"] if k == 5 else 0.0) + (wires[k] if wires else pins * WIRE_F_PER_PIN))
        target = caps[GROUNDED[k]]
        mim = target - par                 # C_mim = g_k Gm/omega_p - C_par
        sides = cmim_units(mim)
        drawn = sum(cmim_cap(a) for a in sides)
        total_mim += 2 * drawn
        total_um2 += 2 * sum(a * a for a in sides)
        beyond = wires[k] if wires else pins * WIRE_F_PER_PIN
        lines.append(f"* n{k}: {GROUNDED[k]} = {target*1e12:.4f} pF per side; {drivers} ota outputs, "
                     f"{readers} ota inputs, cmfb{' and buffer' if k == 5 else ''}, beyond the cells "
                     f"{beyond*1e15:.1f} fF: {par*1e15:.1f} fF ({100*par/target:.1f} %); cap_cmim {mim*1e12:.4f} pF")
        lines.append(f"*   drawn {drawn*1e12:.4f} pF: {describe(sides)}, top plate on the lead")
        r = tau * target / drawn ** 2      # R = tau C_t / C_mim^2: the parasitics get no lead
        lines.append(f"*   lead {r:.0f} Ohm")
        for s in "pn":
            lines += lead(f"{k}{s}", f"n{k}{s}", f"m{k}{s}", r)
            lines += cmim_lines(f"{k}{s}", f"m{k}{s}", "vss", sides)

    # Floating caps keep their prototype values, because the parasitics all go
    # to ground.
    for name, i, j in FLOATING:
        c = caps[name]
        sides = cmim_units(c)
        drawn = sum(cmim_cap(a) for a in sides)
        total_mim += 2 * drawn
        total_um2 += 2 * sum(a * a for a in sides)
        lines.append(f"* {name.upper()}: floating n{i}-n{j}, {c*1e12:.4f} pF per side")
        lines.append(f"*   drawn {drawn*1e12:.4f} pF: {describe(sides)}, "
                     f"top plate on n{i}'s lead, bottom plate on n{j}")
        r = tau / drawn                    # R = tau / C
        lines.append(f"*   lead {r:.0f} Ohm")
        for s in "pn":
            lines += lead(f"{name}{s}", f"n{i}{s}", f"m{name}{s}", r)
            lines += cmim_lines(f"{name}{s}", f"m{name}{s}", f"n{j}{s}", sides)
    lines.append(f"* total cap_cmim: {total_mim*1e12:.1f} pF, {total_um2:.0f} um^2 of plate")
    lines.append(".ends ladder")

    # write the netlist
    out = os.path.join(ROOT, "top", "ladder.sp")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"gen_ladder: wrote {out} (Gm {gm*1e6:.2f} uS, total MIM {total_mim*1e12:.1f} pF)")


if __name__ == "__main__":
    main()
