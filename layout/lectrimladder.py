"""Macro layout."""

import math
import os
import sys

import gdstk

import caps
from kit import (Drawing, METAL4, METAL5, ROOT, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA3, VIA4, Kit, port,
                 read_subckt, snap, write)

LEAVES = ["ota", "cmfb", "dac", "bias", "buffer"]
NAME = sys.argv[1] if len(sys.argv) > 1 else "lectrimladder"
OUTPUT = os.path.join(ROOT, "build", "layout", NAME + ".gds")
LEF = os.path.join(ROOT, "build", "layout", NAME + ".lef")
# the cores of each macro: (prefix of its nets and pins, mirrored)
MACROS = {"lectrimladder": [("", False)], "lectrimladder_iq": [("i", False), ("q", True)]}
NETLISTS = {"lectrimladder": "top/lectrimladder.sp", "lectrimladder_iq": "top/iq.sp"}
CORE_GAP = 6.0           # between the two cores' cap blocks
LADDER = os.path.join(ROOT, "top", "ladder.sp")

# column of otas, in the signal-flow graph's order from the top
ORDER = ["g_in", "g_s", "g_21", "g_12", "g_32", "g_23", "g_43", "g_34", "g_54", "g_45", "g_l"]
OTA_PITCH = 26.0         # two otas beside one 51 um cmfb
COLUMN_Y = 40.0          # the buffer and its output pins below
HEAD_GAP = 12.0          # dac and bias lines down to the trunks
CMFB_GAP = 6.0
CAP_GAP = 21.0           # jogs from the node tracks to the caps' pads
TOP_MARGIN = 6.0

# Metal5 trunks over the column, x in the ota's own frame. Every ota pin lies
# on a Metal4 row of its own across the cell, so a row extended to its trunk
# takes one Via4 there. Each trunk stands at its pin's end of the cell, so no
# extended row runs beside the output or input rows.
TRUNKS = {"pc2": 44.0, "pcas": 46.0, "vcm": 56.0, "vsu": 58.0, "pb": 60.0, "nb": 137.0, "cmc": 199.5,
          "ncas": 202.0, "nc2": 206.4}
# node tracks as p/n pairs, each between vss shields so both sides see the
# same neighbours
BUNDLE = ["vss", "n1p", "n1n", "vss", "n2p", "n2n", "vss", "n3p", "n3n", "vss", "n4p", "n4n", "vss",
          "n5p", "n5n", "vss", "inp", "inn", "vss"]
BUNDLE_X, BUNDLE_PITCH = 88.0, 1.0
TRACK_W = 0.4
# supply stacks on the ota's vdd and vss rows (ota frame)
OTA_VDD_STACK = (25.0, 37.0)
OTA_VSS_STACK = (160.0, 198.0)

# TopMetal2 rails: vdd on the left with a bar along the top edge, vss on the
# right with a bar across the head, each as strips under the 30 um that needs
# slits; Via1..Via4 are 9 Ohm each, so every supply tap is a row of vias
VDD_STRIPS = [(-50.0, -22.0), (12.0, 40.0)]
VSS_STRIPS = [(150.0, 178.0), (185.0, 213.0)]
BAR = 12.0
VSS_BAR = 2.4            # over the bias's vss row: a TopVia2 and its enclosure
VDD_BAR_FROM = 6.9       # the vdd bar's lower edge over the bias's vss row: 5 um over the vss bar (TM2.bR),
                         # and the bias's vdd row 8.64 um over its vss row under it
VIA_PITCH = 0.5
TV2_PITCH = 1.96

# the kit's extraction table, typical: mOhm a square and a via
MAGIC_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                          "ihp-sg13g2-extract.tech")
# supply current of each leaf (A): ota 12 uA loop and 2 I_m tail, cmfb its
# two tails and start-up copy, buffer 2 x 15 uA, bias and dac their trees
CURRENT = {"ota": 21e-6, "cmfb": 9e-6, "buffer": 30e-6, "bias": 40e-6, "dac": 20e-6}
DROP_LIMIT = 0.2e-3

# Metal4 branches
BRANCH_W = 0.2
PAIR = 0.5               # a node's p and n branches and their vss shields
BRANCH_GAP = 0.3
SLOT = 0.5


class Leaf:
    """A leaf's GDS cell, its bounding box and its pins' metal shapes."""

    def __init__(self, library, name):
        path = os.path.join(ROOT, "build", "layout", name + ".gds")
        source = gdstk.read_gds(path)
        names = {c.name for c in library.cells}
        for cell in source.cells:
            if cell.name in names:
                raise SystemExit("lectrimladder.py: cell %s of %s is already in the library" % (cell.name, name))
            library.add(cell)
        self.cell = next(c for c in source.top_level() if c.name == name)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.pins = {}
        for label in self.cell.labels:
            metal = (label.layer, 0)
            x, y = label.origin
            for polygon in self.cell.polygons:
                (a, b), (c, d) = polygon.bounding_box()
                if (polygon.layer, polygon.datatype) == metal and a <= x <= c and b <= y <= d:
                    self.pins[label.text] = (metal, (a, b, c, d))
                    break
            else:
                raise SystemExit("lectrimladder.py: %s's label %s lies on no metal" % (name, label.text))
        band = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == METAL4]
        self.m4_band = (min(b[0][1] for b in band), max(b[1][1] for b in band)) if band else None


class Placed:
    """A leaf placed at an offset, with its pins in the macro's frame."""

    def __init__(self, leaf, dx, dy):
        self.leaf, self.dx, self.dy = leaf, dx, dy

    def pin(self, net):
        metal, (a, b, c, d) = self.leaf.pins[net]
        return metal, (a + self.dx, b + self.dy, c + self.dx, d + self.dy)

    def box(self):
        return (self.leaf.x0 + self.dx, self.leaf.y0 + self.dy, self.leaf.x1 + self.dx, self.leaf.y1 + self.dy)


class Router:
    """Metal5 verticals and Metal4 horizontals, each kept by net for the clash check."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.m4 = []          # (y0, y1, x0, x1, net) of every Metal4 horizontal
        self.free = []        # (y0, y1) where Metal4 may run across the column
        self.tracks = {}      # net: [(x, y0, y1)] of Metal5 verticals
        self.reached = []     # (net, x, y) that a vertical of net at x must reach

    def m4_free(self, y0, y1, x0, x1, net):
        for a0, a1, b0, b1, other in self.m4:
            if other != net and y0 < a1 + BRANCH_GAP and a0 < y1 + BRANCH_GAP and x0 < b1 + BRANCH_GAP \
                    and b0 < x1 + BRANCH_GAP:
                return False
        return True

    def slot_set(self, wires, near, within=None, ends=()):
        """A y for a set of Metal4 branches [(net, x0, x1, offset)], each at y + offset, all free:
        near itself if free, else the nearest slot at least a via's pitch from near. ends: the
        (offset, y) of each jog's other end, which a branch meets exactly or a via's pitch away."""
        lo, hi = within or (-1e9, 1e9)
        candidates = [snap(near)] + [snap(round((near + k * SLOT) / SLOT) * SLOT) for k in
                                     sorted(range(-2000, 2001), key=abs)]
        for y in candidates:
            if y != snap(near) and abs(y - near) < 0.6 or not lo <= y <= hi:
                continue
            if any(0 < abs(y + offset - end) < 0.6 for offset, end in ends):
                continue
            fits = True
            for net, x0, x1, offset in wires:
                y0, y1 = y + offset - BRANCH_W / 2, y + offset + BRANCH_W / 2
                if not any(f0 <= y0 and y1 <= f1 for f0, f1 in self.free) or \
                        not self.m4_free(y0, y1, min(x0, x1) - 0.15, max(x0, x1) + 0.15, net):
                    fits = False
                    break
            if fits:
                return y
        raise SystemExit("lectrimladder.py: no Metal4 slots for %s near y %.2f" % (wires[0][0], near))

    def pair(self, nets, spans, shields, near, within=None, ends=()):
        """A node's p and n branches side by side between two vss shields, so both see the same
        neighbours: the p branch's y. spans are each side's x0, x1; shields the vss tracks' x."""
        lo = min(min(spans[0]), min(spans[1]), *shields)
        hi = max(max(spans[0]), max(spans[1]), *shields)
        wires = [("vss", lo, hi, -PAIR), (nets[0], *spans[0], 0.0), (nets[1], *spans[1], PAIR),
                 ("vss", lo, hi, 2 * PAIR)]
        y = self.slot_set(wires, near, within, ends)
        for net, x0, x1, offset in wires:
            self.hbar(net, x0, x1, y + offset)
        self.via4(shields[0], y - PAIR)
        self.via4(shields[1], y + 2 * PAIR)
        self.reached += [("vss", shields[0], y - PAIR), ("vss", shields[1], y + 2 * PAIR)]
        return y

    def hbar(self, net, x0, x1, y, width=BRANCH_W):
        x0, x1 = min(x0, x1) - 0.15, max(x0, x1) + 0.15
        box = self.drawing.rect(METAL4, x0, y - width / 2, x1, y + width / 2, net)
        self.m4.append((box[1], box[3], box[0], box[2], net))
        return box

    def slot(self, net, x0, x1, near, within=None, width=BRANCH_W, exact=False):
        """A free y for a Metal4 branch over x0..x1, in a free band: near itself if exact and free,
        else the nearest slot at least a via's pitch from near."""
        lo, hi = within or (-1e9, 1e9)
        steps = sorted((k * SLOT for k in range(-2000, 2001)), key=abs)
        candidates = [snap(near)] if exact else []
        for step in steps:
            y = snap(round((near + step) / SLOT) * SLOT)
            if exact and abs(y - near) < 0.6:
                continue
            candidates.append(y)
        for y in candidates:
            if not lo <= y <= hi:
                continue
            y0, y1 = y - width / 2, y + width / 2
            if not any(f0 <= y0 and y1 <= f1 for f0, f1 in self.free):
                continue
            if self.m4_free(y0, y1, min(x0, x1) - 0.15, max(x0, x1) + 0.15, net):
                return y
        raise SystemExit("lectrimladder.py: no Metal4 slot for %s over x %.2f..%.2f near y %.2f" % (net, x0, x1, near))

    def pad(self, net, x, y, side=0.4):
        box = self.drawing.rect(METAL4, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)
        self.m4.append((box[1], box[3], box[0], box[2], net))

    def vline(self, net, x, y0, y1, width=TRACK_W):
        y0, y1 = min(y0, y1) - 0.2, max(y0, y1) + 0.2
        self.drawing.rect(METAL5, x - width / 2, y0, x + width / 2, y1, net)
        self.tracks.setdefault(net, []).append((x, y0, y1))

    def via4(self, x, y):
        self.drawing.via(VIA4, x, y)

    def via3(self, x, y):
        self.drawing.via(VIA3, x, y)


def kit_resistance():
    """Sheet resistance of TopMetal2 (Ohm/sq) and each via's (Ohm), from the kit's first (typical) table."""
    found = {}
    for line in open(MAGIC_TECH):
        words = line.split()
        if len(words) == 3 and words[0] in ("resist", "contact") and words[1] not in found \
                and words[2].isdigit():
            found[words[1]] = float(words[2]) / 1000
    return {"tm2": found["(allm7)/metal7"], "via4": found["via4"], "topvia1": found["via5"],
            "topvia2": found["via6"]}


def stack(drawing, net, x0, x1, y, strips, taps, leaf=None, role="load", parts=1):
    """Via4s along a Metal4 row at y over x0..x1, up through Metal5 and TopMetal1 to the TopMetal2 strips."""
    x0, x1, y = snap(x0), snap(x1), snap(y)
    n4 = int((x1 - x0) / VIA_PITCH + 1e-6) + 1
    for k in range(n4):
        drawing.via(VIA4, x0 + k * VIA_PITCH, y)
    drawing.rect(METAL5, x0 - 0.31, y - 0.31, x1 + 0.31, y + 0.31, net)   # 0.1 round each TopVia1 (TV1.c)
    n1 = int((x1 - x0) / 1.0 + 1e-6) + 1
    for k in range(n1):
        drawing.rect(TOPVIA1, x0 + k * 1.0 - 0.21, y - 0.21, x0 + k * 1.0 + 0.21, y + 0.21)
    drawing.rect(TOPMETAL1, x0 - 1.0, y - 1.0, x1 + 1.0, y + 1.0, net)
    tv2 = []
    for k in range(int((x1 - x0) / TV2_PITCH + 1e-6) + 1):
        cx = x0 + k * TV2_PITCH
        if any(a + 1.0 <= cx <= b - 1.0 for a, b in strips):
            drawing.rect(TOPVIA2, cx - 0.45, y - 0.45, cx + 0.45, y + 0.45)
            tv2.append(cx)
    if not tv2:
        raise SystemExit("lectrimladder.py: the %s stack at (%.2f, %.2f) lies under no TopMetal2 strip" % (net, x0, y))
    # one tap a TopVia2, each with its share of the stack and the current
    r = kit_resistance()
    ohms = (r["via4"] / n4 + r["topvia1"] / n1) * len(tv2) + r["topvia2"]
    amps = CURRENT[leaf] / parts / len(tv2) if leaf else 0.0
    for cx in tv2:
        if leaf:
            taps.append((net, cx, y, ohms, amps, leaf, role))


def rail_drops(rails, ports, all_taps):
    """Worst drop between a mirror master's supply tap and its copies', from the TopMetal2 rails' drawn
    widths and lengths, each stack's vias and each leaf's current (network solved by nodal analysis)."""
    import numpy as np
    sheet = kit_resistance()["tm2"]
    report = {}
    for net, boxes in rails.items():
        taps = [t for t in all_taps if t[0] == net]
        points = [(t[1], t[2]) for t in taps] + [ports[net]]
        joints = []
        for i, a in enumerate(boxes):
            for b in boxes[i + 1:]:
                x0, y0, x1, y1 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
                if x0 <= x1 and y0 <= y1:
                    joints.append(((x0 + x1) / 2, (y0 + y1) / 2))
        nodes = points + joints
        edges = []
        for x0, y0, x1, y1 in boxes:
            inside = [i for i, (x, y) in enumerate(nodes) if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6]
            vertical = y1 - y0 > x1 - x0
            width = (x1 - x0) if vertical else (y1 - y0)
            inside.sort(key=lambda i: nodes[i][1] if vertical else nodes[i][0])
            for i, j in zip(inside, inside[1:]):
                length = abs(nodes[j][1] - nodes[i][1]) if vertical else abs(nodes[j][0] - nodes[i][0])
                edges.append((i, j, max(sheet * length / width, 1e-6)))
        # each tap's leaf behind its stack
        cells = len(nodes)
        for k, t in enumerate(taps):
            edges.append((k, cells + k, t[3]))
        size = cells + len(taps)
        g = np.zeros((size, size))
        for i, j, ohms in edges:
            g[i, i] += 1 / ohms
            g[j, j] += 1 / ohms
            g[i, j] -= 1 / ohms
            g[j, i] -= 1 / ohms
        current = np.zeros(size)
        for k, t in enumerate(taps):
            current[cells + k] = -t[4] if net == "vdd" else t[4]
        ground = len(taps)          # the supply pin
        keep = [i for i in range(size) if i != ground]
        volts = np.zeros(size)
        volts[keep] = np.linalg.solve(g[np.ix_(keep, keep)], current[keep])
        leaf = {k: cells + k for k in range(len(taps))}
        masters = [k for k, t in enumerate(taps) if t[6] == "master"]
        copies = [k for k, t in enumerate(taps) if t[6] == "copy"]
        if not masters or not copies:
            raise SystemExit("lectrimladder.py: the %s rail has no master or no copy tap" % net)
        worst = max(abs(volts[leaf[c]] - volts[leaf[m]]) for m in masters for c in copies)
        report[net] = worst
        print("lectrimladder layout: %s rail, worst master-to-copy drop %.3f mV over %d copies (limit %.1f mV)"
              % (net, worst * 1e3, len(copies), DROP_LIMIT * 1e3))
    over = [net for net, worst in report.items() if worst > DROP_LIMIT]
    if over:
        raise SystemExit("lectrimladder.py: the %s rail drops more than %.1f mV" % (", ".join(over), DROP_LIMIT * 1e3))
    return report


def to_origin(cell):
    """Move every shape, reference and label so that the bounding box starts at (0, 0)."""
    (x0, y0), _ = cell.bounding_box()
    dx, dy = snap(-x0), snap(-y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    for label in cell.labels:
        label.origin = (label.origin[0] + dx, label.origin[1] + dy)
    return dx, dy


# LEF layer names of the kit's metals
LEF_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
DIRECTIONS = {"inp": "INPUT", "inn": "INPUT", "iref": "INPUT", "rng": "INPUT", "d4": "INPUT", "d3": "INPUT",
              "d2": "INPUT", "d1": "INPUT", "d0": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT", "vcm": "OUTPUT",
              "vdd": "INOUT", "vss": "INOUT"}


def direction(port):
    """A port's LEF direction, by its name less the I/Q prefix."""
    return DIRECTIONS.get(port, DIRECTIONS.get(port[1:], "INOUT"))


def write_lef(path, cell, ports):
    """The macro's abstract: its size, each port's pin shape on its metal, the rest of every metal as OBS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(OUTPUT)
    top = layout.cell(cell.name)
    box = top.dbbox()
    pins = {}
    for polygon in cell.polygons:
        if polygon.datatype == 2 and polygon.layer in LEF_LAYERS:
            (a, b), (c, d) = polygon.bounding_box()
            for label in cell.labels:
                x, y = label.origin
                if label.layer == polygon.layer and a <= x <= c and b <= y <= d:
                    pins.setdefault(label.text, []).append((polygon.layer, a, b, c, d))
    missing = [net for net in ports if net not in pins]
    if missing:
        raise SystemExit("lectrimladder.py: no pin shape for %s" % ", ".join(missing))
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO %s" % cell.name,
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN %s 0 0 ;" % cell.name,
             "  SIZE %.3f BY %.3f ;" % (box.width(), box.height()), "  SYMMETRY X Y ;"]
    for net in ports:
        use = "POWER" if net == "vdd" else "GROUND" if net == "vss" else "SIGNAL"
        lines += ["  PIN %s" % net, "    DIRECTION %s ;" % direction(net), "    USE %s ;" % use, "    PORT"]
        for layer, a, b, c, d in pins[net]:
            lines += ["      LAYER %s ;" % LEF_LAYERS[layer], "        RECT %.3f %.3f %.3f %.3f ;" % (a, b, c, d)]
        lines += ["    END", "  END %s" % net]

    # obstructions: every metal's merged shapes, less the pins
    lines.append("  OBS")
    for number, name in sorted(LEF_LAYERS.items()):
        region = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
        for net, shapes in pins.items():
            for layer, a, b, c, d in shapes:
                if layer == number:
                    region -= db.Region(db.Box(*(round(v / layout.dbu) for v in (a, b, c, d))))
        if region.is_empty():
            continue
        lines.append("    LAYER %s ;" % name)
        if not any(layer == number for shapes in pins.values() for layer, *_ in shapes):
            lines.append("      RECT 0 0 %.3f %.3f ;" % (box.width(), box.height()))
            continue
        for part in region.decompose_trapezoids_to_region().each():
            r = part.bbox().to_dtype(layout.dbu)
            lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (r.left, r.bottom, r.right, r.top))
    lines += ["  END", "END %s" % cell.name, "", "END LIBRARY", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))
    print("lectrimladder layout: wrote %s, %d pins" % (os.path.relpath(path, ROOT), len(pins)))


class Core:
    """The ladder and its buffer in one cell: otas, cmfbs, caps, buffer and their wiring.

    Its Metal5 trunks and input tracks stop in the head gap, where the macro
    joins them to the bias and the dac; its supply stacks end on TopVia2 under
    the TopMetal2 strips, which the macro draws.
    """

    def __init__(self, kit, leaves, ladder):
        drawing = Drawing(kit, "ladder_core")
        self.cell = drawing.top
        top = self.cell
        router = Router(drawing)
        self.taps = []
        ota, cmfb, buffer = leaves["ota"], leaves["cmfb"], leaves["buffer"]

        # place the ota column, g_in at the top
        print("lectrimladder layout: core placement")
        ox = snap(-ota.x0)
        otas = {}
        for i, name in enumerate(ORDER):
            oy = snap(COLUMN_Y + (len(ORDER) - 1 - i) * OTA_PITCH - ota.y0)
            otas[name] = Placed(ota, ox, oy)
            top.add(gdstk.Reference(ota.cell, (ox, oy)))
        column_top = max(p.box()[3] for p in otas.values())
        bands = [(p.dy + ota.m4_band[0] - 0.3, p.dy + ota.m4_band[1] + 0.3) for p in otas.values()]
        self.head_y = snap(column_top + HEAD_GAP)
        self.trunk_top = self.head_y - 0.5

        def local(x):
            return ox + x

        # wire each ota's nets from the netlist
        wiring = {}
        for name in ORDER:
            nodes = ladder[name.upper()]["nodes"]
            wiring[name] = dict(zip(["inp", "inn", "outp", "outn"], nodes[:4]))
            wiring[name]["cmc"] = "cmc" + nodes[4][2:]
        groups = {}
        for name in ORDER:
            groups.setdefault(int(wiring[name]["cmc"][3:]), []).append(name)

        # place the cmfbs beside their node's otas
        cmfbs = {}
        cmfb_x = snap(-CMFB_GAP - cmfb.x1)
        for k, names in groups.items():
            yc = sum(otas[n].dy + (ota.y0 + ota.y1) / 2 for n in names) / len(names)
            dy = snap(yc - (cmfb.y0 + cmfb.y1) / 2)
            cmfbs[k] = Placed(cmfb, cmfb_x, dy)
            top.add(gdstk.Reference(cmfb.cell, (cmfb_x, dy)))

        # place the buffer at the foot, its inputs astride the n5 tracks so both branches are of one length
        n5_x = local(BUNDLE_X + BUNDLE_PITCH * (BUNDLE.index("n5p") + 0.5))
        inputs = [(buffer.pins[pin][1][0] + buffer.pins[pin][1][2]) / 2 for pin in ("inp", "inn")]
        buf = Placed(buffer, snap(n5_x - sum(inputs) / 2), snap(2.0 - buffer.y0))
        top.add(gdstk.Reference(buffer.cell, (buf.dx, buf.dy)))

        # place the caps beside the column, no higher than its top: the head gap is the macro's
        cap_cell, terminals = caps.draw(kit)
        (cx0, cy0), (cx1, cy1) = cap_cell.bounding_box()
        cap_dx = snap(local(ota.x1) + CAP_GAP - cx0)
        cap_dy = snap(min((COLUMN_Y + column_top) / 2 - (cy0 + cy1) / 2, column_top - cy1))
        top.add(gdstk.Reference(cap_cell, (cap_dx, cap_dy)))

        # free Metal4 bands: between the otas' rows and at the foot; the head gap is the macro's
        edges = sorted(bands)
        router.free = [(0.5, edges[0][0])] + [(a[1], b[0]) for a, b in zip(edges, edges[1:])]

        bundle = {}
        for i, net in enumerate(BUNDLE):
            bundle.setdefault(net, []).append(local(BUNDLE_X + i * BUNDLE_PITCH))
        trunk = {net: local(x) for net, x in TRUNKS.items()}
        spans = {}

        def reach(net, x, y):
            lo, hi = spans.get((net, x), (y, y))
            spans[(net, x)] = (min(lo, y), max(hi, y))

        def track_x(net):
            return bundle[net][0]

        def shields(node):
            """The vss tracks on each side of a node's pair of tracks."""
            return [min(bundle["vss"], key=lambda x: abs(x - track_x(node[0]) + BUNDLE_PITCH)),
                    min(bundle["vss"], key=lambda x: abs(x - track_x(node[1]) - BUNDLE_PITCH))]

        # join each ota row to its trunk or track
        print("lectrimladder layout: ota rows")
        for name in ORDER:
            p = otas[name]
            nets = wiring[name]
            for pin in ("outp", "outn", "cmc", "nb", "pc2", "nc2", "ncas", "pcas"):
                _, (a, b, c, d) = p.pin(pin)
                y = (b + d) / 2
                net = nets.get(pin, pin)
                x = track_x(net) if pin in ("outp", "outn") else trunk[pin]
                router.hbar(net, min(a, x), max(c, x), y)
                router.via4(x, y)
                reach(net, x, y)

            # inputs: a Metal5 jog from each stub down to the band under the ota, then a
            # shielded pair to the tracks, so no extended row runs over the ota's inside
            pins = [p.pin(pin)[1] for pin in ("inp", "inn")]
            stubs = [(snap((a + c) / 2), snap((b + d) / 2)) for a, b, c, d in pins]
            pair = [nets["inp"], nets["inn"]]
            ends = [track_x(net) for net in pair]
            below = p.dy + ota.m4_band[0] - 0.3
            y = router.pair(pair, [(stubs[0][0], ends[0]), (stubs[1][0], ends[1])],
                            shields(sorted(pair, key=lambda net: net[-1] != "p")), below - 2.0,
                            (below - 12.0, below - 1.0))
            for net, (sx, sy), x, yb in zip(pair, stubs, ends, (y, y + PAIR)):
                router.via4(sx, sy)
                router.vline(net, sx, sy, yb)
                router.via4(sx, yb)
                router.via4(x, yb)
                reach(net, x, yb)
            _, (a, b, c, d) = p.pin("vss")
            y = (b + d) / 2
            for x in bundle["vss"]:
                router.via4(x, y)
                reach("vss", x, y)
            stack(drawing, "vss", local(OTA_VSS_STACK[0]), local(OTA_VSS_STACK[1]), y, VSS_STRIPS, self.taps,
                  "ota", "copy")
            _, (a, b, c, d) = p.pin("vdd")
            stack(drawing, "vdd", local(OTA_VDD_STACK[0]), local(OTA_VDD_STACK[1]), (b + d) / 2, VDD_STRIPS,
                  self.taps, "ota", "copy")

        # join each cmfb's Metal3 lines to their trunks and tracks
        print("lectrimladder layout: cmfbs")
        for k, p in cmfbs.items():
            box = p.box()
            within = (box[1] + 2.0, box[3] - 2.0)
            node = ["n%d%s" % (k, side) for side in "pn"]
            sense = [(p.pin(pin)[1][0] + p.pin(pin)[1][2]) / 2 for pin in ("np", "nn")]
            ends = [track_x(net) for net in node]
            y = router.pair(node, [(sense[0], ends[0]), (sense[1], ends[1])], shields(node), (box[1] + box[3]) / 2,
                            within)
            for net, sx, x, yy in zip(node, sense, ends, (y, y + PAIR)):
                router.via3(sx, yy)
                router.via4(x, yy)
                reach(net, x, yy)
            targets = {"cmc": ("cmc%d" % k, trunk["cmc"]), "vcm": ("vcm", trunk["vcm"]),
                       "vsu": ("vsu", trunk["vsu"]), "pc2": ("pc2", trunk["pc2"]), "vss": ("vss", bundle["vss"][0])}
            for pin, (net, x) in targets.items():
                _, (a, b, c, d) = p.pin(pin)
                sx = (a + c) / 2
                width = 1.0 if pin == "vss" else BRANCH_W
                y = router.slot(net, sx, x, (box[1] + box[3]) / 2, within, width)
                router.hbar(net, sx, x, y, width)
                router.via3(sx, y)
                router.via4(x, y)
                reach(net, x, y)
            _, (a, b, c, d) = p.pin("vdd")
            sx = (a + c) / 2
            for yy in (box[1] + 6.0, (box[1] + box[3]) / 2, box[3] - 6.0):
                y = router.slot("vdd", sx, sx, yy, (box[1] + 2.0, box[3] - 2.0), 0.4)
                router.pad("vdd", sx, y)
                router.via3(sx, y)
                stack(drawing, "vdd", sx, sx, y, VDD_STRIPS, self.taps, "cmfb", "copy", 3)

        # join each cap pad to its track, through a Metal5 jog beside the column. A node's
        # p and n take lanes one track pitch apart and branches as far apart as their pads,
        # so both sides' wires are of one length.
        print("lectrimladder layout: caps")
        lane = local(ota.x1) + 2.0
        pads = [(net, a + cap_dx, b + cap_dy, c + cap_dx, d + cap_dy)
                for net, boxes in terminals.items() for (a, b, c, d) in boxes]
        for net, a, b, c, d in pads:
            router.m4.append((b, d, a, c, net))
        routes = []
        for net, a, b, c, d in pads:
            if net == "vss":
                routes.append([(net, a, snap((b + d) / 2))])
            elif net.endswith("p"):
                other = next(t for t in pads if t[0] == net[:-1] + "n")
                routes.append([(net, a, snap((b + d) / 2)), (other[0], other[1], snap((other[2] + other[4]) / 2))])
        for route in sorted(routes, key=lambda r: r[0][2]):
            lanes = [lane + k * BUNDLE_PITCH for k in range(len(route))]
            lane += len(route) * BUNDLE_PITCH + 0.6
            if lanes[-1] > min(a for _, a, _ in route) - 0.6:
                raise SystemExit("lectrimladder.py: too many cap pads for the jog lanes")
            targets = [bundle["vss"][-1] if net == "vss" else track_x(net) for net, _, _ in route]
            for (net, a, py), x in zip(route, lanes):
                router.hbar(net, x, a + 0.3, py)
            if len(route) == 1:
                net, _, py = route[0]
                ys = [router.slot_set([(net, targets[0], lanes[0], 0.0)], py)]
                router.hbar(net, targets[0], lanes[0], ys[0])
            else:
                node = [net for net, _, _ in route]
                y = router.pair(node, list(zip(targets, lanes)), shields(node), route[0][2],
                                ends=[(0.0, route[0][2]), (PAIR, route[1][2])])
                ys = [y, y + PAIR]
            for (net, a, py), t, x, yb in zip(route, targets, lanes, ys):
                if yb != py:
                    router.via4(x, py)
                    router.vline(net, x, py, yb)
                    router.via4(x, yb)
                router.via4(t, yb)
                reach(net, t, yb)

        # join the buffer: inputs from n5, pb, supplies, outputs to the bottom edge
        print("lectrimladder layout: buffer")
        bbox = buf.box()
        for pin, net, x in (("inp", "n5p", track_x("n5p")), ("inn", "n5n", track_x("n5n")), ("pb", "pb", trunk["pb"])):
            _, (a, b, c, d) = buf.pin(pin)
            sx = (a + c) / 2
            y = router.slot(net, sx, x, bbox[3] - 4.0, (bbox[1] + 8.0, bbox[3] - 1.0))
            router.hbar(net, sx, x, y)
            router.via3(sx, y)
            router.via4(x, y)
            reach(net, x, y)
        supplies = {"vdd": (VDD_STRIPS[1][1] - 10.0, VDD_STRIPS[1][1] - 3.0, VDD_STRIPS),
                    "vss": (VSS_STRIPS[0][0] + 3.0, VSS_STRIPS[0][0] + 10.0, VSS_STRIPS)}
        for net, (s0, s1, strips) in supplies.items():
            _, (a, b, c, d) = buf.pin(net)
            sx = (a + c) / 2
            far = s0 if s0 < sx else s1
            y = router.slot(net, sx, far, (bbox[1] + bbox[3]) / 2, (bbox[1] + 4.0, bbox[3] - 4.0), 2.0)
            router.hbar(net, sx, far, y, 2.0)
            for k in range(-1, 2):
                router.via3(sx, y + k * VIA_PITCH)
            stack(drawing, net, s0, s1, y, strips, self.taps, "buffer", "copy" if net == "vdd" else "load")
        self.outputs = {}
        for net in ("outp", "outn"):
            _, (a, b, c, d) = buf.pin(net)
            sx = (a + c) / 2
            y = bbox[1] + 3.0
            router.pad(net, sx, y)
            router.via3(sx, y)
            router.via4(sx, y)
            router.vline(net, sx, 0.2, y)
            self.outputs[net] = sx

        # trunks to the head gap, inputs to the head gap
        for net in ("nb", "pcas", "ncas", "vcm", "vsu", "pb", "pc2", "nc2"):
            reach(net, trunk[net], self.trunk_top)
        for net in ("inp", "inn"):
            reach(net, track_x(net), self.trunk_top)
        self.trunks = {net: trunk[net] for net in ("nb", "pcas", "ncas", "vcm", "vsu", "pb", "pc2", "nc2")}
        self.inputs = {net: track_x(net) for net in ("inp", "inn")}

        # draw the Metal5 verticals, each node's p and n over one span
        print("lectrimladder layout: trunks and tracks")
        for net, x, y in router.reached:
            reach(net, x, y)
        pairs = {}
        for (net, x), (y0, y1) in spans.items():
            if net[0] == "n" and net[-1] in "pn" and net[1:-1].isdigit():
                pairs.setdefault(net[:-1], []).append((y0, y1))
        for (net, x), (y0, y1) in sorted(spans.items()):
            if net == "vss":
                y0, y1 = min(y0, min(b[0] for b in bands)), max(y1, max(b[1] for b in bands))
            if net in pairs or (net[:-1] in pairs and net[-1] in "pn"):
                y0 = min(s[0] for s in pairs[net[:-1]])
                y1 = max(s[1] for s in pairs[net[:-1]])
            router.vline(net, x, y0, y1)

        # labels of the inner nets, for the macro's top cell
        self.labels = []
        for net in ["n%d%s" % (k, s) for k in range(1, 6) for s in "pn"] + ["cmc%d" % k for k in range(1, 6)]:
            x, y0, y1 = router.tracks[net][0]
            self.labels.append((net, x, (y0 + y1) / 2))
        drawing.check()
        (self.x0, self.y0), (self.x1, self.y1) = top.bounding_box()


def transform(mirror, dx):
    """Core frame to macro frame: an x shift, after a mirror about x = 0 for the Q core."""
    return (lambda x, y: (dx - x, y)) if mirror else (lambda x, y: (dx + x, y))


def main():
    kit = Kit(NAME)
    library = kit.library
    leaves = {name: Leaf(library, name) for name in LEAVES}
    ports, _ = read_subckt(os.path.join(ROOT, NETLISTS[NAME]), NAME)
    _, ladder = read_subckt(LADDER, "ladder")
    core = Core(kit, leaves, ladder)
    drawing = Drawing(kit, NAME)
    top = drawing.top
    router = Router(drawing)
    dac, bias = leaves["dac"], leaves["bias"]

    # place the cores, the second mirrored so the cap blocks meet
    print("lectrimladder layout: %s placement" % NAME)
    cores = []
    right = None
    for prefix, mirror in MACROS[NAME]:
        if not mirror:
            dx = 0.0 if right is None else snap(right + CORE_GAP - core.x0)
            top.add(gdstk.Reference(core.cell, (dx, 0.0)))
            right = dx + core.x1
        else:
            dx = snap(right + CORE_GAP + core.x1)
            top.add(gdstk.Reference(core.cell, (dx, 0.0), rotation=math.pi, x_reflection=True))
            right = dx - core.x0
        cores.append((prefix, mirror, transform(mirror, dx)))
    left = min(t(core.x0, 0)[0] for _, _, t in cores)
    head_y = core.head_y
    router.free = [(core.trunk_top - HEAD_GAP + 1.0, head_y - 0.3)]

    # place bias and dac at the head: over the column's trunks with one core, centred with two
    if len(cores) == 1:
        bias_dx = snap(-bias.x0)
    else:
        bias_dx = snap((left + right) / 2 - (bias.x1 - bias.x0 + 7.0 + dac.x1 - dac.x0) / 2 - bias.x0)
    bias_at = Placed(bias, bias_dx, snap(head_y - bias.y0))
    dac_at = Placed(dac, snap(bias_at.box()[2] + 7.0 - dac.x0), snap(head_y - dac.y0))
    for p in (bias_at, dac_at):
        top.add(gdstk.Reference(p.leaf.cell, (p.dx, p.dy)))
    macro_top = snap(max(bias_at.box()[3], dac_at.box()[3]) + TOP_MARGIN)
    taps = []
    for prefix, mirror, t in cores:
        for net, x, y, ohms, amps, leaf, role in core.taps:
            taps.append((net, t(x, y)[0], y, ohms, amps, leaf, role))

    # head nets: each core's trunk, a Metal4 branch in the head gap, Metal5 up to the bias row or down from the dac
    print("lectrimladder layout: bias and dac")

    def dac_stack(net):
        _, (a, b, c, d) = dac_at.pin(net)
        x, y = snap((a + c) / 2), snap((b + d) / 2)
        router.via3(x, y)
        drawing.rect(METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        router.via4(x, y)
        return x, y

    used_x = []
    for net in ("nb", "pcas", "ncas", "vcm", "vsu", "pb", "pc2", "nc2"):
        xs = [t(core.trunks[net], 0)[0] for _, _, t in cores]
        ends = []
        if net in ("nb", "pcas", "ncas", "vcm", "vsu", "pb"):
            _, (a, b, c, d) = bias_at.pin(net)
            row_y = (b + d) / 2
            if len(cores) == 1 and a + 0.5 <= xs[0] <= c - 0.5:
                hx = xs[0]
            else:
                hx = next(snap(a + 1.0 + k * 1.0) for k in range(int(c - a)) if
                          all(abs(snap(a + 1.0 + k * 1.0) - u) >= 1.0 for u in used_x + xs))
            used_x.append(hx)
            router.hbar(net, min(a, hx), max(c, hx), row_y)
            router.via4(hx, row_y)
            ends.append((hx, row_y))
        if net in ("pc2", "ncas", "nc2"):
            ends.append(dac_stack(net))
        joined = sorted({x for x in xs} | {x for x, _ in ends})
        if len(joined) == 1:
            router.vline(net, joined[0], core.trunk_top, ends[0][1])
            continue
        y = router.slot(net, joined[0], joined[-1], head_y - 4.0)
        router.hbar(net, joined[0], joined[-1], y)
        for x in xs:
            router.via4(x, y)
            router.vline(net, x, core.trunk_top, y)
        for x, ey in ends:
            router.via4(x, y)
            router.vline(net, x, y, ey)

    # pins from the bias and the dac to the top edge
    pin_lines = {}
    for net in ("vcm", "iref", "rng"):
        _, (a, b, c, d) = bias_at.pin(net)
        y = (b + d) / 2
        x = snap(c - 1.0)
        router.hbar(net, a, c, y)
        router.via4(x, y)
        router.vline(net, x, y, macro_top - 0.2)
        pin_lines[net] = x
    for net in ("d4", "d3", "d2", "d1", "d0"):
        x, y = dac_stack(net)
        router.vline(net, x, y, macro_top - 0.2)
        pin_lines[net] = x

    # iu from the bias to the dac
    x, y = dac_stack("iu")
    _, (a, b, c, d) = bias_at.pin("iu")
    iu_y, iu_x = (b + d) / 2, snap(c - 1.0)
    yb = router.slot("iu", iu_x, x, head_y - 4.0)
    router.vline("iu", x, y, yb)
    router.via4(x, yb)
    router.hbar("iu", iu_x, x, yb)
    router.via4(iu_x, yb)
    router.vline("iu", iu_x, yb, iu_y)
    router.via4(iu_x, iu_y)

    # inputs: each core's input tracks up to the top edge
    for prefix, mirror, t in cores:
        for net, x in core.inputs.items():
            x = t(x, 0)[0]
            router.vline(prefix + net, x, core.trunk_top, macro_top - 0.2)
            pin_lines[prefix + net] = x

    # supplies of the head: bias vss (the vss mirrors' master) and vdd, the dac's vdd (the pc2 master) and vss
    _, (a, b, c, d) = bias_at.pin("vss")
    vss_head_y = (b + d) / 2
    vdd_bar_y = vss_head_y + VDD_BAR_FROM
    vss_strips = sorted(tuple(sorted((t(a, 0)[0], t(b, 0)[0]))) for _, _, t in cores for a, b in VSS_STRIPS)
    vdd_strips = sorted(tuple(sorted((t(a, 0)[0], t(b, 0)[0]))) for _, _, t in cores for a, b in VDD_STRIPS)
    fence = max([b1 for b0, b1 in vdd_strips if b1 < vss_strips[0][0]], default=-1e9) + 6.0
    vss_bar = [(max(min(vss_strips[0][0], a), fence), vss_strips[-1][1])]
    top_bar = [(vdd_strips[0][0], max(vdd_strips[-1][1], dac_at.box()[2] + 2.0))]
    crossing = [x for lines in router.tracks.values() for x, y0, y1 in lines if y0 - 0.5 <= vss_head_y <= y1 + 0.5]
    bias_vss_x0 = snap(max(a, vss_bar[0][0]) + 3.0)
    while any(bias_vss_x0 - 1.0 <= x <= bias_vss_x0 + 25.0 for x in crossing):
        bias_vss_x0 += 0.5
    if bias_vss_x0 + 24.0 > c - 1.0:
        raise SystemExit("lectrimladder.py: the bias's vss row lies under no vss bar")
    stack(drawing, "vss", bias_vss_x0, bias_vss_x0 + 24.0, vss_head_y, vss_bar, taps, "bias", "master")
    _, (a, b, c, d) = bias_at.pin("vdd")
    stack(drawing, "vdd", a + 2.0, c - 2.0, (b + d) / 2, top_bar, taps, "bias", "master")
    _, (a, b, c, d) = dac_at.pin("vdd")
    m4 = [p.bounding_box() for p in dac.cell.polygons if (p.layer, p.datatype) == METAL4]
    (la, lb), (lc, ld) = next(box for box in m4 if box[0][0] <= (a + c) / 2 - dac_at.dx <= box[1][0]
                              and box[1][1] > (b + d) / 2 - dac_at.dy - 1.0)
    x = (la + lc) / 2 + dac_at.dx
    ys = [ld + dac_at.dy - 1.5 - 3.7 * k for k in range(4)]
    if min(ys) - 1.5 < max(lb + dac_at.dy, vdd_bar_y):
        raise SystemExit("lectrimladder.py: the dac's vdd line is too short under the vdd bar")
    for y in ys:
        stack(drawing, "vdd", x, x, y, top_bar, taps, "dac", "master", len(ys))
    (la, lb), (lc, ld) = next(box for box in m4 if box[0][0] < dac.x0 + 2.0)
    stack(drawing, "vss", (la + lc) / 2 + dac_at.dx, (la + lc) / 2 + dac_at.dx, vss_head_y, vss_bar, taps, "dac",
          "load")

    # TopMetal2: each core's strips, joined by bars at the foot, the vss bar at the head and the vdd bar on top
    print("lectrimladder layout: rails")
    bottom = 0.0
    rails = {"vdd": [], "vss": []}
    for a, b in vdd_strips:
        rails["vdd"].append((a, bottom, b, macro_top))
    for a, b in vss_strips:
        rails["vss"].append((a, bottom, b, vss_head_y + VSS_BAR / 2))
    for _, _, t in cores:
        xs = [t(x, 0)[0] for a, b in VDD_STRIPS for x in (a, b)]
        rails["vdd"].append((min(xs), bottom, max(xs), bottom + BAR))
    rails["vss"].append((vss_strips[0][0], bottom, vss_strips[-1][1], bottom + BAR))
    rails["vdd"].append((top_bar[0][0], vdd_bar_y, top_bar[0][1], macro_top))
    rails["vss"].append((vss_bar[0][0], vss_head_y - VSS_BAR / 2, vss_bar[0][1], vss_head_y + VSS_BAR / 2))
    for net, boxes in rails.items():
        for box in boxes:
            drawing.rect(TOPMETAL2, *box, net=net)
    vdd_pin, vss_pin = vdd_strips[0], vss_strips[0]
    rail_drops(rails, {"vdd": ((vdd_pin[0] + vdd_pin[1]) / 2, macro_top - 2.0),
                       "vss": ((vss_pin[0] + vss_pin[1]) / 2, bottom + 2.0)}, taps)

    # pins at the edges, and the inner nets' labels
    print("lectrimladder layout: pins")
    for net, x in pin_lines.items():
        port(top, METAL5, net, x - TRACK_W / 2, macro_top - 0.8, x + TRACK_W / 2, macro_top)
    for prefix, mirror, t in cores:
        for net, x in core.outputs.items():
            x = t(x, 0)[0]
            port(top, METAL5, prefix + net, x - TRACK_W / 2, 0.0, x + TRACK_W / 2, 0.8)
        for net, x, y in core.labels:
            top.add(gdstk.Label(prefix + net, t(x, y), layer=METAL5[0], texttype=25))
    port(top, TOPMETAL2, "vdd", vdd_pin[0], macro_top - 4.0, vdd_pin[1], macro_top)
    port(top, TOPMETAL2, "vss", vss_pin[0], bottom, vss_pin[1], bottom + 4.0)
    missing = [p for p in ports if p not in pin_lines and p not in ("vdd", "vss")
               and not any(p == prefix + n for prefix, _, _ in cores for n in core.outputs)]
    if missing:
        raise SystemExit("lectrimladder.py: no pin drawn for %s" % ", ".join(missing))

    drawing.check()
    to_origin(top)
    write(kit, top, OUTPUT)
    write_lef(LEF, top, ports)


if __name__ == "__main__":
    main()
