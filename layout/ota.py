"""ota layout."""

import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Sizes are read from cells/ota.sp, so a resize there flows into the layout. The
# topology and the arrangement of the arrays are fixed here.
SCHEMATIC = os.path.join(ROOT, "cells", "ota.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "ota.gds")

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
NWELL = (31, 0)
THICKOX = (44, 0)

# kit layers the PCells draw that the wiring must not inherit: text, pins, and
# the Substrate marker, which Magic reads as an isolated substrate (SUBCUT)
DROPPED = {(40, 0)}

# M4 tracks from the bottom: a rail or a bias line between the two sides of
# each pair, and each side's neighbours alike
TRACK_ORDER = ["cmc", "inp", "nb", "inn", "pc2", "s1", "x1", "vdd", "x2", "s2", "t", "y1", "vls", "y2",
               "ncas", "z1", "outp", "vss", "outn", "z2", "pcas", "nc2"]

# wiring rules (um)
VIA = 0.19
PITCH = 0.48
ISLAND_GAP = 0.6
BLOCK_GAP = 1.0
WELL_GAP = 2.6
BAR_LOW, BAR_HIGH = 0.20, 0.46
TAP_LOW, TAP_HIGH = -1.50, -1.10


def parse_schematic(path):
    devices, ports = {}, []
    inside = False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "ota":
            ports = words[2:]
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices[words[0][1:].upper()] = {
                "nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return ports, devices


def um(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def text_um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


# PCells through the klayout module

class Kit:
    def __init__(self):
        path = os.environ["KLAYOUT_PATH"]
        sys.path.insert(0, os.path.join(path, "python"))
        sys.path.insert(0, os.path.join(path, "python", "pycell4klayout-api", "source", "python"))
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cache = {}
        self.library = gdstk.Library("ota", unit=1e-6, precision=1e-9)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        print("pcell %s %s" % (name, " ".join("%s=%s" % kv for kv in sorted(params.items()))))
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit("the kit has no PCell %s" % name)
        label = "%s_%d" % (name, len(self.cache))
        out = gdstk.Cell(label)
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            spec = (info.layer, info.datatype)
            if info.datatype != 0 or spec in DROPPED:
                continue
            it = cell.begin_shapes_rec(index)
            while not it.at_end():
                shape = it.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(it.trans())
                    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                    out.add(gdstk.Polygon(points, layer=spec[0], datatype=spec[1]))
                it.next()
        self.library.add(out)
        self.cache[key] = out
        return out


def rects(cell, spec):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == spec:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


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

class Drawing:
    def __init__(self, kit):
        self.top = gdstk.Cell("ota")
        kit.library.add(self.top)
        self.wires = []  # (layer, net, x0, y0, x1, y1) for the spacing check

    def rect(self, spec, x0, y0, x1, y1, net=None):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=spec[0], datatype=spec[1]))
        if net is not None:
            self.wires.append((spec, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, spec, x, y):
        self.rect(spec, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def check(self):
        spacing = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21}
        problems = 0
        for i, a in enumerate(self.wires):
            for b in self.wires[i + 1:]:
                if a[0] != b[0] or a[1] == b[1]:
                    continue
                gap = spacing[a[0]] - 1e-6
                if a[2] < b[4] + gap and b[2] < a[4] + gap and a[3] < b[5] + gap and b[3] < a[5] + gap:
                    print("wiring clash on %s: %s %s and %s %s" % (a[0], a[1], a[2:], b[1], b[2:]))
                    problems += 1
        if problems:
            raise SystemExit("%d wiring clashes" % problems)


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
    ports, dev = parse_schematic(SCHEMATIC)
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

    kit = Kit()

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

    drawing = Drawing(kit)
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
                xcs = [xc for yy, xc in buses[net] if yy == y] + [xs]
                xa2, xb2 = min(xcs) - 0.15, max(xcs) + 0.15
                if xb2 - xa2 < 0.8:
                    xa2, xb2 = (xa2 + xb2) / 2 - 0.4, (xa2 + xb2) / 2 + 0.4
                drawing.rect(METAL2, xa2, y - 0.1, xb2, y + 0.1, net)
            # each bar: one via at its nearest point to the stub, M2 to the stub
            for (y, xa, xb) in bar_list:
                xv = min(max(xs, xa + 0.15), xb - 0.15) if xb - xa > 0.3 else (xa + xb) / 2
                drawing.via(VIA1, xv, y)
                xa2, xb2 = min(xv, xs) - 0.15, max(xv, xs) + 0.15
                if xb2 - xa2 < 0.8:
                    xa2, xb2 = (xa2 + xb2) / 2 - 0.4, (xa2 + xb2) / 2 + 0.4
                drawing.rect(METAL2, xa2, y - 0.1, xb2, y + 0.1, net)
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
        xa2, xb2 = min(hx, xs) - 0.15, max(hx, xs) + 0.15
        if xb2 - xa2 < 0.8:
            xa2, xb2 = (xa2 + xb2) / 2 - 0.4, (xa2 + xb2) / 2 + 0.4
        drawing.rect(METAL2, xa2, hy - 0.1, xb2, hy + 0.1, net)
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
            lo, hi = min(ys + [ty]), max(ys + [ty])
            if hi - lo < 0.5:
                lo, hi = (lo + hi) / 2 - 0.25, (lo + hi) / 2 + 0.25
            drawing.rect(METAL3, xs - 0.1, lo - 0.15, xs + 0.1, hi + 0.15, net)
            for y in set(ys):
                drawing.via(VIA2, xs, y)
            drawing.via(VIA3, xs, ty)
        x0, x1 = min(xs_all) - 0.15, max(xs_all) + 0.15
        if x1 - x0 < 1.0:
            x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
        drawing.rect(METAL4, x0, ty - 0.1, x1, ty + 0.1, net)
        if net in ports:
            drawing.rect(METAL4_PIN, x0, ty - 0.1, x1, ty + 0.1)
            drawing.top.add(gdstk.Label(net, ((x0 + x1) / 2, ty), layer=METAL4_PIN[0], texttype=METAL4_PIN[1]))
    missing = [p for p in ports if p not in stubs]
    if missing:
        raise SystemExit("ports with no wire: %s" % " ".join(missing))

    drawing.check()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    kit.library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print("wrote %s: %.2f x %.2f um, %.0f um2" % (os.path.relpath(OUTPUT, ROOT), x1 - x0, y1 - y0,
                                                  (x1 - x0) * (y1 - y0)))


if __name__ == "__main__":
    main()
