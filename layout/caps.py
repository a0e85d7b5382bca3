"""Ladder capacitor arrays and leads."""

import itertools
import math
import os
import re

import gdstk

from kit import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, PIN, PSD, ROOT, VIA1, VIA2, VIA3, Kit, port,
                 read_subckt, rect, rects, snap, um, write)

# Sizes, counts and nets are read from top/ladder.sp, so a regenerated ladder
# flows into the layout. The floor plan, the strip and the wiring are fixed here.
NETLIST = os.path.join(ROOT, "top", "ladder.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "ladder_caps.gds")
NAME = "ladder_caps"

# Each node's p and n see the same surroundings by construction. Under the vss
# Metal5 a node is its own mirror image about the line between its two pads:
# pads, Metal2 and leads, which run under the node's own array. Above it an
# array is its own image turned half a turn with p and n exchanged, inside a
# ring of vss walls; a floating pair's collectors run in channels between vss
# walls, filled with vss where no collector runs.

# layers above Metal4
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
CUT = 0.19                 # Via1 to Via4
TV1 = 0.42                 # TV1.a

# arrays (um)
MAX_WIDTH = 240.0          # the macro's plan
MAX_HEIGHT = 300.0         # the macro's plan: beside a column of about 280 um
SAME_GAP = 0.6             # MIM.b; neighbours share one Metal5 and their plates stay 1.7 apart
SPLIT_GAP = 1.8            # MIM.c on both sides and M5.f 0.6: bottom plates on two nets
ARRAY_GAP = 4.2            # a vss wall of 2 um between two arrays' plates, TM1.b on each side; the
                           # headers of two arrays 8.2 apart, past the extraction's 8 um reach
INSET = 0.55               # the PCell's TopMetal1 plate inside its MIM
TM1_SPACE = 1.64           # TM1.b
WALL = 1.64                # TM1.a: the vss walls
RING = INSET - TM1_SPACE - WALL   # a wall's outer edge from its array's MIM: -2.73
SHEET = 0.6                # Metal5 beyond the MIM (MIM.c)
FRAME = ARRAY_GAP - 2 * SHEET   # vss Metal5 round a floating pair's bottom plates, as far as the next
                                # array's sheet on every side
FRAME_WIDTH = 1.0          # the frame's strips round a floating pair
STRAP = 2.4                # TopMetal2 headers and fingers: TM2.a 2.0; a TopVia2 of 0.9 with 0.5 on each side
HEADER = 4.3               # headers from their row's middle: 2.15 clear of the other side's fingers (TM2.b),
                           # and 8.1 from the next array's Metal5, past the extraction's 8 um reach
FINGER = 4.5               # fingers from their column's middle: 6.6 apart in a column, 8.8 between columns
PLATE_VIAS = (0.0,)        # TopVia2 on each plate, from its row's middle: one, for the headers' room
TV2 = 0.9                  # TV2.a
TV2_ENCLOSURE = 0.5        # TV2.c, TV2.d
BOTTOM = 1.5               # Metal4 straps under a floating pair's bottom plates, from their row's
                           # middle: 3 um apart, as the node's pads are, so its two tracks are of one length
V4_PITCH = 0.6             # V4.b 0.22, V4.b1 0.29
BOTTOM_VIAS = 4            # Via4 to each floating bottom plate

# the strip at the left edge (um)
PAD = 2.0                  # Metal4 pads, square
PAD_PITCH = 3.0            # a node's p pad above its n pad
TAP = (0.3, 1.7)           # substrate tap under the pads: the resistors' bulk on vss
PLANE_X = 2.6              # the vss Metal5 plane over the strip, 0.6 right of the pads
FAR_X = 3.0                # the leads' far heads and their stacks: the rppd's pSD 0.31 from the tap's
LEAD_GAP = 0.6             # rsil to rppd in a lead: EXTBlock and pSD apart (EXT.b, EXT.c 0.31)
TRACK = 0.2                # Metal3 tracks from a floating pair's bottom plates to its node's pads: Mn.a
TRACK_SPACE = 6.0          # between the p and the n track: 6 aF/um between them, and nothing else on
                           # Metal3 within the extraction's reach
JUMPER_SPACE = 2.05        # between two TopMetal2 jumpers of a node (TM2.b)
COLUMN = 1.9               # TopMetal1 collectors: a TopVia2 with 0.5 around (TV2.c)
WIRE = 0.4                 # Metal2
LANDING = 0.5              # Metal2 to Metal4 around a via
HOLE = 0.6                 # the plane's clearance around a stack's Metal5 (M5.f)
CONTACT, CONTACT_PITCH = 0.16, 0.36   # Cnt.a, Cnt.b 0.18
WALL_VIA_PITCH = 10.0      # TopVia1 from each vss wall down to the Metal5
REACH = 8.05               # past the extraction's side halo of 8 um

# least spacing between two nets on a layer, wide-metal values (um)
SPACING = {METAL1: 0.18, METAL2: 0.24, METAL3: 0.24, METAL4: 0.24, METAL5: 0.6, TOPMETAL1: 1.64, TOPMETAL2: 2.0}


# netlist

class Array:
    """One node's array, or one floating pair's: its squares, leads and nets."""

    def __init__(self, key, sides, leads):
        self.key = key
        self.name = "n" + key if key.isdigit() else key
        self.sides = sides      # {"p": {"sizes": [...], "top": net, "bottom": net}, "n": ...}
        self.leads = leads      # {"p": {"node": net, "rsil": params, "rppd": params}, "n": ...}
        self.floating = sides["p"]["bottom"] != "vss"

    def row_y(self, row):
        """Bottom of a row's MIM, rows counted from the top."""
        return self.y0 + (self.rows - 1 - row) * self.pitch

    def col_x(self, col):
        """Left of a column's MIM."""
        return self.x0 + col * self.pitch


def read_arrays(path):
    """Arrays from top to bottom, and their one unit.

    Each node's array comes in node order, and a floating pair's after the
    node that feeds its lead.
    """
    _, devices = read_subckt(path, "ladder")
    caps, leads = {}, {}
    for name, dev in devices.items():
        model = dev["model"]
        if model == "cap_cmim":
            match = re.fullmatch(r"C(\w+)([PN])_\d+", name)
            if match is None:
                raise SystemExit("cannot read the cap_cmim %s" % name)
            key, side = match.group(1).lower(), match.group(2).lower()
            w, l = um(dev["params"]["w"]), um(dev["params"]["l"])
            if abs(w - l) > 1e-6:
                raise SystemExit("%s is not square; the arrays hold squares" % name)
            top, bottom = dev["nodes"]
            entry = caps.setdefault(key, {}).setdefault(side, {"sizes": [], "top": top, "bottom": bottom})
            if (entry["top"], entry["bottom"]) != (top, bottom):
                raise SystemExit("%s is not on the nets of its side's other squares" % name)
            entry["sizes"].append(w)
        elif model in ("rsil", "rppd"):
            match = re.fullmatch(r"[A-Z](\w+)([PN])", name)
            key, side = match.group(1).lower(), match.group(2).lower()
            if dev["nodes"][2] != "vss":
                raise SystemExit("%s has its bulk on %s; the layout taps vss" % (name, dev["nodes"][2]))
            leads.setdefault(key, {}).setdefault(side, {})[model] = dev

    arrays = {}
    for key, sides in caps.items():
        if set(sides) != {"p", "n"} or key not in leads:
            raise SystemExit("capacitor %s needs a p and an n side, each with its lead" % key)
        lead_nets = {}
        for side in "pn":
            lead = leads[key].get(side, {})
            if set(lead) != {"rsil", "rppd"}:
                raise SystemExit("the lead of %s%s is not an rsil and an rppd" % (key, side))
            node, joint = lead["rsil"]["nodes"][:2]
            if lead["rppd"]["nodes"][:2] != [joint, sides[side]["top"]]:
                raise SystemExit("the lead of %s%s does not run rsil, rppd, top plates" % (key, side))
            sides[side]["sizes"].sort(reverse=True)
            lead_nets[side] = {"node": node, "rsil": lead["rsil"]["params"], "rppd": lead["rppd"]["params"]}
        if sides["p"]["sizes"] != sides["n"]["sizes"]:
            raise SystemExit("the p and n squares of %s differ" % key)
        if (lead_nets["p"]["rsil"], lead_nets["p"]["rppd"]) != (lead_nets["n"]["rsil"], lead_nets["n"]["rppd"]):
            raise SystemExit("the p and n leads of %s differ" % key)
        arrays[key] = Array(key, sides, lead_nets)

    # order the nodes, each floating pair after its lead's node
    grounded = sorted((a for a in arrays.values() if not a.floating), key=lambda a: a.leads["p"]["node"])
    order = []
    for array in grounded:
        order.append(array)
        node = array.leads["p"]["node"]
        order += sorted((a for a in arrays.values() if a.floating and a.leads["p"]["node"] == node),
                        key=lambda a: a.key)
    if len(order) != len(arrays):
        raise SystemExit("a floating pair's lead starts on no node of an array")

    # count each side's units and its smaller square
    unit = max(size for a in order for size in a.sides["p"]["sizes"])
    for array in order:
        sizes = array.sides["p"]["sizes"]
        smaller = [s for s in sizes if s < unit - 1e-6]
        if len(smaller) > 1:
            raise SystemExit("%s: %s are not units of %g um and at most one smaller square"
                             % (array.name, sizes, unit))
        array.count = len(sizes) - len(smaller)
        array.small = smaller[0] if smaller else None
    return order, unit


# common centroid

def arrange(count, small, weight, columns):
    """Rows, columns and the slots {(row, column): code}: P or N a unit, p or n the smaller square.

    Slots pair up through the centre, and every pair holds one p and one n
    square of a size, so that the array turned half a turn is itself with p
    and n exchanged. The centre and then the corners stay empty. The smaller
    squares take one of the four middle pairs; each pair's p slot is chosen
    where the p centroid comes closest to the centre, and then where the
    fewest neighbours share a side.
    """
    total = 2 * (count + (1 if small else 0))
    rows = math.ceil(total / columns)
    cols = math.ceil(total / rows)
    centre = ((rows - 1) / 2, (cols - 1) / 2)

    def turn(slot):
        return (rows - 1 - slot[0], cols - 1 - slot[1])

    def distance(slot):
        return (slot[0] - centre[0]) ** 2 + (slot[1] - centre[1]) ** 2

    slots = itertools.product(range(rows), range(cols))
    pairs = sorted({tuple(sorted((s, turn(s)))) for s in slots if s != turn(s)},
                   key=lambda pair: (distance(pair[0]), pair))[:total // 2]

    def score(codes):
        mass = [(weight if c.islower() else 1.0, s) for s, c in codes.items() if c in "Pp"]
        total_mass = sum(m for m, _ in mass)
        cost = sum(1000 * (sum(m * s[axis] for m, s in mass) / total_mass - centre[axis]) ** 2 for axis in (0, 1))
        for (r, c), code in codes.items():
            for other in ((r + 1, c), (r, c + 1)):
                if other in codes and codes[other].upper() == code.upper():
                    cost += 1
        return cost

    def fill(small_pair, flips):
        codes = {}
        for pair, flip in zip(pairs, flips):
            p, n = pair[flip], pair[1 - flip]
            codes[p], codes[n] = ("p", "n") if pair == small_pair else ("P", "N")
        return codes

    # search every choice of a small array; settle a large one pair by pair
    best = None
    for small_pair in (pairs[:4] if small else [None]):
        if len(pairs) <= 14:
            for flips in itertools.product((0, 1), repeat=len(pairs)):
                codes = fill(small_pair, flips)
                cost = score(codes)
                if best is None or cost < best[0] - 1e-9:
                    best = (cost, codes)
        else:
            flips = [0] * len(pairs)
            for k in range(len(pairs)):
                flips[k] = min((0, 1), key=lambda f: score(fill(small_pair, flips[:k] + [f] + flips[k + 1:])))
            codes = fill(small_pair, flips)
            cost = score(codes)
            if best is None or cost < best[0] - 1e-9:
                best = (cost, codes)
    return rows, cols, best[1]


# drawing

class Wires:
    """Shapes kept by net, so that a check finds two nets too close."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []  # (layer, net, x0, y0, x1, y1)

    def rect(self, spec, x0, y0, x1, y1, net=None):
        box = rect(self.cell, spec, x0, y0, x1, y1)
        if net is not None:
            self.keep(spec, net, box)
        return box

    def square(self, spec, size, x, y, net=None):
        """A via or a landing of this size, its middle on the grid."""
        x, y = snap(x), snap(y)
        return self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def keep(self, spec, net, box):
        self.shapes.append((spec, net) + tuple(box))

    def check(self):
        """Fail on two nets closer than their layer's spacing."""
        problems = 0
        shapes = sorted(self.shapes, key=lambda s: s[2])
        for i, a in enumerate(shapes):
            gap = SPACING[a[0]] - 1e-6
            for b in shapes[i + 1:]:
                if b[2] > a[4] + gap:
                    break
                if a[0] != b[0] or a[1] == b[1]:
                    continue
                dx = max(0.0, b[2] - a[4], a[2] - b[4])
                dy = max(0.0, b[3] - a[5], a[3] - b[5])
                if math.hypot(dx, dy) < gap:
                    print("clash on %s: %s %s and %s %s" % (a[0], a[1], a[2:], b[1], b[2:]))
                    problems += 1
        if problems:
            raise SystemExit("%s: %d clashes" % (NAME, problems))


def lead_cell(kit, array):
    """One side's lead, rsil then rppd upwards, its node end's head at (0, 0): (cell, far head's height)."""
    drawn = {}
    for model in ("rsil", "rppd"):
        params = array.leads["p"][model]
        # snap lengths to the grid: the PCell draws its heads at the body's ends
        drawn[model] = {"w": "%.3fu" % snap(um(params["w"])), "l": "%.3fu" % snap(um(params["l"])),
                        "b": params.get("b", "0")}
        if abs(snap(um(params["l"])) - um(params["l"])) > 1e-6:
            print("    %s %s l=%s drawn %s, on the grid" % (array.name, model, params["l"], drawn[model]["l"]))
    sil = kit.pcell("rsil", **drawn["rsil"])
    ppd = kit.pcell("rppd", **drawn["rppd"])
    sil_heads = sorted(rects(sil, METAL1), key=lambda r: r[1])
    ppd_heads = sorted(rects(ppd, METAL1), key=lambda r: r[1])
    sil_top = sil.bounding_box()[1][1]
    ppd_bottom = ppd.bounding_box()[0][1]
    cell = gdstk.Cell("%s_lead_%s" % (NAME, array.key))
    kit.library.add(cell)

    # place rsil up from its node end's head
    head = sil_heads[0]
    sil_x, sil_y = -(head[0] + head[2]) / 2, -(head[1] + head[3]) / 2
    cell.add(gdstk.Reference(sil, (sil_x, sil_y)))

    # place rppd above, joined head to head
    ppd_x = -(ppd_heads[0][0] + ppd_heads[0][2]) / 2
    ppd_y = snap(sil_y + sil_top + LEAD_GAP - ppd_bottom)
    cell.add(gdstk.Reference(ppd, (ppd_x, ppd_y)))
    top, bottom = sil_heads[-1], ppd_heads[0]
    rect(cell, METAL1, sil_x + top[0], sil_y + top[1], ppd_x + bottom[2], ppd_y + bottom[3])
    far = ppd_heads[-1]
    return cell, snap(ppd_y + (far[1] + far[3]) / 2)


def stack(wires, net, x, y):
    """Vias from a lead's far head (Metal1) up to a TopMetal1 landing and its TopVia2."""
    wires.square(VIA1, CUT, x, y)
    for metal, cut in ((METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
        wires.square(metal, LANDING, x, y, net)
        wires.square(cut, CUT, x, y)
    wires.square(METAL5, TV1 + 0.3, x, y, net)
    wires.square(TOPVIA1, TV1, x, y)
    wires.square(TOPMETAL1, COLUMN, x, y, net)
    wires.square(TOPVIA2, TV2, x, y)


def place_squares(kit, wires, array, unit):
    """The array's cap_cmim PCells, each side's plates and bottom plates kept by slot."""
    array.plates = {"p": [], "n": []}   # (row, col, x0, y0, x1, y1) of each TopMetal1 plate
    array.bottoms = {"p": [], "n": []}  # (row, col, x0, y0, x1, y1) of each Metal5 bottom plate
    moments = {"p": [0.0, 0.0, 0.0], "n": [0.0, 0.0, 0.0]}
    for (row, col), code in sorted(array.codes.items()):
        side = code.lower()
        size = unit if code.isupper() else array.small
        sx, sy = array.col_x(col), array.row_y(row)
        pcell = kit.pcell("cmim", w="%.3fu" % snap(size), l="%.3fu" % snap(size))

        # centre a smaller square on its side's finger, and on its row or, under a floating pair, on its
        # side's bottom strap; its plate as far inside the slot as a unit's: TM1.b to the neighbours and
        # the walls (the PCell's inset varies with the size)
        (px0, py0, px1, py1), = rects(pcell, TOPMETAL1)
        sign = 1 if side == "p" else -1
        centre = (sx + unit / 2 - sign * FINGER, sy + unit / 2 + (sign * BOTTOM if array.floating else 0.0))
        corner = []
        for origin, middle, inset0, inset1 in ((sx, centre[0], px0, px1), (sy, centre[1], py0, py1)):
            low = max(origin, origin + INSET - inset0)
            high = min(origin + unit - size, origin + unit - INSET - inset1)
            if low > high + 1e-6:
                raise SystemExit("%s: a %.3f um square's plate does not fit its slot" % (array.name, size))
            corner.append(snap(min(max(middle - size / 2, low), high)))
        x0, y0 = corner
        wires.cell.add(gdstk.Reference(pcell, (x0, y0)))

        # keep its plates by net
        plate = (x0 + px0, y0 + py0, x0 + px1, y0 + py1)
        wires.keep(TOPMETAL1, array.sides[side]["top"], plate)
        array.plates[side].append((row, col) + plate)
        for box in rects(pcell, METAL5):
            bottom = (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3])
            wires.keep(METAL5, array.sides[side]["bottom"], bottom)
            array.bottoms[side].append((row, col) + bottom)
        area = size * size
        moments[side][0] += area
        moments[side][1] += area * (x0 + size / 2)
        moments[side][2] += area * (y0 + size / 2)

    centre = (array.x0 + array.width / 2, array.y0 + array.height / 2)
    offsets = {s: (m[1] / m[0] - centre[0], m[2] / m[0] - centre[1]) for s, m in moments.items()}
    print("array %-3s %d x %-2d at x %6.2f .. %6.2f, y %6.2f .. %6.2f: %d unit%s of %g um%s a side; "
          "centroids p (%+.2f, %+.2f), n (%+.2f, %+.2f) um from the middle" % (
              array.name, array.rows, array.cols, array.x0, array.x1, array.y0, array.y1,
              array.count, "" if array.count == 1 else "s", unit,
              " and one %.3f um square" % array.small if array.small else "", *offsets["p"], *offsets["n"]))
    for row in range(array.rows):
        print("    " + " ".join(array.codes.get((row, c), ".") for c in range(array.cols)))


def combs(wires, array, unit, left):
    """Each side's TopMetal2 comb: a header across the array from x left, fingers down its columns.

    The p header lies over the top row and its fingers hang down; the n
    header lies over the bottom row and its fingers rise, each at its own
    place in a column, so the array turned half a turn is itself with p and
    n exchanged. Returns the headers' heights.
    """
    headers = {}
    right = array.x1 - RING
    for side, sign in (("p", 1), ("n", -1)):
        net = array.sides[side]["top"]
        row = 0 if side == "p" else array.rows - 1
        header = snap(array.row_y(row) + unit / 2 + sign * HEADER)
        headers[side] = header
        wires.rect(TOPMETAL2, left[side] - STRAP / 2, header - STRAP / 2, right, header + STRAP / 2, net)
        for col in range(array.cols):
            plates = [p[2:] for p in array.plates[side] if p[1] == col]
            if not plates:
                continue
            x = snap(array.col_x(col) + unit / 2 - sign * FINGER)
            ends = [header]
            for x0, y0, x1, y1 in plates:
                middle = snap((y0 + y1) / 2)
                reach = TV2 + 2 * TV2_ENCLOSURE
                if x1 - x0 < reach or y1 - y0 < reach:
                    # a plate too small for a TopVia2 gets a landing of TopMetal1
                    wires.square(TOPMETAL1, reach, x, middle, net)
                    offsets = [0.0]
                else:
                    offsets = [d for d in PLATE_VIAS if y0 + reach / 2 <= middle + d <= y1 - reach / 2]
                    if not x0 + reach / 2 <= x <= x1 - reach / 2:
                        raise SystemExit("%s: a plate misses its finger" % array.name)
                for d in offsets:
                    wires.square(TOPVIA2, TV2, x, middle + d)
                    ends.append(middle + d - sign * reach / 2)
            wires.rect(TOPMETAL2, x - STRAP / 2, min(ends), x + STRAP / 2, max(ends), net)
    return headers


def draw(kit, netlist=NETLIST):
    """The arrays and their leads: (the cell, {net: [Metal4 pads (x0, y0, x1, y1)]})."""
    arrays, unit = read_arrays(netlist)
    print("read %d arrays from %s, unit %g um" % (len(arrays), os.path.relpath(netlist, ROOT), unit))
    cell = gdstk.Cell(NAME)
    kit.library.add(cell)
    wires = Wires(cell)
    grounded = [a for a in arrays if not a.floating]
    floating = [a for a in arrays if a.floating]

    # place the Metal3 tracks past the reach of the stacks' landings
    tracks = {"p": snap(FAR_X + LANDING / 2 + REACH + TRACK / 2)}
    tracks["n"] = snap(tracks["p"] + TRACK_SPACE)

    # place the strip's TopMetal1 columns: walls and channels, the floating pairs' then the grounded arrays'
    x = FAR_X + COLUMN / 2 + TM1_SPACE
    walls, channels = [], {}   # walls (x0, x1), channels' middles
    for name in (["p", "n"] if floating else []) + ["ground"]:
        width = WALL
        if name == "ground" and floating:
            # widen the wall left of the grounded channel, so that both floating collectors lie past the
            # extraction's reach from the plane's edge beside the floating pairs and see the same plane
            width += max(0.0, REACH - (3 * TM1_SPACE + WALL + COLUMN - RING - SHEET - FRAME))
        walls.append((x, snap(x + width)))
        x += width + TM1_SPACE
        channels[name] = snap(x + COLUMN / 2)
        x += COLUMN + TM1_SPACE
    walls.append((x, x + WALL))
    array_x = snap(x - RING)
    edge = snap(array_x - SHEET - FRAME)   # the plane's right edge: a floating pair's frame on the left

    # arrange each array, rows as wide as the plan allows
    for array in arrays:
        array.gap = SPLIT_GAP if array.floating else SAME_GAP
        array.pitch = unit + array.gap
        most = int((MAX_WIDTH - array_x - (array_x - edge) + array.gap) / array.pitch)
        weight = (array.small / unit) ** 2 if array.small else 0.0
        array.rows, array.cols, array.codes = arrange(array.count, array.small, weight, most)
        array.width = array.cols * array.pitch - array.gap
        array.height = array.rows * array.pitch - array.gap
        array.x0, array.x1 = array_x, snap(array_x + array.width)

    # stack the arrays from the bottom, a wall's ring below the lowest
    y = -RING
    for array in reversed(arrays):
        array.y0 = snap(y)
        array.y1 = snap(y + array.height)
        y += array.height + ARRAY_GAP
    top = snap(y - ARRAY_GAP - RING)
    for array in arrays:
        place_squares(kit, wires, array, unit)

    # give each node its pads' middle at its array's middle
    middle = {}
    for array in grounded:
        middle[array.leads["p"]["node"][:-1]] = snap((array.y0 + array.y1) / 2)
    for array in arrays:
        node = array.leads["p"]["node"][:-1]
        if node not in middle:
            raise SystemExit("%s's lead starts on %s, which has no array of its own" % (array.name, node))
        array.node = node

    # give each lead its row under its node's array, from the pads' middle: a floating pair's far ends as
    # far apart as its two headers, so both collectors are of one length
    for array in floating:
        host = next(a for a in grounded if a.node == array.node)
        if arrays.index(array) < arrays.index(host):
            raise SystemExit("%s lies above its lead's node; the collectors run down to it" % array.name)
        array.row = snap(HEADER + (array.rows - 1) * array.pitch / 2)
    for node in middle:
        if sum(1 for a in floating if a.node == node) > 1:
            raise SystemExit("node %s feeds two floating pairs; the rows hold one" % node)

    # give the node's own far ends its headers' rows, so one straight TopMetal2 line feeds each side,
    # unless a floating pair's jumpers lie there
    for array in grounded:
        array.row = snap(HEADER + (array.rows - 1) * array.pitch / 2)
        rows = [a.row for a in floating if a.node == array.node]
        array.straight = not any(abs(array.row - r) < STRAP + JUMPER_SPACE for r in rows)
        if not array.straight:
            array.row = snap(max(rows) + STRAP + JUMPER_SPACE)

    # draw the leads under their node's array, mirrored about the pads' middle
    heads, ends = {}, {}
    for array in arrays:
        lead, length = lead_cell(kit, array)
        x_head = snap(FAR_X + length)
        for side, sign in (("p", 1), ("n", -1)):
            y = snap(middle[array.node] + sign * array.row)
            cell.add(gdstk.Reference(lead, (x_head, y), rotation=sign * math.pi / 2, x_reflection=sign < 0))
            heads.setdefault(array.leads[side]["node"], []).append((x_head, y))
            ends[array.key, side] = y
            stack(wires, array.sides[side]["top"], FAR_X, y)
        print("lead %-3s rsil l=%s, rppd l=%s, %.2f um from its %s pads' middle %+.2f um, heads at x %.2f" % (
            array.name, array.leads["p"]["rsil"]["l"], array.leads["p"]["rppd"]["l"], length, array.node,
            array.row, x_head))

    # place each node's p pad above its n pad, and its Metal2 out to its heads
    terminals = {}

    def pad(net, y):
        terminals.setdefault(net, []).append(wires.rect(METAL4, 0, y - PAD / 2, PAD, y + PAD / 2, net))
        wires.square(VIA3, CUT, PAD / 2, y)
        wires.square(METAL3, LANDING, PAD / 2, y, net)
        wires.square(VIA2, CUT, PAD / 2, y)

    pad_y = {}
    bottoms = {a.sides["p"]["bottom"][:-1] for a in floating}
    for node, y_mid in middle.items():
        for side, sign in (("p", 1), ("n", -1)):
            net = node + side
            y = pad_y[net] = snap(y_mid + sign * PAD_PITCH / 2)
            pad(net, y)
            # out to the farther head, and past both tracks for a floating pair's bottom plates
            far = max([x for x, _ in heads[node + "p"]] + ([tracks["n"]] if node in bottoms else []))
            wires.rect(METAL2, PAD / 2 - LANDING / 2, y - WIRE / 2, far + LANDING / 2, y + WIRE / 2, net)
            for x, y_head in heads[net]:
                wires.rect(METAL2, x - LANDING / 2, min(y, y_head) - WIRE / 2, x + LANDING / 2,
                           max(y, y_head) + WIRE / 2, net)
                wires.square(METAL2, LANDING, x, y_head, net)
                wires.square(VIA1, CUT, x, y_head)

    # draw each grounded array's combs, straight from its stacks, or through collectors in its channel
    x_ground = channels["ground"]
    collectors = {name: [] for name in channels}
    for array in grounded:
        start = FAR_X if array.straight else x_ground
        headers = combs(wires, array, unit, {"p": start, "n": start})
        if array.straight:
            continue
        for side, sign in (("p", 1), ("n", -1)):
            net, y = array.sides[side]["top"], ends[array.key, side]
            wires.rect(TOPMETAL2, FAR_X - STRAP / 2, y - STRAP / 2, x_ground + STRAP / 2, y + STRAP / 2, net)
            span = sorted((y, headers[side]))
            collectors["ground"].append(wires.rect(TOPMETAL1, x_ground - COLUMN / 2, span[0] - COLUMN / 2,
                                                   x_ground + COLUMN / 2, span[1] + COLUMN / 2, net))
            for y_via in span:
                wires.square(TOPVIA2, TV2, x_ground, y_via)

    # draw each floating pair's combs and collectors, both of one length; both sides' jumpers span
    # both channels, and so do both headers, so each crosses one collector of the other side's and one fill
    for array in floating:
        span = (channels["p"], channels["n"])
        headers = combs(wires, array, unit, {"p": min(span), "n": min(span)})
        for side in "pn":
            net, y, x_c = array.sides[side]["top"], ends[array.key, side], channels[side]
            wires.rect(TOPMETAL2, FAR_X - STRAP / 2, y - STRAP / 2, max(span) + STRAP / 2, y + STRAP / 2, net)
            collectors[side].append(wires.rect(TOPMETAL1, x_c - COLUMN / 2, headers[side] - COLUMN / 2,
                                               x_c + COLUMN / 2, y + COLUMN / 2, net))
            for y_via in (y, headers[side]):
                wires.square(TOPVIA2, TV2, x_c, y_via)
        print("collectors %-3s %.2f um each, from %s's pads' middle %+.2f um to the headers at %.2f and %.2f" % (
            array.name, ends[array.key, "p"] - headers["p"] + COLUMN, array.node, array.row, headers["p"],
            headers["n"]))

    # draw the floating bottom plates' Metal4 straps and their Metal3 tracks to the node's pads
    for array in floating:
        right = snap(array.x1 + SHEET + SHEET)
        for side, sign in (("p", 1), ("n", -1)):
            net = array.sides[side]["bottom"]
            if net not in pad_y:
                raise SystemExit("%s's bottom plates are on %s, which has no pad" % (array.name, net))
            ys = [pad_y[net]]
            for row in range(array.rows):
                y = snap(array.row_y(row) + unit / 2 + sign * BOTTOM)
                ys.append(y)
                # both straps start left of the p track, so both are of one length
                wires.rect(METAL4, tracks["p"] - 0.3, y - WIRE / 2, right, y + WIRE / 2, net)
                wires.square(VIA3, CUT, tracks[side], y)
                for col in range(array.cols):
                    for x0, y0, x1, y1 in (b[2:] for b in array.bottoms[side] if b[:2] == (row, col)):
                        n = min(BOTTOM_VIAS, int((x1 - x0 - 1.0) / V4_PITCH) + 1)
                        for k in range(n):
                            wires.square(VIA4, CUT, (x0 + x1) / 2 + (k - (n - 1) / 2) * V4_PITCH, y)
            wires.rect(METAL3, tracks[side] - TRACK / 2, min(ys) - 0.25, tracks[side] + TRACK / 2,
                       max(ys) + 0.25, net)
            wires.square(VIA2, CUT, tracks[side], pad_y[net])

    # draw the vss walls: the strip's channels, a ring round each array
    for x0, x1 in walls:
        wires.rect(TOPMETAL1, x0, 0, x1, top, "vss")
    rings = []
    inner = TM1_SPACE - INSET   # a wall's inner edge beyond its array's MIM
    for k, array in enumerate(arrays):
        rings.append(wires.rect(TOPMETAL1, array.x1 + inner, array.y0 - inner, array.x1 - RING, array.y1 + inner,
                                "vss"))
        if k + 1 < len(arrays):
            below = arrays[k + 1]
            rings.append(wires.rect(TOPMETAL1, walls[-1][0], below.y1 + inner, max(array.x1, below.x1) - RING,
                                    array.y0 - inner, "vss"))
    rings.append(wires.rect(TOPMETAL1, walls[0][0], 0, arrays[-1].x1 - RING, WALL, "vss"))
    rings.append(wires.rect(TOPMETAL1, walls[0][0], top - WALL, arrays[0].x1 - RING, top, "vss"))

    # fill each channel with vss where no collector runs
    fills = []
    low, high = WALL + TM1_SPACE, top - WALL - TM1_SPACE
    for name, x_c in channels.items():
        taken = sorted((b[1] - TM1_SPACE, b[3] + TM1_SPACE) for b in collectors[name])
        y = low
        for a, b in taken + [(high, high)]:
            if a - y >= WALL:
                fills.append(wires.rect(TOPMETAL1, x_c - COLUMN / 2, y, x_c + COLUMN / 2, a, "vss"))
            y = max(y, b)

    # draw the vss Metal5: the plane over the strip, cut round the stacks, and each grounded array's sheet
    reach = (TV1 + 0.3) / 2 + HOLE
    if FAR_X - reach - PLANE_X >= SHEET:
        wires.rect(METAL5, PLANE_X, 0, FAR_X - reach, top, "vss")
    wires.rect(METAL5, FAR_X + reach, 0, edge, top, "vss")
    y = 0.0
    for y_hole in sorted(ends.values()) + [top + reach]:
        if y_hole - reach - y > 0:
            wires.rect(METAL5, max(PLANE_X, FAR_X - reach), y, FAR_X + reach, y_hole - reach, "vss")
        y = y_hole + reach
    for array in arrays:
        if not array.floating:
            # as far right of the array as the plane reaches left of it, so the plates of both edge columns
            # see the same sheet
            wires.rect(METAL5, edge, array.y0 - SHEET, array.x1 + array.x0 - edge, array.y1 + SHEET, "vss")
            continue
        # frame the bottom plates on every side as far as the plane: a strip of 1 um loads them as a sheet
        # would, and stays narrower than a slit's 30 um (Slt.c)
        right = snap(array.x1 + SHEET + FRAME)
        wires.rect(METAL5, right, array.y0 - SHEET - FRAME, right + FRAME_WIDTH, array.y1 + SHEET + FRAME, "vss")
        for y_edge, sign in ((array.y1 + SHEET + FRAME, 1), (array.y0 - SHEET - FRAME, -1)):
            wires.rect(METAL5, edge, y_edge, right + FRAME_WIDTH, y_edge + sign * FRAME_WIDTH, "vss")

    # join every wall and fill down to the vss Metal5 with TopVia1, where there is some
    sheets = [b[2:] for b in wires.shapes if b[0] == METAL5 and b[1] == "vss"]
    margin = TV1 / 2 + 0.1   # TV1.c

    def tie(x, y):
        x, y = snap(x), snap(y)
        if any(a <= x - margin and x + margin <= c and b <= y - margin and y + margin <= d for a, b, c, d in sheets):
            wires.square(TOPVIA1, TV1, x, y)

    for x0, x1 in walls:
        for k in range(int(top / WALL_VIA_PITCH)):
            tie((x0 + x1) / 2, (k + 0.5) * top / int(top / WALL_VIA_PITCH))
    for x0, y0, x1, y1 in rings + fills:
        n = max(1, int(max(x1 - x0, y1 - y0) / WALL_VIA_PITCH))
        for k in range(n):
            t = (k + 0.5) / n
            if x1 - x0 >= y1 - y0:
                tie(x0 + t * (x1 - x0), (y0 + y1) / 2)
            else:
                tie((x0 + x1) / 2, y0 + t * (y1 - y0))

    # place a vss pad below each run of grounded arrays, joined to the tap and the plane
    runs = []
    for k, array in enumerate(arrays):
        if not array.floating:
            if k and not arrays[k - 1].floating:
                runs[-1].append(array)
            else:
                runs.append([array])
    for run in runs:
        y = snap(run[-1].y0 - ARRAY_GAP / 2) if run[-1] is not arrays[-1] else snap(PAD / 2 + 0.4)
        pad("vss", y)
        wires.square(METAL2, LANDING, PAD / 2, y, "vss")
        wires.square(VIA1, CUT, PAD / 2, y)
        wires.square(VIA4, CUT, PAD / 2, y)
        wires.rect(METAL5, 0.5, y - PAD / 2, PLANE_X + 0.5, y + PAD / 2, "vss")

    # draw the substrate tap under the pads
    tap_low, tap_high = SHEET, top - SHEET
    wires.rect(ACTIV, TAP[0], tap_low, TAP[1], tap_high)
    wires.rect(PSD, TAP[0] - 0.1, tap_low - 0.1, TAP[1] + 0.1, tap_high + 0.1)
    for k in range(int((tap_high - tap_low - 0.3) / CONTACT_PITCH)):
        wires.square(CONT, CONTACT, (TAP[0] + TAP[1]) / 2, tap_low + 0.23 + k * CONTACT_PITCH)
    wires.rect(METAL1, TAP[0] + 0.07, tap_low + 0.07, TAP[1] - 0.07, tap_high - 0.07, "vss")

    # check the wiring and the plan
    wires.check()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("block %s: %.2f x %.2f um, from (%.2f, %.2f)" % (NAME, x1 - x0, y1 - y0, x0, y0))
    if x1 - x0 > MAX_WIDTH + 1e-6 or y1 - y0 > MAX_HEIGHT + 1e-6:
        print("warning: %s is over the plan's %g x %g um" % (NAME, MAX_WIDTH, MAX_HEIGHT))
    for net in sorted(terminals):
        print("    pad %-4s at y %s" % (net, ", ".join("%.2f" % ((b[1] + b[3]) / 2) for b in terminals[net])))
    return cell, terminals


def main():
    kit = Kit(NAME)
    cell, terminals = draw(kit)

    # label a copy: the standalone top cell
    kit.library.remove(cell)
    top = cell.copy(NAME)
    for net, pads in sorted(terminals.items()):
        for box in pads:
            port(top, METAL4, net, *box, texttype=PIN)
    write(kit, top, OUTPUT)


if __name__ == "__main__":
    main()
