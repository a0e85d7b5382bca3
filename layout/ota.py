"""ota layout."""

import math
import os

import gdstk

from kit import (Drawing, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PIN, PSD, THICKOX, VIA1,
                 VIA2, VIA3, ROOT, Kit, bar, column, port, read_subckt, rect, rects, text_um, um, write)

# Sizes are read from cells/ota.sp, so a resize there flows into the layout. The
# topology and the arrangement of the arrays are fixed here.
SCHEMATIC = os.path.join(ROOT, "cells", "ota.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "ota.gds")

# M4 tracks from the bottom: a rail or a bias line between the two sides of
# each pair, and each side's neighbours alike
TRACK_ORDER = ["cmc", "inp", "nb", "inn", "pc2", "s1", "x1", "vdd", "x2", "s2", "t", "y1", "vls", "y2",
               "ncas", "z1", "outp", "vss", "outn", "z2", "pcas", "nc2"]

# wiring rules (um)
PITCH = 0.48
ISLAND_GAP = 0.6
BLOCK_GAP = 1.0
WELL_GAP = 2.6
BAR_LOW, BAR_HIGH = 0.20, 0.46
TAP_LOW, TAP_HIGH = -1.50, -1.10


# finger sequences and islands

def pair_alternating(count):
    """A BB AA BB ... : equal counts, each device's drains shared in pairs."""
    sequence = ["A"]
    letter = "B"
    while len(sequence) < 2 * count - 1:
        sequence += [letter, letter]
        letter = "A" if letter == "B" else "B"
    sequence.append(letter)
    return sequence[:2 * count]


def common_centroid(units):
    """ABBA ABBA ...: a common centroid of unit groups for two devices."""
    sequence = []
    for k in range(units):
        sequence += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    return sequence


def islands_from(fingers):
    """Islands {cols, gates, devices} of (device, d, g, s) fingers, diffusion shared where it can be."""
    islands = []
    current = None
    for i, (name, d, g, s) in enumerate(fingers):
        after = fingers[i + 1] if i + 1 < len(fingers) else None
        if current is not None and current["cols"][-1] in (d, s):
            left = current["cols"][-1]
        else:
            # a new island: put the terminal the next finger can share on the right
            share_s = after is not None and s in (after[1], after[3])
            share_d = after is not None and d in (after[1], after[3])
            if share_s:
                left = d if not share_d else s
            elif share_d:
                left = s
            else:
                left = s if 2 * i < len(fingers) else d
            current = {"cols": [left], "gates": [], "devices": []}
            islands.append(current)
        right = s if left == d else d
        current["cols"].append(right)
        current["gates"].append(g)
        current["devices"].append(name)
        if after is not None and right not in (after[1], after[3]):
            current = None
    return islands


# drawing

class Block:
    """One row of islands of one type over its own tap strip."""

    def __init__(self, name, kind, islands, sides, bulk):
        self.name, self.kind, self.islands, self.sides, self.bulk = name, kind, islands, sides, bulk


def place_block(drawing, kit, block, x_start):
    model = "nmosHV" if block.kind == "n" else "pmosHV"
    x = x_start
    for island in block.islands:
        ng = len(island["gates"])
        cell = kit.pcell(model, w=text_um(island["wf"] * ng), l=text_um(island["l"]), ng=str(ng))
        activ = [r for r in rects(cell, ACTIV) if r[3] - r[1] > 0.35 or r[2] - r[0] > 0.35]
        ax0 = min(r[0] for r in activ)
        ax1 = max(r[2] for r in activ)
        drawing.top.add(gdstk.Reference(cell, (x - ax0, 0)))
        columns = sorted(r for r in rects(cell, METAL1))
        gates = sorted(r for r in rects(cell, GATPOLY))
        island["x0"], island["x1"] = x, x + ax1 - ax0
        island["height"] = island["wf"]
        island["col_x"] = [x - ax0 + (r[0] + r[2]) / 2 for r in columns]
        island["gate_x"] = [(x - ax0 + r[0], x - ax0 + r[2]) for r in gates]
        assert len(island["col_x"]) == ng + 1 and len(island["gate_x"]) == ng, island
        x = island["x1"] + ISLAND_GAP
    block.x0, block.x1 = x_start, x - ISLAND_GAP
    block.height = max(i["height"] for i in block.islands)
    return block.x1


def draw_block(drawing, block, buses, bars):
    """Via pads, gate bars, dummies and tap; fills buses {net: [(y, x)]} and bars {net: [(y, xa, xb)]}."""
    bulk = block.bulk
    # the tap strip itself is drawn for each run of blocks of one kind
    tx0, tx1 = block.x0 - 0.3, block.x1 + 0.3
    if block.kind == "p":
        drawing.rect(PSD, block.x0 - 0.18, -0.40, block.x1 + 0.18, block.height + 0.40)
    bars.setdefault(bulk, []).append(((TAP_LOW + TAP_HIGH) / 2, tx0, tx1))

    # S/D tracks over the actives, one a net in the block
    tracks = {}
    for island in block.islands:
        if island.get("dummy"):
            continue
        for net in island["cols"]:
            if net not in tracks:
                tracks[net] = 0.30 + PITCH * len(tracks)
    for island in block.islands:
        h = island["height"]
        if island.get("dummy"):
            # gate, drain and source to the bulk: M1 down to the tap
            for (gx0, gx1) in island["gate_x"]:
                gc = (gx0 + gx1) / 2
                drawing.rect(GATPOLY, gx0, -0.48, gx1, 0.0)
                drawing.rect(CONT, gc - 0.08, -0.41, gc + 0.08, -0.25)
            drawing.rect(METAL1, island["col_x"][0] - 0.08, TAP_HIGH - 0.01,
                         island["col_x"][-1] + 0.08, 0.05, bulk)
            continue
        for xc, net in zip(island["col_x"], island["cols"]):
            y = tracks[net]
            assert y + 0.3 < h, "track for %s above a %g um finger" % (net, h)
            drawing.rect(METAL1, xc - 0.105, y - 0.145, xc + 0.105, y + 0.145, net)
            drawing.via(VIA1, xc, y)
            buses.setdefault(net, []).append((y, xc))
        # gate contacts: each gate net on its block's side
        for side in ("top", "bottom"):
            nets = [g for g in island["gates"] if block.sides[g] == side]
            for net in dict.fromkeys(nets):
                xs = [(gx0 + gx1) / 2 for (gx0, gx1), g in zip(island["gate_x"], island["gates"]) if g == net]
                for (gx0, gx1), g in zip(island["gate_x"], island["gates"]):
                    if g != net:
                        continue
                    gc = (gx0 + gx1) / 2
                    if side == "top":
                        drawing.rect(GATPOLY, gx0, h, gx1, h + 0.48)
                        drawing.rect(CONT, gc - 0.08, h + 0.25, gc + 0.08, h + 0.41)
                    else:
                        drawing.rect(GATPOLY, gx0, -0.48, gx1, 0.0)
                        drawing.rect(CONT, gc - 0.08, -0.41, gc + 0.08, -0.25)
                xa, xb = min(xs) - 0.13, max(xs) + 0.13
                if xb - xa < 0.5:
                    xa, xb = (xa + xb) / 2 - 0.25, (xa + xb) / 2 + 0.25
                y0, y1 = (h + BAR_LOW, h + BAR_HIGH) if side == "top" else (-BAR_HIGH, -BAR_LOW)
                drawing.rect(METAL1, xa, y0, xb, y1, net)
                bars.setdefault(net, []).append(((y0 + y1) / 2, xa, xb))


def main():
    ports, dev = read_subckt(SCHEMATIC, "ota")
    print("read %d devices from %s" % (len(dev), os.path.relpath(SCHEMATIC, ROOT)))

    def size(name):
        p = dev[name]["params"]
        ng = int(p.get("ng", "1"))
        return um(p["w"]) / ng, um(p["l"]), ng

    def fingers(sequence, a, b, unit=1):
        out = []
        for letter in sequence:
            name = a if letter == "A" else b
            d, g, s, bulk = dev[name]["nodes"]
            rail = "vss" if "nmos" in dev[name]["model"] else "vdd"
            if bulk != rail:
                raise SystemExit("%s has its bulk on %s; the layout ties it to %s" % (name, bulk, rail))
            out += [(name, d, g, s)] * unit
        return out

    def matched(a, b):
        if size(a) != size(b):
            raise SystemExit("%s and %s differ in size; the layout pairs them" % (a, b))
        return size(a)

    def with_size(islands, wf, l):
        for island in islands:
            island["wf"], island["l"] = wf, l
        return islands

    def dummy(wf, l, bulk, ng=1):
        return {"cols": [bulk] * (ng + 1), "gates": [bulk] * ng, "devices": [], "dummy": True, "wf": wf, "l": l}

    kit = Kit("ota")

    # P1: MLS and MT, each a single device with its sources outside
    wf, l, ng = size("MLS")
    p1 = with_size(islands_from(fingers(["A"] * ng, "MLS", "MLS")), wf, l)
    wf, l, ng = size("MT")
    p1 += with_size(islands_from(fingers(["A"] * ng, "MT", "MT")), wf, l)

    # P2: the translinear loop, mirror-symmetric: M5/M6 halves outside, M3/M4 inside
    wf5, l5, ng5 = matched("M5", "M6")
    wf3, l3, ng3 = matched("M3", "M4")
    half = pair_alternating(ng5 // 2)
    loop = [dummy(wf5, l5, "vdd")]
    loop += with_size(islands_from(fingers(half, "M5", "M6")), wf5, l5)
    loop += with_size(islands_from(fingers(pair_alternating(ng3), "M3", "M4")), wf3, l3)
    loop += with_size(islands_from(fingers(half[::-1], "M5", "M6")), wf5, l5)
    loop += [dummy(wf5, l5, "vdd")]

    # P3: PMOS cascodes ABBA
    wf, l, ng = matched("MC3", "MC4")
    p3 = with_size(islands_from(fingers(common_centroid(ng), "MC3", "MC4")), wf, l)

    # N1: NMOS cascodes ABBA
    wf, l, ng = matched("MN3", "MN4")
    n1 = with_size(islands_from(fingers(common_centroid(ng), "MN3", "MN4")), wf, l)

    # N2: the input pair, ABBA in units of two fingers, dummies at the ends
    wf, l, ng = matched("M1", "M2")
    unit = 2 if ng % 2 == 0 else 1
    n2 = [dummy(wf, l, "vss")]
    for letter in common_centroid(ng // unit):
        # one island a unit, so s1 and s2 see the same diffusion
        n2 += with_size(islands_from(fingers([letter], "M1", "M2", unit)), wf, l)
    n2 += [dummy(wf, l, "vss")]

    # N3: I_C1 sinks ABBA, dummies at the ends
    wf, l, ng = matched("MS1", "MS2")
    n3 = [dummy(wf, l, "vss")]
    n3 += with_size(islands_from(fingers(common_centroid(ng), "MS1", "MS2")), wf, l)
    n3 += [dummy(wf, l, "vss")]

    # N4: output sinks, MK pair and MF pair sharing their sources, dummies at the ends
    wfk, lk, ngk = matched("MK1", "MK2")
    wff, lf, ngf = matched("MF1", "MF2")
    n4 = [dummy(wfk, lk, "vss")]
    n4 += with_size(islands_from(fingers(common_centroid(ngk), "MK1", "MK2")), wfk, lk)
    n4 += with_size(islands_from(fingers(common_centroid(ngf), "MF1", "MF2")), wff, lf)
    n4 += [dummy(wff, lf, "vss")]

    # the loop beside the pair keeps x1 and x2 short
    blocks = [
        Block("mls_mt", "p", p1, {"vls": "top", "pc2": "bottom"}, "vdd"),
        Block("pcascode", "p", p3, {"pcas": "top"}, "vdd"),
        Block("loop", "p", loop, {"x1": "top", "x2": "bottom"}, "vdd"),
        Block("pair", "n", n2, {"inp": "top", "inn": "bottom"}, "vss"),
        Block("sinks", "n", n3, {"nb": "top"}, "vss"),
        Block("ncascode", "n", n1, {"ncas": "top"}, "vss"),
        Block("outsinks", "n", n4, {"cmc": "top", "nc2": "bottom"}, "vss"),
    ]

    drawn = {n for b in blocks for i in b.islands for n in i["devices"]} | {"R1"}
    if drawn != set(dev):
        raise SystemExit("schematic devices not drawn: %s" % " ".join(sorted(set(dev) - drawn)))

    drawing = Drawing(kit, "ota", grid=None)
    x = 0.0
    previous = None
    for block in blocks:
        if previous is not None:
            x += WELL_GAP if previous.kind != block.kind else BLOCK_GAP
        x = place_block(drawing, kit, block, x)
        previous = block
        print("block %-9s %6.2f .. %6.2f um:" % (block.name, block.x0, block.x1))
        for island in block.islands:
            names = "dummy" if island.get("dummy") else "/".join(dict.fromkeys(island["devices"]))
            print("    %-8s %s" % (names, " ".join(island["cols"])))
    band_x0, band_x1 = blocks[0].x0, blocks[-1].x1
    band_top = max(b.height for b in blocks) + BAR_HIGH

    # wells and thick oxide over the band
    pblocks = [b for b in blocks if b.kind == "p"]
    drawing.rect(NWELL, pblocks[0].x0 - 1.0, TAP_LOW - 0.7, pblocks[-1].x1 + 1.0,
                 max(b.height for b in pblocks) + 0.7)
    drawing.rect(THICKOX, band_x0 - 1.3, TAP_LOW - 1.0, band_x1 + 1.3, band_top + 0.9)

    # tap strips: ptap under the NMOS blocks, ntap under the PMOS ones
    runs = []
    for block in blocks:
        if runs and runs[-1][0].kind == block.kind:
            runs[-1].append(block)
        else:
            runs.append([block])
    for run in runs:
        tx0, tx1 = run[0].x0 - 0.3, run[-1].x1 + 0.3
        drawing.rect(ACTIV, tx0, TAP_LOW, tx1, TAP_HIGH)
        drawing.rect(METAL1, tx0, TAP_LOW, tx1, TAP_HIGH, run[0].bulk)
        n = int((tx1 - tx0 - 0.2) / 0.36)
        start = (tx0 + tx1) / 2 - (n - 1) * 0.36 / 2
        yc = (TAP_LOW + TAP_HIGH) / 2
        for k in range(n):
            cx = start + k * 0.36
            drawing.rect(CONT, cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08)
        if run[0].kind == "n":
            drawing.rect(PSD, tx0 - 0.1, TAP_LOW - 0.1, tx1 + 0.1, TAP_HIGH + 0.1)

    # stubs: one M3 column for each net in each block, all apart
    used = []

    def free_x(lo, hi, prefer):
        candidates = sorted((abs(x - prefer), x) for x in frange(lo, hi))
        for _, x in candidates:
            if all(abs(x - u) >= PITCH - 1e-6 for u in used):
                used.append(x)
                return x
        raise SystemExit("no room for a stub in %.2f .. %.2f" % (lo, hi))

    def frange(lo, hi):
        k = math.ceil(lo / PITCH)
        while k * PITCH <= hi:
            yield round(k * PITCH, 3)
            k += 1

    stubs = {}  # net -> list of (x, [y of its M2 pieces])
    for block in blocks:
        buses, bars = {}, {}
        draw_block(drawing, block, buses, bars)
        for net in sorted(set(buses) | set(bars)):
            ys = sorted({y for y, _ in buses.get(net, [])})
            spans = [xc for _, xc in buses.get(net, [])]
            bar_list = bars.get(net, [])
            if spans:
                prefer = (min(spans) + max(spans)) / 2
            else:
                prefer = (bar_list[0][1] + bar_list[0][2]) / 2
            xs = free_x(block.x0 + 0.2, block.x1 - 0.2, prefer)
            # M2 buses from the via pads to the stub
            for y in ys:
                drawing.bar(METAL2, [xc for yy, xc in buses[net] if yy == y] + [xs], y, net)
            # each bar: one via at its nearest point to the stub, M2 to the stub
            for (y, xa, xb) in bar_list:
                xv = min(max(xs, xa + 0.15), xb - 0.15) if xb - xa > 0.3 else (xa + xb) / 2
                drawing.via(VIA1, xv, y)
                drawing.bar(METAL2, [xv, xs], y, net)
                ys.append(y)
            stubs.setdefault(net, []).append((xs, ys))

    # R1: one straight rppd body under the band, its heads to s1 and s2
    r1 = dev["R1"]
    rcell = kit.pcell("rppd", w=text_um(um(r1["params"]["w"])), l=text_um(um(r1["params"]["l"])),
                      b=r1["params"].get("b", "0"))
    heads = sorted(rects(rcell, METAL1), key=lambda r: r[1])
    (rx0, ry0), (rx1, ry1) = rcell.bounding_box()
    # centred on the pair and its sinks, so s1 and s2 reach its heads alike
    named = {b.name: b for b in blocks}
    centre = (named["pair"].x0 + named["sinks"].x1) / 2
    y_r = TAP_LOW - 1.3 - rx1  # body along x after a quarter turn
    # rotation by +90 degrees maps (x, y) to (-y, x)
    origin = (centre + (ry0 + ry1) / 2, y_r)
    drawing.top.add(gdstk.Reference(rcell, origin, rotation=math.pi / 2))
    for head, net in zip(heads, r1["nodes"][:2]):
        hx = origin[0] - (head[1] + head[3]) / 2
        hy = origin[1] + (head[0] + head[2]) / 2
        drawing.via(VIA1, hx, hy)
        xs = free_x(hx - 3.0, hx + 3.0, hx)
        drawing.bar(METAL2, [hx, xs], hy, net)
        stubs.setdefault(net, []).append((xs, [hy]))
        print("R1 head %s at x = %.2f um" % (net, hx))

    # M4 tracks, one a net, over the band; stubs reach them through Via2/Via3
    nets = [n for n in TRACK_ORDER if n in stubs] + sorted(set(stubs) - set(TRACK_ORDER))
    track_y = {}
    for k, net in enumerate(nets):
        track_y[net] = TAP_LOW + 0.3 + PITCH * k
    if track_y[nets[-1]] > band_top:
        raise SystemExit("the band holds %d tracks, not %d" % (int((band_top - TAP_LOW) / PITCH), len(nets)))
    for net in nets:
        ty = track_y[net]
        xs_all = [xs for xs, _ in stubs[net]]
        for xs, ys in stubs[net]:
            drawing.column(METAL3, xs, ys + [ty], net)
            for y in set(ys):
                drawing.via(VIA2, xs, y)
            drawing.via(VIA3, xs, ty)
        drawing.bar(METAL4, xs_all, ty, net, least=1.0)
        if net in ports:
            x0, y0, x1, y1 = drawing.wires[-1][2:]
            port(drawing.top, METAL4, net, x0, y0, x1, y1, texttype=PIN)
    missing = [p for p in ports if p not in stubs]
    if missing:
        raise SystemExit("ports with no wire: %s" % " ".join(missing))

    drawing.check()
    write(kit, drawing.top, OUTPUT)


if __name__ == "__main__":
    main()
