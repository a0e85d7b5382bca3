"""dac layout."""

import os

import gdstk

from kit import (Drawing, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, ROOT, THICKOX, VIA1, VIA2,
                 VIA3, Kit, merged, port, read_subckt, rect, snap, tap, text_um, um, via, write)

# Sizes and finger counts are read from cells/dac.sp, so a resize there flows
# into the layout. The arrangement of the rows is fixed here.
SCHEMATIC = os.path.join(ROOT, "cells", "dac.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "dac.gds")

SINKS = ["MREF", "MF", "MS4", "MS3", "MS2", "MS1", "MS0"]
SINK_ROWS = 4
CASCODES = ["MFC", "MC4", "MC3", "MC2", "MC1", "MC0"]
BITS = [4, 3, 2, 1, 0]

# wiring rules (um), with margin over the kit's
GAP = 0.42              # active to active in a row
PITCH = 0.48            # Metal3 tracks and Metal4 lines
WIRE = 0.2              # Metal2 to Metal4 width
TAP_H = 0.44            # tap active height
RAIL_GAP = 0.55         # tap active to device active
HEAD = 0.56             # gate head past the active
RAIL_EXT = 3.0          # rails past the outer devices, room for the supply lines
WELL = 0.62             # NWell and thick-oxide margins


# schematic devices

def read_schematic():
    ports, found = read_subckt(SCHEMATIC, "dac")
    devices = {}
    for name, dev in found.items():
        d, g, s, b = dev["nodes"]
        ng = int(dev["params"].get("ng", "1"))
        devices[name] = {"d": d, "g": g, "s": s, "b": b, "model": dev["model"], "ng": ng,
                         "wf": um(dev["params"]["w"]) / ng, "l": um(dev["params"]["l"])}
    return ports, devices


# fingers and islands
# An island is one PCell: strips (source and drain nets, left to right) and
# fingers (device or None for a dummy, gate net), of one finger size.

def island(devices, names, strips, fingers):
    sizes = {(round(devices[n]["wf"], 4), devices[n]["l"]) for n in names}
    if len(sizes) != 1:
        raise SystemExit("dac.py: %s differ in finger size; one island holds them" % " ".join(names))
    wf, l = sizes.pop()
    assert len(strips) == len(fingers) + 1
    return {"wf": wf, "l": l, "strips": strips, "fingers": fingers}


def plain(devices, name):
    """One device, sources outside."""
    dev = devices[name]
    strips = [dev["s"] if i % 2 == 0 else dev["d"] for i in range(dev["ng"] + 1)]
    return island(devices, [name], strips, [(name, dev["g"])] * dev["ng"])


def dummy(devices, like, bulk):
    """One finger of like's size, every terminal on the bulk."""
    return island(devices, [like], [bulk, bulk], [(None, bulk)])


def steering(devices, bit):
    """Switch and dump of one bit around their shared source: pc2 W y D vdd D y W pc2 ..."""
    w, d = devices["MW%d" % bit], devices["MD%d" % bit]
    if w["s"] != d["s"] or w["ng"] != d["ng"]:
        raise SystemExit("dac.py: MW%d and MD%d must share their source and finger count" % (bit, bit))
    y, n = w["s"], w["ng"]
    switch, dump = ("MW%d" % bit, w["g"]), ("MD%d" % bit, d["g"])
    if n == 1:
        return island(devices, [switch[0], dump[0]], [w["d"], y, d["d"]], [switch, dump])
    if n % 2:
        raise SystemExit("dac.py: MW%d needs an even finger count or one finger" % bit)
    strips, fingers = [w["d"]], []
    for _ in range(n // 2):
        strips += [y, d["d"], y, w["d"]]
        fingers += [switch, dump, dump, switch]
    return island(devices, [switch[0], dump[0]], strips, fingers)


def master(devices):
    """MP and MPN in one island, sharing a source strip."""
    mp, mpn = devices["MP"], devices["MPN"]
    if mp["ng"] % 2 or mpn["s"] != mp["s"]:
        raise SystemExit("dac.py: MP needs an even finger count and MPN its source")
    strips = [mp["s"] if i % 2 == 0 else mp["d"] for i in range(mp["ng"] + 1)]
    strips += [mpn["s"] if i % 2 == 0 else mpn["d"] for i in range(1, mpn["ng"] + 1)]
    fingers = [("MP", mp["g"])] * mp["ng"] + [("MPN", mpn["g"])] * mpn["ng"]
    return island(devices, ["MP", "MPN"], strips, fingers)


def interleave(counts):
    """Slots of each device spread evenly over one half: [name, ...]."""
    slots = []
    for order, (name, count) in enumerate(counts):
        slots += [((k + 0.5) / count, order, name) for k in range(count)]
    return [name for _, _, name in sorted(slots)]


def sink_array(devices):
    """The sinks' unit fingers in rows, in pairs around shared drains: [[island, ...] a row], couples.

    Every device's pairs come in couples, one pair in the lower half of the
    rows and its image through the array's centre in the upper half, so each
    device's centroid is the centre in x and y. A device with an odd pair
    count keeps one pair in the middle of the row under the centre, and the
    one device with an odd finger count keeps its single finger in the middle
    of the row over it, where the row breaks once so that the finger's drain
    is an island end, with a dummy across the break."""
    bulk, gate = devices[SINKS[0]]["s"], devices[SINKS[0]]["g"]
    couples, middle, single = [], [], None
    for name in SINKS:
        dev = devices[name]
        if dev["s"] != bulk or dev["g"] != gate:
            raise SystemExit("dac.py: %s must share the sinks' gate and source" % name)
        pairs, odd = divmod(dev["ng"], 2)
        if odd:
            if single is not None:
                raise SystemExit("dac.py: the array takes one sink of an odd finger count, not %s and %s"
                                 % (single, name))
            single = name
        if pairs % 2:
            middle.append(name)
        if pairs // 2:
            couples.append((name, pairs // 2))
    lower = interleave(couples)

    # deal the lower half's couples into its rows, outer rows first, in a snake
    half = SINK_ROWS // 2
    counts = [len(lower) // half + (1 if r < len(lower) % half else 0) for r in range(half)]
    rows, start = [], 0
    for r, count in enumerate(counts):
        part = lower[start:start + count]
        rows.append(part if r % 2 == 0 else part[::-1])
        start += count
    images = [row[::-1] for row in rows[::-1]]

    def sink_row(slots, centre, alone):
        cut = len(slots) // 2
        strips, fingers, islands = [bulk, bulk], [(None, bulk)], []
        for name in slots[:cut]:
            strips += [devices[name]["d"], bulk]
            fingers += [(name, gate)] * 2
        if alone:
            # a dummy faces the single finger across the break
            islands.append(island(devices, SINKS, strips + [bulk], fingers + [(None, bulk)]))
            strips, fingers = [devices[alone]["d"], bulk], [(alone, gate)]
        for name in centre + slots[cut:]:
            strips += [devices[name]["d"], bulk]
            fingers += [(name, gate)] * 2
        islands.append(island(devices, SINKS, strips + [bulk], fingers + [(None, bulk)]))
        return islands

    out = [sink_row(slots, middle if r == half - 1 else [], None) for r, slots in enumerate(rows)]
    out += [sink_row(slots, [], single if r == 0 else None) for r, slots in enumerate(images)]
    return out, lower


# rows

class Row:
    """Islands of one kind side by side, over (NMOS) or under (PMOS) their tap rail unless rail says.

    heads: gate net -> "top" or "bottom" (default: away from the rail).
    down: strip nets that leave through the channel below (default: above)."""

    def __init__(self, name, kind, islands, heads=None, down=(), rail=None):
        self.name, self.kind, self.islands = name, kind, islands
        self.bulk = "vss" if kind == "n" else "vdd"
        self.rail = rail or ("below" if kind == "n" else "above")
        self.far = "top" if self.rail == "below" else "bottom"
        self.heads = heads or {}
        self.down = set(down)

    def side(self, gate):
        return self.heads.get(gate, self.far)


def pcell_of(kit, kind, item):
    ng = len(item["fingers"])
    cell = kit.pcell("nmosHV" if kind == "n" else "pmosHV", w=text_um(item["wf"] * ng), l=text_um(item["l"]),
                     ng=str(ng))
    active = merged(cell, ACTIV)
    strips = [(b[0], b[2]) for b in merged(cell, METAL1)]
    gates = [(b[0], b[2]) for b in merged(cell, GATPOLY)]
    if len(strips) != ng + 1 or len(gates) != ng:
        raise SystemExit("dac.py: the PCell %s has %d strips and %d gates for %d fingers"
                         % (cell.name, len(strips), len(gates), ng))
    return cell, active[0][2] - active[0][0], strips, gates


def place(kit, row):
    """x of every island, the row centred on x = 0."""
    for item in row.islands:
        item["cell"], item["width"], item["strip_x"], item["gate_x"] = pcell_of(kit, row.kind, item)
        item["height"] = item["wf"]
    width = sum(i["width"] for i in row.islands) + GAP * (len(row.islands) - 1)
    x = snap(-width / 2)
    for item in row.islands:
        item["x"] = x
        x = snap(x + item["width"] + GAP)
    row.x0, row.x1 = row.islands[0]["x"], row.islands[-1]["x"] + row.islands[-1]["width"]
    row.height = max(i["height"] for i in row.islands)
    row.sides = set()
    for item in row.islands:
        for name, gate in item["fingers"]:
            row.sides.add(row.far if name is None else row.side(gate))


def plan_stubs(row, index):
    """Metal2 stubs of a row: (channel, band, net, x, y from the row's active, strip or gate)."""
    stubs = []
    for item in row.islands:
        x = item["x"]
        h = item["height"]
        rail_heads = any(name is not None and row.side(g) == ("bottom" if row.rail == "below" else "top")
                         for name, g in item["fingers"])
        for (s0, s1), net in zip(item["strip_x"], item["strips"]):
            if net == row.bulk and not rail_heads:
                continue
            if net == row.bulk:
                raise SystemExit("dac.py: a bulk strip in %s cannot reach its rail past the gate heads" % row.name)
            xc = x + (s0 + s1) / 2
            if net in row.down:
                stubs.append((index - 1, "high", net, xc, h / 2, "strip"))
            else:
                stubs.append((index, "low", net, xc, h / 2, "strip"))
        for side, net, group in gate_groups(row, item):
            middle = group[len(group) // 2]
            g0, g1 = item["gate_x"][middle]
            xc = x + (g0 + g1) / 2
            if side == "top":
                stubs.append((index, "low", net, xc, h + 0.48, "gate"))
            else:
                stubs.append((index - 1, "high", net, xc, -0.48, "gate"))
    for channel, _, net, _, _, _ in stubs:
        if channel < 0:
            raise SystemExit("dac.py: %s in %s has no channel below" % (net, row.name))
    return stubs


def gate_groups(row, item):
    """(side, net, [finger indices]) of the real gates, one bar each."""
    groups = {}
    for k, (name, gate) in enumerate(item["fingers"]):
        if name is not None:
            groups.setdefault((row.side(gate), gate), []).append(k)
    out = []
    for (side, net), group in groups.items():
        inside = range(group[0], group[-1] + 1)
        for k in inside:
            name, gate = item["fingers"][k]
            if (name is None and side == row.far) or (name is not None and row.side(gate) == side and gate != net):
                raise SystemExit("dac.py: the %s bar of %s in %s crosses another gate" % (side, net, row.name))
        out.append((side, net, group))
    return out


def draw_heads(drawing, row, item, y0):
    """Poly heads, contacts and Metal1 bars; dummies tied to their outer strip."""
    x, h = item["x"], item["height"]
    for k, (name, gate) in enumerate(item["fingers"]):
        g0, g1 = item["gate_x"][k]
        gx0, gx1 = x + g0, x + g1
        side = row.far if name is None else row.side(gate)
        if side == "top":
            drawing.rect(GATPOLY, gx0, y0 + h, gx1, y0 + h + HEAD)
            yc = y0 + h + 0.38
        else:
            drawing.rect(GATPOLY, gx0, y0 - HEAD, gx1, y0)
            yc = y0 - 0.38
        n = int((gx1 - gx0 - 0.14 + 0.18 + 1e-9) // 0.34)
        c0 = (gx0 + gx1) / 2 - (n * 0.16 + (n - 1) * 0.18) / 2
        for j in range(n):
            cx = snap(c0 + j * 0.34)
            drawing.rect(CONT, cx, yc - 0.08, cx + 0.16, yc + 0.08)
        drawing.rect(METAL1, gx0 + 0.02, yc - 0.1, gx1 - 0.02, yc + 0.1, gate if name else row.bulk)
    for side, net, group in gate_groups(row, item):
        yc = y0 + h + 0.38 if side == "top" else y0 - 0.38
        ga, gb = item["gate_x"][group[0]][0], item["gate_x"][group[-1]][1]
        drawing.rect(METAL1, x + ga + 0.02, yc - 0.1, x + gb - 0.02, yc + 0.1, net)
        middle = group[len(group) // 2]
        xc = x + sum(item["gate_x"][middle]) / 2
        yv = yc + 0.1 if side == "top" else yc - 0.1
        drawing.rect(METAL1, xc - 0.13, yv - 0.2, xc + 0.13, yv + 0.2, net)
        drawing.via(VIA1, xc, yv)
    # dummies: the head bar runs to the island's outer strip, which rises to it
    ng = len(item["fingers"])
    for k, (name, _) in enumerate(item["fingers"]):
        if name is not None:
            continue
        outer = 0 if k < ng / 2 else ng
        s0, s1 = item["strip_x"][outer]
        g0, g1 = item["gate_x"][k]
        yc = y0 + h + 0.38 if row.far == "top" else y0 - 0.38
        xa, xb = (x + s0, x + g1 - 0.02) if outer == 0 else (x + g0 + 0.02, x + s1)
        drawing.rect(METAL1, xa, yc - 0.1, xb, yc + 0.1, row.bulk)
        if row.far == "top":
            drawing.rect(METAL1, x + s0, y0 + h - 0.1, x + s1, yc + 0.1, row.bulk)
        else:
            drawing.rect(METAL1, x + s0, yc - 0.1, x + s1, y0 + 0.1, row.bulk)


def pack(intervals):
    """Left-edge packing of (x0, x1, net) into slots: {net: slot}, slot count."""
    ends, slot_of = [], {}
    for x0, x1, net in sorted(intervals):
        for i, end in enumerate(ends):
            if end + 0.4 < x0:
                ends[i] = x1
                slot_of[net] = i
                break
        else:
            ends.append(x1)
            slot_of[net] = len(ends) - 1
    return slot_of, len(ends)


def main():
    print("dac layout: reading %s" % os.path.relpath(SCHEMATIC, ROOT))
    ports, devices = read_schematic()
    for name, dev in devices.items():
        rail = "vss" if "nmos" in dev["model"] else "vdd"
        if dev["b"] != rail:
            raise SystemExit("dac.py: %s has its bulk on %s; the layout ties it to %s" % (name, dev["b"], rail))
    kit = Kit("dac")
    drawing = Drawing(kit, "dac")

    # rows, bottom to top
    sinks, lower = sink_array(devices)
    print("dac layout: sink pair couples: %s" % " ".join(n.replace("M", "") for n in lower))
    cascodes = [dummy(devices, "MC0", "vss")] + [plain(devices, n) for n in CASCODES]
    cascodes += [dummy(devices, "MC0", "vss"), plain(devices, "MN2")]
    steer = [dummy(devices, "MW0", "vss")] + [steering(devices, b) for b in BITS] + [dummy(devices, "MW0", "vss")]
    master_row = [dummy(devices, "MP", "vdd"), master(devices), dummy(devices, "MP", "vdd")]
    source_nets = [devices[n]["s"] for n in CASCODES]
    # Sink rows face each other in pairs across a channel: drains and gates
    # meet there, sources reach the rails outside.
    drains = [devices[n]["d"] for n in SINKS]
    rows = [Row("sinks%d" % r, "n", islands, rail="below" if r % 2 == 0 else "above",
                down=drains if r % 2 else ()) for r, islands in enumerate(sinks)]
    rows += [
        Row("cascodes", "n", cascodes, down=source_nets),
        Row("steering", "n", steer, heads={devices["MW%d" % b]["g"]: "bottom" for b in BITS},
            down=[devices["MW0"]["d"]] + [devices["MW%d" % b]["s"] for b in BITS]),
        Row("master", "p", master_row, down=[devices["MP"]["d"], devices["MPN"]["d"]]),
    ]

    # every schematic device drawn
    drawn = {name for row in rows for item in row.islands for name, _ in item["fingers"] if name}
    if drawn != set(devices):
        raise SystemExit("dac.py: devices not drawn: %s; drawn but not in the schematic: %s"
                         % (" ".join(sorted(set(devices) - drawn)), " ".join(sorted(drawn - set(devices)))))
    for name, dev in devices.items():
        count = sum(1 for row in rows for item in row.islands for n, _ in item["fingers"] if n == name)
        if count != dev["ng"]:
            raise SystemExit("dac.py: %s has %d fingers drawn, %d in the schematic" % (name, count, dev["ng"]))

    print("dac layout: PCells")
    for row in rows:
        place(kit, row)
        print("  row %-8s %7.2f .. %7.2f um, %d islands" % (row.name, row.x0, row.x1, len(row.islands)))
    # The NMOS rows share one rail span, so that one supply line at each end
    # crosses every substrate rail outside the devices.
    nmos_rows = [r for r in rows if r.kind == "n"]
    rail_x0 = min(r.x0 for r in nmos_rows) - RAIL_EXT
    rail_x1 = max(r.x1 for r in nmos_rows) + RAIL_EXT
    for row in rows:
        row.rail_x = (rail_x0, rail_x1) if row in nmos_rows else (row.x0 - RAIL_EXT, row.x1 + RAIL_EXT)

    # stubs into the channels between rows
    # Each channel has a low band of Metal3 tracks for the row under it and a
    # high band for the row over it, so the two rows' Metal2 stubs never meet
    # whatever their columns. Metal4 lines join a net's bands.
    stubs = []
    for index, row in enumerate(rows):
        for stub in plan_stubs(row, index):
            if stub[1] == "low" and index == len(rows) - 1:
                raise SystemExit("dac.py: %s in the top row has no channel above" % stub[2])
            stubs.append((row,) + stub)

    # Metal4 lines join a net's tracks in several bands, and the supply rails
    bands = {}
    for row, channel, band, net, x, _, _ in stubs:
        bands.setdefault(net, set()).add((channel, band))
    lines = []              # (net, x)

    def claim(net, want):
        k = round(want / PITCH)
        for step in range(2000):
            for cand in ((k + step) * PITCH, (k - step) * PITCH):
                cand = round(cand, 3)
                if all(abs(cand - lx) >= PITCH - 1e-6 for _, lx in lines):
                    lines.append((net, cand))
                    return cand
        raise SystemExit("dac.py: no Metal4 line left for %s" % net)

    claim("vss", rail_x0 + 1.0)
    claim("vss", rail_x1 - 1.0)
    well_row = next(r for r in rows if r.kind == "p")
    claim("vdd", well_row.rail_x[1] - 1.0)
    for net in sorted(bands):
        if len(bands[net]) > 1 and net not in ("vdd", "vss"):
            xs = sorted(x for _, c, b, n, x, _, _ in stubs if n == net and b == "high")
            xs = xs or sorted(x for _, c, b, n, x, _, _ in stubs if n == net)
            claim(net, xs[len(xs) // 2])
    line_x = {}
    for net, x in lines:
        line_x.setdefault(net, []).append(x)

    # tracks: one interval a net in each band, packed into slots
    intervals = {}
    for row, channel, band, net, x, _, _ in stubs:
        key = (channel, band)
        intervals.setdefault(key, {}).setdefault(net, []).append(x)
    for net, xs in line_x.items():
        if net == "vss":
            continue
        for key in bands.get(net, ()):
            intervals[key][net] += xs
    slots = {}
    for key, nets in intervals.items():
        spans = []
        for net, xs in nets.items():
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            spans.append((x0, x1, net))
        slot_of, count = pack(spans)
        slots[key] = (slot_of, count, {net: (x0, x1) for x0, x1, net in spans})

    # vertical stack
    # The channels between facing sink rows get one height, so that every
    # couple's two pairs sit at equal distances from the array's centre.
    def tracks(index):
        return sum(slots.get((index, band), ({}, 0, {}))[1] for band in ("low", "high"))

    facing = list(range(0, SINK_ROWS - 1, 2))
    padding = {r: max(tracks(f) for f in facing) - tracks(r) for r in facing}
    print("dac layout: rows")
    y = 0.0
    track_y = {}            # (channel, band, net) -> y
    for index, row in enumerate(rows):
        rail_side = "bottom" if row.rail == "below" else "top"
        if row.rail == "below":
            row.rail_y = (snap(y), snap(y + TAP_H))
            y = row.rail_y[1] + RAIL_GAP + (HEAD + 0.35 if rail_side in row.sides else 0)
        else:
            y += HEAD + 0.4 if "bottom" in row.sides else 0.2
        row.y0 = snap(y)
        y = row.y0 + row.height
        if row.rail == "above":
            y += RAIL_GAP + (HEAD + 0.35 if "top" in row.sides else 0)
            row.rail_y = (snap(y), snap(y + TAP_H))
            y = row.rail_y[1]
        elif "top" in row.sides:
            y = row.y0 + max(i["height"] for i in row.islands) + HEAD + 0.2
        row.top = y
        if index == len(rows) - 1:
            break
        y += 0.35
        for band in ("low", "high"):
            slot_of, count, _ = slots.get((index, band), ({}, 0, {}))
            for net, slot in slot_of.items():
                track_y[(index, band, net)] = snap(y + 0.2 + slot * PITCH)
            y += 0.4 + count * PITCH
        y += 0.3 + padding.get(index, 0) * PITCH
    cell_top = rows[-1].top
    for (channel, band), (_, count, _) in sorted(slots.items()):
        print("  channel %d %-4s %d tracks" % (channel, band, count))

    # devices, heads, strips
    print("dac layout: devices")
    for row in rows:
        for item in row.islands:
            drawing.top.add(gdstk.Reference(item["cell"], (item["x"], row.y0)))
            draw_heads(drawing, row, item, row.y0)
            for (s0, s1), net in zip(item["strip_x"], item["strips"]):
                if net != row.bulk:
                    continue
                xa, xb = item["x"] + s0, item["x"] + s1
                if row.rail == "below":
                    drawing.rect(METAL1, xa, row.rail_y[1] - 0.1, xb, row.y0 + 0.1, net)
                else:
                    drawing.rect(METAL1, xa, row.y0 + item["height"] - 0.1, xb, row.rail_y[0] + 0.1, net)
        if row.kind == "p":
            drawing.rect(PSD, row.x0 - 0.18, row.y0 - 0.4, row.x1 + 0.18, row.y0 + row.height + 0.4)

    # taps and wells
    for row in rows:
        x0, x1 = row.rail_x
        tap(drawing.top, "p" if row.kind == "n" else "n", x0, row.rail_y[0], x1, row.rail_y[1])
        drawing.wires.append((METAL1, row.bulk, x0 + 0.07, row.rail_y[0] + 0.07, x1 - 0.07, row.rail_y[1] - 0.07))
    prows = [r for r in rows if r.kind == "p"]
    nw_y0 = min(r.y0 for r in prows) - HEAD - 0.3
    nw_y1 = max(r.rail_y[1] for r in prows) + WELL
    below = max(r.y0 + r.height for r in rows if r.kind == "n" and r.y0 < nw_y0)
    if nw_y0 - below < 1.0:
        raise SystemExit("dac.py: NWell %.2f um from the NMOS below" % (nw_y0 - below))
    drawing.rect(NWELL, min(r.rail_x[0] for r in prows) - WELL, nw_y0, max(r.rail_x[1] for r in prows) + WELL, nw_y1)
    (bx0, by0), (bx1, by1) = drawing.top.bounding_box()
    drawing.rect(THICKOX, bx0 - WELL, by0 - WELL, bx1 + WELL, max(by1, nw_y1) + WELL)

    # Metal2 stubs, Via1 at the strips, Via2 at the tracks
    print("dac layout: wiring")
    for row, channel, band, net, x, y_from, kind in stubs:
        ty = track_y[(channel, band, net)]
        yv = row.y0 + y_from
        if kind == "strip":
            drawing.rect(METAL1, x - 0.105, yv - 0.145, x + 0.105, yv + 0.145, net)
            drawing.via(VIA1, x, yv)
        drawing.rect(METAL2, *column_box(x, yv, ty), net=net)
        drawing.via(VIA2, x, ty)

    # Metal3 tracks
    for (channel, band), (slot_of, _, spans) in slots.items():
        for net, (x0, x1) in spans.items():
            ty = track_y[(channel, band, net)]
            drawing.rect(METAL3, x0, ty - WIRE / 2, x1, ty + WIRE / 2, net)

    # Metal4 lines: Via3 on their tracks, a full stack on their rails
    for net, x in lines:
        ys = [track_y[(c, b, net)] for (c, b) in bands.get(net, ())]
        for (c, b) in bands.get(net, ()):
            drawing.via(VIA3, x, track_y[(c, b, net)])
        for row in rows:
            if row.bulk == net:
                yc = (row.rail_y[0] + row.rail_y[1]) / 2
                stack(drawing, net, x, yc)
                ys.append(yc)
        drawing.rect(METAL4, *column_box(x, min(ys), max(ys), least=1.0), net=net)

    # ports on Metal3
    print("dac layout: labels")
    for net in ports:
        if net in ("vss", "vdd"):
            row = next(r for r in rows if r.bulk == net)
            x = line_x[net][0]
            yc = (row.rail_y[0] + row.rail_y[1]) / 2
            port(drawing.top, METAL3, net, x - 0.2, yc - 0.2, x + 0.2, yc + 0.2)
            continue
        keys = sorted(k for k in slots if net in slots[k][0])
        if not keys:
            raise SystemExit("dac.py: port %s has no wire" % net)
        x0, x1 = slots[keys[0]][2][net]
        ty = track_y[keys[0] + (net,)]
        xm = (x0 + x1) / 2
        port(drawing.top, METAL3, net, xm - 0.5, ty - WIRE / 2, xm + 0.5, ty + WIRE / 2)

    drawing.check()
    sink_rows = rows[:SINK_ROWS]
    centre = (sink_rows[0].y0 + sink_rows[-1].y0 + sink_rows[-1].height) / 2
    for name in SINKS:
        at = [(item["x"] + sum(item["gate_x"][k]) / 2, row.y0 + item["height"] / 2) for row in sink_rows
              for item in row.islands for k, (n, _) in enumerate(item["fingers"]) if n == name]
        print("  %-4s %2d fingers, centroid at (%+.2f, %+.2f) um from the array's centre"
              % (name, len(at), sum(x for x, _ in at) / len(at), sum(y for _, y in at) / len(at) - centre))
    print("dac layout: top of the cell at %.2f um" % cell_top)
    write(kit, drawing.top, OUTPUT)


def column_box(x, ya, yb, least=0.8):
    y0, y1 = min(ya, yb) - 0.15, max(ya, yb) + 0.15
    if y1 - y0 < least:
        y0, y1 = (y0 + y1) / 2 - least / 2, (y0 + y1) / 2 + least / 2
    return x - WIRE / 2, y0, x + WIRE / 2, y1


def stack(drawing, net, x, y):
    """Metal1 rail up to Metal4: Via1, Metal2 pad, Via2, Metal3 pad, Via3."""
    drawing.via(VIA1, x, y)
    drawing.rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    drawing.via(VIA2, x, y)
    drawing.rect(METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    drawing.via(VIA3, x, y)


if __name__ == "__main__":
    main()
