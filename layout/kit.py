"""Layout primitives on the kit's PCells."""

import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN = 2
TEXT = 25

# Magic reads the PCells' Substrate marker as an isolated substrate (SUBCUT),
# so the copy leaves it out
SUBSTRATE_MARKER = (40, 0)

VIA = 0.19
GRID = 0.005

# the kit's PCell library, through the klayout module
KLAYOUT_PATH = os.environ.get(
    "KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
for sub in (("python",), ("python", "pycell4klayout-api", "source", "python")):
    path = os.path.join(KLAYOUT_PATH, *sub)
    if path not in sys.path:
        sys.path.append(path)
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def read_subckt(path, name):
    """Ports and devices {NAME: {nodes, model, params}} of subcircuit name."""
    devices, ports, inside = {}, None, False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices[words[0][1:].upper()] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    if ports is None:
        raise SystemExit("%s has no subcircuit %s" % (path, name))
    return ports, devices


def um(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", value)
    if match is None:
        raise SystemExit("cannot read the size %r" % value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def text_um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


class Kit:
    """One gdstk copy of each PCell and size, in one library."""

    def __init__(self, library, keep=lambda spec: spec[1] == 0 and spec != SUBSTRATE_MARKER):
        self.layout = kdb.Layout()
        self.layout.technology_name = "sg13g2"
        self.library = gdstk.Library(library, unit=1e-6, precision=1e-9)
        self.keep = keep
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cache:
            return self.cache[key]
        print("  pcell %s %s" % (name, " ".join("%s=%s" % kv for kv in sorted(params.items()))), flush=True)
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit("the kit has no PCell %s" % name)
        out = gdstk.Cell("%s_%s_%d" % (self.library.name, name, len(self.cache)))
        dbu = self.layout.dbu
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            spec = (info.layer, info.datatype)
            if not self.keep(spec):
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                    out.add(gdstk.Polygon(points, layer=spec[0], datatype=spec[1]))
                shapes.next()
        self.library.add(out)
        self.cache[key] = out
        return out


# shapes of a PCell copy

def rects(cell, spec):
    """Bounding boxes (x0, y0, x1, y1) of cell's polygons on spec."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == spec:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def merged(cell, spec):
    """Boxes of cell's shapes on spec after merging, left to right."""
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == spec]
    boxes = [p.bounding_box() for p in gdstk.boolean(shapes, [], "or")]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in boxes), key=lambda b: b[0])


# drawing

def rect(cell, spec, x0, y0, x1, y1, grid=GRID):
    """A rectangle from two corners in any order, on the grid unless grid is None."""
    xa, xb, ya, yb = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    if grid:
        xa, xb, ya, yb = (snap(v, grid) for v in (xa, xb, ya, yb))
    cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=spec[0], datatype=spec[1]))
    return xa, ya, xb, yb


def via(cell, spec, x, y, grid=GRID):
    return rect(cell, spec, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, grid)


def bar(cell, spec, xs, y, width, margin, least, grid=GRID):
    """A horizontal wire through every x in xs, margin past the ends, at least least long."""
    x0, x1 = min(xs) - margin, max(xs) + margin
    if x1 - x0 < least:
        x0, x1 = (x0 + x1) / 2 - least / 2, (x0 + x1) / 2 + least / 2
    return rect(cell, spec, x0, y - width / 2, x1, y + width / 2, grid)


def column(cell, spec, x, ys, width, margin, least, grid=GRID):
    """A vertical wire through every y in ys, margin past the ends, at least least long."""
    y0, y1 = min(ys) - margin, max(ys) + margin
    if y1 - y0 < least:
        y0, y1 = (y0 + y1) / 2 - least / 2, (y0 + y1) / 2 + least / 2
    return rect(cell, spec, x - width / 2, y0, x + width / 2, y1, grid)


# least spacing of each metal (um), for the wiring check
SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64,
           TOPMETAL2: 2.0}


class Drawing:
    """A top cell whose wires are kept by net, so that a check finds two nets too close."""

    def __init__(self, kit, name, grid=GRID):
        self.top = gdstk.Cell(name)
        kit.library.add(self.top)
        self.grid = grid
        self.wires = []  # (layer, net, x0, y0, x1, y1)

    def rect(self, spec, x0, y0, x1, y1, net=None):
        return self.record(spec, net, rect(self.top, spec, x0, y0, x1, y1, self.grid))

    def via(self, spec, x, y):
        return self.rect(spec, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def bar(self, spec, xs, y, net, width=0.2, margin=0.15, least=0.8):
        return self.record(spec, net, bar(self.top, spec, xs, y, width, margin, least, self.grid))

    def column(self, spec, x, ys, net, width=0.2, margin=0.15, least=0.8):
        return self.record(spec, net, column(self.top, spec, x, ys, width, margin, least, self.grid))

    def record(self, spec, net, box):
        if net is not None:
            self.wires.append((spec, net) + tuple(box))
        return box

    def check(self):
        """Fail on two nets' wires closer than the metal's spacing."""
        problems = 0
        wires = sorted(self.wires, key=lambda w: w[2])
        for i, a in enumerate(wires):
            gap = SPACING[a[0]] - 1e-6
            for b in wires[i + 1:]:
                if b[2] > a[4] + gap:
                    break
                if a[0] != b[0] or a[1] == b[1]:
                    continue
                if a[3] < b[5] + gap and b[3] < a[5] + gap:
                    print("wiring clash on %s: %s %s and %s %s" % (a[0], a[1], a[2:], b[1], b[2:]))
                    problems += 1
        if problems:
            raise SystemExit("%s: %d wiring clashes" % (self.top.name, problems))


def tap(cell, kind, x0, y0, x1, y1, pitch=0.34):
    """A substrate (kind "p") or well ("n") tap strip: Activ, a row of contacts, Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if kind == "p":
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    n = int((x1 - x0 - 0.28 + pitch - 0.16) // pitch)
    start = (x0 + x1) / 2 - ((n - 1) * pitch + 0.16) / 2
    yc = (y0 + y1) / 2
    for k in range(n):
        rect(cell, CONT, start + k * pitch, yc - 0.08, start + k * pitch + 0.16, yc + 0.08)
    rect(cell, METAL1, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def port(cell, metal, net, x0, y0, x1, y1, texttype=TEXT):
    """A port: pin shape on metal's layer and its label at the middle."""
    rect(cell, (metal[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=metal[0], texttype=texttype))


# each cut layer and the two metals it joins
CUTS = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4), VIA4: (METAL4, METAL5),
        TOPVIA1: (METAL5, TOPMETAL1), TOPVIA2: (TOPMETAL1, TOPMETAL2)}
METALS = {metal for pair in CUTS.values() for metal in pair}
NAMES = {VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1", TOPVIA2: "TopVia2",
         METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
         TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2"}


def cuts_outside(path, name):
    """Cuts of cell name in path that do not lie whole inside both metals they join:
    [(cut, metal, x, y)], each cut's centre in um. The kit's enclosure rules (V1.c to TV2.c)
    measure a cut's edges inside its metal, and pass a cut that reaches past the metal."""
    layout = kdb.Layout()
    layout.read(path)
    cell = layout.cell(name)

    def region(spec):
        index = layout.find_layer(*spec)
        return kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()

    merged = {metal: region(metal).merged() for metal in METALS}
    found = []
    for cut, metals in CUTS.items():
        cuts = region(cut)
        for metal in metals:
            for shape in cuts.not_inside(merged[metal]).each():
                centre = shape.bbox().center()
                found.append((cut, metal, centre.x * layout.dbu, centre.y * layout.dbu))
    return found


def write(kit, top, path):
    """Write kit's library with top to path, and print its size; fail, and remove the file,
    if a cut reaches past a metal it joins."""
    if top.name not in {c.name for c in kit.library.cells}:
        kit.library.add(top)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    kit.library.write_gds(path)
    outside = cuts_outside(path, top.name)
    if outside:
        for cut, metal, x, y in outside[:20]:
            print("%s at (%.3f, %.3f) reaches past %s" % (NAMES[cut], x, y, NAMES[metal]))
        os.remove(path)
        raise SystemExit("%s: %d cuts reach past a metal they join" % (top.name, len(outside)))
    (x0, y0), (x1, y1) = top.bounding_box()
    print("wrote %s: %.2f x %.2f um, %.0f um2" % (os.path.relpath(path, ROOT), x1 - x0, y1 - y0,
                                                  (x1 - x0) * (y1 - y0)))
    return x1 - x0, y1 - y0
