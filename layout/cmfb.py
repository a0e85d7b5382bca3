"""cmfb layout."""

import os
import sys

import gdstk

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, ROOT, THICKOX, VIA1, VIA2, Kit, merged,
                 port, read_subckt, rect, snap, via, write)

SCHEMATIC = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "cells", "cmfb.sp")
OUT = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", "layout", "cmfb.gds")

# wiring rules, with margin over the kit's
GAP = 0.42             # active to active in a row
M2_W, M2_PITCH = 0.22, 0.46
M3_W, M3_PITCH = 0.22, 0.50
TAP_H = 0.44           # tap active height
WELL = 0.62            # NWell and thick oxide margins (NW.c1, NW.d1, NW.e1)

# rows, bottom to top: a device or "dummy:NAME" (NAME's size, tied to the bulk).
# Every device has its source on the left, so matched ones are copies, not
# mirror images, and no implant tilt tells them apart. MSU and MPD stand
# beside the pairs: with the tails at L = 4u (doc/notes/iq-gain-mismatch.md)
# the top row alone would set the cell's width.
ROWS = [
    ("n", ["dummy:MD", "MD", "MDD", "dummy:MDD"]),
    ("n", ["dummy:MKD", "MKD", "MKM", "dummy:MKM"]),
    ("p", ["dummy:MPP", "MPP", "MSP", "MSR", "MSN", "MPN", "dummy:MPN"]),
    ("p", ["dummy:MA1", "MA1", "MB1", "MB2", "MA2", "dummy:MA2", "MSU", "MPD"]),
    ("p", ["dummy:MTA", "MTA", "MTB", "dummy:MTB"]),
]
PORT_NETS = ["np", "nn", "vcm", "cmc", "pc2", "vsu"]
SYMMETRIC = {"ta": -2.0, "np": -1.0, "vcm": 0.0, "nn": 1.0, "tb": 2.0}   # Metal3 columns, um from the middle


# schematic devices

def read_schematic(path):
    ports, found = read_subckt(path, "cmfb")
    devices = {}
    for name, dev in found.items():
        d, g, s, b = dev["nodes"]
        devices[name] = {"d": d, "g": g, "s": s, "b": b, "model": dev["model"],
                         "w": dev["params"]["w"], "l": dev["params"]["l"], "ng": dev["params"]["ng"]}
    return ports, devices


# One PCell a size, with its strips, gates and active from its own shapes
# (merged)

def make_pcell(kit, kind, w, l, ng):
    cell = kit.pcell("nmosHV" if kind == "n" else "pmosHV", w=w, l=l, ng=ng)
    active = merged(cell, ACTIV)
    x0, y0 = min(b[0] for b in active), min(b[1] for b in active)
    x1, y1 = max(b[2] for b in active), max(b[3] for b in active)
    return {"cell": cell, "width": x1 - x0, "height": y1 - y0,
            "strips": [(b[0], b[2]) for b in merged(cell, METAL1)],
            "gates": [(b[0], b[2]) for b in merged(cell, GATPOLY)]}


# placement

def place(kit, devices):
    rows = []
    for kind, names in ROWS:
        items = []
        for entry in names:
            dummy = entry.startswith("dummy:")
            name = entry.replace("dummy:", "")
            dev = devices[name]
            pc = make_pcell(kit, kind, dev["w"], dev["l"], dev["ng"])
            rail = "vdd" if kind == "p" else "vss"
            ng = len(pc["strips"]) - 1
            if dummy:
                nets, gate = [rail] * (ng + 1), rail
            else:
                nets = [dev["s"] if i % 2 == 0 else dev["d"] for i in range(ng + 1)]
                gate = dev["g"]
            items.append({"name": ("dummy_" if dummy else "") + name, "pc": pc, "nets": nets, "gate": gate,
                          "dummy": dummy})
        width = sum(i["pc"]["width"] for i in items) + GAP * (len(items) - 1)
        rows.append({"kind": kind, "items": items, "width": width,
                     "height": max(i["pc"]["height"] for i in items),
                     "low": min(i["pc"]["height"] for i in items)})
    cell_width = max(r["width"] for r in rows)
    for row in rows:
        x = snap((cell_width - row["width"]) / 2)
        for item in row["items"]:
            item["x"] = x
            x = snap(x + item["pc"]["width"] + GAP)
    return rows, cell_width


def pack(intervals, slots, label):
    # left-edge packing of (x0, x1, net) into as few slots as it takes
    ends, placed = [], {}
    for x0, x1, net in sorted(intervals):
        for i, end in enumerate(ends):
            if end + 0.3 < x0:
                ends[i] = x1
                placed.setdefault(net, []).append((i, x0, x1))
                break
        else:
            ends.append(x1)
            placed.setdefault(net, []).append((len(ends) - 1, x0, x1))
    if len(ends) > slots:
        sys.exit("cmfb.py: %s needs %d tracks, has room for %d" % (label, len(ends), slots))
    return placed


def main():
    print("cmfb layout: reading %s" % SCHEMATIC)
    ports, devices = read_schematic(SCHEMATIC)
    # every layer of the PCells, with their pins and Substrate marker, as the
    # cell was signed off
    kit = Kit("cmfb", keep=lambda spec: True)
    top = gdstk.Cell("cmfb")

    print("cmfb layout: PCells")
    rows, cell_width = place(kit, devices)

    # vertical stack: ptap rail, nmos rows, ntap rail, pmos rows, ntap rail
    print("cmfb layout: rows")
    regions = []            # (name, y0, y1) for the vertical lines
    pins = {}               # net -> list of (region, x) that a vertical line must reach
    tap_ptap = (0.0, TAP_H)
    y = TAP_H + 0.55
    nwell_y0 = None
    for index, row in enumerate(rows):
        if row["kind"] == "p" and nwell_y0 is None:
            below = rows[index - 1]
            nwell_y0 = snap(max(y - 0.65, below["y0"] + below["height"] + WELL + 0.05))
            tap_nbot = (snap(nwell_y0 + WELL), snap(nwell_y0 + WELL + TAP_H))
            y = tap_nbot[1] + 0.45
        row["y0"] = snap(y)
        h = row["height"]
        y0 = row["y0"]

        # devices
        for item in row["items"]:
            top.add(gdstk.Reference(item["pc"]["cell"], (item["x"], y0)))
        xs = [i["x"] for i in row["items"]]
        x_lo = xs[0]
        x_hi = row["items"][-1]["x"] + row["items"][-1]["pc"]["width"]
        if row["kind"] == "p":
            rect(top, PSD, x_lo - 0.18, y0 - 0.4, x_hi + 0.18, y0 + h + 0.4)

        # source and drain tracks over the active area
        strips = {}
        for item in row["items"]:
            for (s0, s1), net in zip(item["pc"]["strips"], item["nets"]):
                strips.setdefault(net, []).append((item, item["x"] + s0, item["x"] + s1))
        row["strips"] = strips

        # gate heads and stubs
        gates = {}
        for item in row["items"]:
            pc, x = item["pc"], item["x"]
            for g0, g1 in pc["gates"]:
                gx0, gx1 = x + g0, x + g1
                w = pc["height"]
                rect(top, GATPOLY, gx0, y0 + w, gx1, y0 + w + 0.56)
                n = int((gx1 - gx0 - 0.14 + 0.18 + 1e-9) // 0.34)
                c0 = (gx0 + gx1) / 2 - (n * 0.16 + (n - 1) * 0.18) / 2
                for k in range(n):
                    cx = snap(c0 + k * 0.34)
                    rect(top, CONT, cx, y0 + w + 0.30, cx + 0.16, y0 + w + 0.46)
                rect(top, METAL1, gx0 + 0.02, y0 + w + 0.28, gx1 - 0.02, y0 + w + 0.48)
                if item["dummy"]:
                    s0, s1 = pc["strips"][0]
                    rect(top, METAL1, x + s0, y0 + w - 0.1, x + s1, y0 + w + 0.48)
                    rect(top, METAL1, x + s0, y0 + w + 0.28, gx0 + 0.1, y0 + w + 0.48)
                else:
                    gates.setdefault(item["gate"], []).append(((gx0 + gx1) / 2, y0 + w + 0.28))
        row["gates"] = gates
        regions.append(("row%d" % index, y0, y0 + h))
        for net, lst in strips.items():
            for item, s0, s1 in lst:
                pins.setdefault(net, []).append(("row%d" % index, (s0 + s1) / 2))
        ch0 = y0 + h + 0.38
        row["ch0"] = ch0
        ch_slots = max(1, len(gates))
        ch_top = ch0 + (ch_slots - 1) * M2_PITCH + 0.1
        regions.append(("ch%d" % index, ch0 - 0.1, ch_top))
        for net, lst in gates.items():
            for gx, _ in lst:
                pins.setdefault(net, []).append(("ch%d" % index, gx))
        y = ch_top + 0.35
    tap_ntop = (snap(ch_top + 0.3), snap(ch_top + 0.3 + TAP_H))
    nwell_y1 = snap(tap_ntop[1] + WELL)
    cell_top = tap_ntop[1]
    regions += [("ptap", tap_ptap[0], tap_ptap[1]), ("nbot", tap_nbot[0], tap_nbot[1]),
                ("ntop", tap_ntop[0], tap_ntop[1])]
    region_y = {name: (a, b) for name, a, b in regions}

    # taps: a substrate rail under the nmos rows, well rails under and over the pmos rows
    print("cmfb layout: taps")
    x_lo, x_hi = 0.0, cell_width
    for (ty0, ty1), kind in ((tap_ptap, "p"), (tap_nbot, "n"), (tap_ntop, "n")):
        rect(top, ACTIV, x_lo, ty0, x_hi, ty1)
        if kind == "p":
            rect(top, PSD, x_lo - 0.1, ty0 - 0.1, x_hi + 0.1, ty1 + 0.1)
        n = int((x_hi - x_lo - 0.28 + 0.18) // 0.34)
        c0 = (x_lo + x_hi) / 2 - (n * 0.34 - 0.18) / 2
        for k in range(n):
            cx = snap(c0 + k * 0.34)
            rect(top, CONT, cx, ty0 + 0.14, cx + 0.16, ty0 + 0.30)
        rect(top, METAL1, x_lo + 0.07, ty0 + 0.07, x_hi - 0.07, ty1 - 0.07)
    rect(top, NWELL, x_lo - WELL, nwell_y0, x_hi + WELL, nwell_y1)
    rect(top, THICKOX, x_lo - WELL, -0.3, x_hi + WELL, nwell_y1)

    # vertical lines on Metal3: one per net that spans regions, ports the full height
    print("cmfb layout: Metal3 lines")
    lines = []              # (net, x, y0, y1)
    reach = int((cell_width / 2 - 0.4) / M3_PITCH)
    candidates = [snap(cell_width / 2 + k * M3_PITCH) for k in range(-reach, reach + 1)]

    def free(x, y0, y1):
        return all(abs(x - lx) >= M3_PITCH - 1e-6 or ly1 < y0 - 0.5 or ly0 > y1 + 0.5 for _, lx, ly0, ly1 in lines)

    def claim(net, want, y0, y1):
        for x in sorted(candidates, key=lambda c: abs(c - want)):
            if free(x, y0, y1):
                lines.append((net, x, y0, y1))
                return x
        sys.exit("cmfb.py: no Metal3 column left for %s (%s)" % (net, lines))

    full = (tap_ptap[0], cell_top)
    for net in ("vss", "vdd"):
        claim(net, candidates[0], *full)
        claim(net, candidates[-1], *full)

    def span(net):
        names = sorted({r for r, _ in pins[net]})
        if net in PORT_NETS:
            return full
        ys = [region_y[r] for r in names]
        return min(a for a, _ in ys) - 0.2, max(b for _, b in ys) + 0.2

    # np and nn mirrored about the middle, with like neighbours at like distances
    middle = min(candidates, key=lambda c: abs(c - cell_width / 2))
    for net, offset in SYMMETRIC.items():
        lines.append((net, snap(middle + offset), *span(net)))
    for offset in (-1.5, -0.5, 0.5, 1.5):
        lines.append(("guard", snap(middle + offset), *full))
    for net in sorted(pins, key=lambda n: (n not in PORT_NETS, n)):
        if net in ("vdd", "vss") or net in SYMMETRIC:
            continue
        if net not in PORT_NETS and len({r for r, _ in pins[net]}) < 2:
            continue
        claim(net, sum(x for _, x in pins[net]) / len(pins[net]), *span(net))
    lines = [line for line in lines if line[0] != "guard"]
    for net, x, y0, y1 in lines:
        rect(top, METAL3, x - M3_W / 2, y0, x + M3_W / 2, y1)
    columns = {}
    for net, x, y0, y1 in lines:
        columns.setdefault(net, []).append(x)
    print("  " + " ".join("%s@%.2f" % (net, x) for net, x, _, _ in sorted(lines, key=lambda l: l[1])))

    # Metal2 tracks: sources and drains over each row, gates in the channel over it
    print("cmfb layout: Metal2 tracks")
    for index, row in enumerate(rows):
        y0, h = row["y0"], row["height"]
        for region, nets, first, slots in (
                ("row", row["strips"], y0 + 0.45, int((row["low"] - 0.9) // M2_PITCH) + 1),
                ("ch", row["gates"], row["ch0"], max(1, len(row["gates"])))):
            intervals = []
            for net, lst in nets.items():
                if region == "row":
                    xs = [(s0 + s1) / 2 for _, s0, s1 in lst]
                else:
                    xs = [gx for gx, _ in lst]
                xs += columns.get(net, [])
                x0, x1 = min(xs) - 0.2, max(xs) + 0.2
                if x1 - x0 < 0.8:
                    x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
                intervals.append((x0, x1, net))
            placed = pack(intervals, slots, "%s %d" % (region, index))
            for net, spans in placed.items():
                for slot, x0, x1 in spans:
                    ty = snap(first + slot * M2_PITCH)
                    rect(top, METAL2, x0, ty - M2_W / 2, x1, ty + M2_W / 2)
                    for cx in columns.get(net, []):
                        if x0 < cx < x1:
                            via(top, VIA2, cx, ty)
                    if region == "row":
                        for item, s0, s1 in nets[net]:
                            a0 = item["x"]
                            a1 = a0 + item["pc"]["width"]
                            if s0 - a0 < 0.3:
                                p0, p1 = s0, s0 + 0.21
                            elif a1 - s1 < 0.3:
                                p0, p1 = s1 - 0.21, s1
                            else:
                                p0, p1 = (s0 + s1) / 2 - 0.105, (s0 + s1) / 2 + 0.105
                            rect(top, METAL1, p0, ty - 0.2, p1, ty + 0.2)
                            via(top, VIA1, (p0 + p1) / 2, ty)
                    else:
                        for gx, gy in nets[net]:
                            rect(top, METAL1, gx - 0.13, min(gy, ty - 0.2), gx + 0.13, ty + 0.2)
                            via(top, VIA1, gx, ty)

    # rails to their vertical lines
    for net, (ty0, ty1) in (("vss", tap_ptap), ("vdd", tap_nbot), ("vdd", tap_ntop)):
        yc = snap((ty0 + ty1) / 2)
        for cx in columns[net]:
            rect(top, METAL2, cx - 0.2, yc - 0.2, cx + 0.2, yc + 0.2)
            via(top, VIA1, cx, yc)
            via(top, VIA2, cx, yc)

    # port labels on the Metal3 lines, at the top
    print("cmfb layout: labels")
    order = sorted(ports, key=lambda n: columns[n][0])
    for net in ports:
        x = columns[net][0]
        ly = cell_top - 0.5 - 0.8 * (order.index(net) % 3)
        port(top, METAL3, net, x - M3_W / 2, ly - 0.3, x + M3_W / 2, ly + 0.3)

    write(kit, top, OUT)


if __name__ == "__main__":
    main()
