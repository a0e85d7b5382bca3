"""buffer layout."""

import os

import gdstk

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKOX, VIA1, VIA2, ROOT, Kit, bar,
                 column, merged, port, read_subckt, rect, snap, tap, text_um, um, via, write)

# Sizes are read from cells/buffer.sp, so a resize there flows into the layout.
# The arrangement is fixed here: the tails ABBA in one well at vdd, under the
# followers, each in its own well on its source, side by side and mirrored.
SCHEMATIC = os.path.join(ROOT, "cells", "buffer.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "buffer.gds")

# wiring rules (um)
ISLAND_GAP = 0.6
PITCH = 0.48                    # Metal2 tracks over an active
TRACK_FIRST = 0.30
TAP_LOW, TAP_HIGH = -1.50, -1.10  # tap strip under a row, from its active
BAR_LOW, BAR_HIGH = 0.20, 0.46    # gate bar over a row, from its top
WELL = 0.80                     # NWell past actives and taps (NW.c1, NW.e1: 0.62)
TIE_GAP = 1.00                  # substrate tie to NWell; wells of two nets 2.4 apart (NW.b1: 1.8)
TIE_HEIGHT = 0.40
M2_W = 0.20
M3_W = 0.30
PAD = 0.40                      # half length of a Metal2 pad under a Via2


# schematic

def sizes(devices, name):
    """Finger width (on the 10 nm grid), length and finger count of a device."""
    params = devices[name]["params"]
    ng = int(params.get("ng", "1"))
    return round(um(params["w"]) / ng, 2), um(params["l"]), ng


def strips(d, s, units):
    """Source, then drain and source again for each unit of two fingers."""
    return [s] + [d, s] * units


def common_centroid(units):
    """ABBA ABBA ...: each letter a unit of two fingers."""
    sequence = []
    for k in range(units):
        sequence += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    return sequence


# islands: one PCell each, its strips' nets and its gates' nets

def island(kit, wf, l, nets, gate, dummy=False):
    ng = len(nets) - 1
    cell = kit.pcell("pmosHV", w=text_um(wf * ng), l=text_um(l), ng=str(ng))
    (ax0, ay0, ax1, ay1), = merged(cell, ACTIV)
    columns = merged(cell, METAL1)
    gates = merged(cell, GATPOLY)
    assert len(columns) == ng + 1 and len(gates) == ng, (ng, columns, gates)
    return {"cell": cell, "nets": nets, "gate": gate, "dummy": dummy, "width": ax1 - ax0, "height": ay1 - ay0,
            "origin": (ax0, ay0), "columns": [(c[0] + c[2]) / 2 for c in columns],
            "gates": [(g[0], g[2]) for g in gates]}


def place_row(top, islands, x, y):
    """Islands left to right from x, actives from y; their placed strips and gates."""
    for item in islands:
        ox, oy = item["origin"]
        top.add(gdstk.Reference(item["cell"], (x - ox, y - oy)))
        item["x0"], item["x1"], item["y0"] = x, x + item["width"], y
        item["strip_x"] = [x - ox + c for c in item["columns"]]
        item["gate_x"] = [(x - ox + g0, x - ox + g1) for g0, g1 in item["gates"]]
        x = item["x1"] + ISLAND_GAP
    return islands[0]["x0"], islands[-1]["x1"]


class Wiring:
    """Metal3 columns, one or two a net, and what reaches them."""

    def __init__(self, top):
        self.top = top
        self.columns = []           # (net, x)

    def xs(self, net, lo, hi):
        """The net's columns between lo and hi, else its nearest one."""
        mine = [x for n, x in self.columns if n == net]
        if not mine:
            raise SystemExit("no Metal3 column for %s" % net)
        inside = [x for x in mine if lo - 1e-6 <= x <= hi + 1e-6]
        return inside or [min(mine, key=lambda x: abs(x - (lo + hi) / 2))]

    def strip_track(self, net, y, strip_xs, span):
        """A Metal2 track at y over span, through the strips' via pads, to the net's columns."""
        xs = self.xs(net, min(strip_xs), max(strip_xs))
        for xc in strip_xs:
            rect(self.top, METAL1, xc - 0.105, y - 0.145, xc + 0.105, y + 0.145)
            via(self.top, VIA1, xc, y)
        bar(self.top, METAL2, list(strip_xs) + list(span) + xs, y, M2_W, 0.15, 2 * PAD)
        for x in xs:
            via(self.top, VIA2, x, y)

    def metal1_strip(self, net, y, x0, x1):
        """A Metal1 bar or tap at y, from x0 to x1, to the net's columns over it."""
        for x in self.xs(net, x0 + 0.2, x1 - 0.2):
            if not x0 + 0.2 <= x <= x1 - 0.2:
                raise SystemExit("the %s column at %.2f misses its Metal1 at %.2f .. %.2f" % (net, x, x0, x1))
            via(self.top, VIA1, x, y)
            bar(self.top, METAL2, [x], y, M2_W, PAD, 2 * PAD)
            via(self.top, VIA2, x, y)


def draw_row(top, wiring, islands, bulk, tracks):
    """Gate heads and bars, dummies tied to the tap below, source and drain tracks."""
    for item in islands:
        h, y0 = item["height"], item["y0"]
        if item["dummy"]:
            # gate, source and drain to the bulk: Metal1 down into the tap
            for gx0, gx1 in item["gate_x"]:
                gc = (gx0 + gx1) / 2
                rect(top, GATPOLY, gx0, y0 - 0.48, gx1, y0)
                rect(top, CONT, gc - 0.08, y0 - 0.41, gc + 0.08, y0 - 0.25)
            rect(top, METAL1, item["strip_x"][0] - 0.08, y0 + TAP_HIGH - 0.2, item["strip_x"][-1] + 0.08, y0 + 0.05)
            continue
        for gx0, gx1 in item["gate_x"]:
            gc = (gx0 + gx1) / 2
            rect(top, GATPOLY, gx0, y0 + h, gx1, y0 + h + 0.48)
            rect(top, CONT, gc - 0.08, y0 + h + 0.25, gc + 0.08, y0 + h + 0.41)
        bx0, bx1 = item["gate_x"][0][0], item["gate_x"][-1][1]
        rect(top, METAL1, bx0, y0 + h + BAR_LOW, bx1, y0 + h + BAR_HIGH)
        wiring.metal1_strip(item["gate"], y0 + h + (BAR_LOW + BAR_HIGH) / 2, bx0, bx1)
    # Every track runs over all of the row's strips, so the two sides' tracks
    # are alike in length
    real = [i for i in islands if not i["dummy"]]
    y0 = real[0]["y0"]
    every = [x for i in real for x in i["strip_x"]]
    for k, net in enumerate(tracks):
        xs = [x for i in real for x, n in zip(i["strip_x"], i["nets"]) if n == net]
        assert TRACK_FIRST + k * PITCH + 0.3 < min(i["height"] for i in real), "no room for the %s track" % net
        wiring.strip_track(net, y0 + TRACK_FIRST + k * PITCH, xs, (min(every), max(every)))
    # p+ implant over the row, the gaps between islands too
    x0, x1 = islands[0]["x0"], islands[-1]["x1"]
    h = max(i["height"] for i in islands)
    rect(top, PSD, x0 - 0.18, y0 - 0.40, x1 + 0.18, y0 + h + 0.40)
    # its tap strip, on the bulk
    tap(top, "n", x0 - 0.3, y0 + TAP_LOW, x1 + 0.3, y0 + TAP_HIGH)
    wiring.metal1_strip(bulk, y0 + (TAP_LOW + TAP_HIGH) / 2, x0 - 0.3, x1 + 0.3)
    return x0 - 0.3, y0 + TAP_LOW, x1 + 0.3, y0 + h


def main():
    ports, devices = read_subckt(SCHEMATIC, "buffer")
    print("read %d devices from %s" % (len(devices), os.path.relpath(SCHEMATIC, ROOT)))

    def nodes(name):
        d, g, s, b = devices[name]["nodes"]
        return d, g, s, b

    # the topology this layout draws
    for tail in ("MT1", "MT2"):
        if nodes(tail)[2] != "vdd" or nodes(tail)[3] != "vdd":
            raise SystemExit("%s must have its source and bulk on vdd: its well is the tails' own" % tail)
    if nodes("MT1")[1] != nodes("MT2")[1]:
        raise SystemExit("MT1 and MT2 must share their gate: one bar drives both")
    for follower in ("MF1", "MF2"):
        d, g, s, b = nodes(follower)
        if b != s:
            raise SystemExit("%s must have its bulk on its source %s, not %s: its well is its own" % (follower, s, b))
    if sizes(devices, "MT1") != sizes(devices, "MT2") or sizes(devices, "MF1") != sizes(devices, "MF2"):
        raise SystemExit("the pairs differ in size; the layout matches them")

    kit = Kit("buffer")
    top = gdstk.Cell("buffer")
    wiring = Wiring(top)

    # tails: one island, ABBA in units of two fingers, a dummy at each end
    wf_t, l_t, ng_t = sizes(devices, "MT1")
    if ng_t % 2:
        raise SystemExit("MT1 has %d fingers; ABBA takes units of two" % ng_t)
    outp, outn = nodes("MT1")[0], nodes("MT2")[0]
    nets = ["vdd"]
    for letter in common_centroid(ng_t // 2):
        nets += [outp if letter == "A" else outn, "vdd"]
    tails = [island(kit, wf_t, l_t, ["vdd", "vdd"], "vdd", dummy=True),
             island(kit, wf_t, l_t, nets, nodes("MT1")[1]),
             island(kit, wf_t, l_t, ["vdd", "vdd"], "vdd", dummy=True)]
    tail_x0, tail_x1 = place_row(top, tails, 0.0, 0.0)
    middle = snap((tail_x0 + tail_x1) / 2)
    tail_top = tails[1]["height"]
    print("tails  %s" % " ".join(nets))

    # followers: a dummy, the device and a dummy in each well, the right well
    # the mirror image of the left
    wf_f, l_f, ng_f = sizes(devices, "MF1")
    if ng_f % 2:
        raise SystemExit("MF1 has %d fingers; its sources go outside" % ng_f)
    groups = {}
    for name in ("MF1", "MF2"):
        d, g, s, b = nodes(name)
        groups[name] = [island(kit, wf_f, l_f, [b, b], b, dummy=True),
                        island(kit, wf_f, l_f, strips(d, s, ng_f // 2), g),
                        island(kit, wf_f, l_f, [b, b], b, dummy=True)]
        groups[name][1]["device"] = name
    group_width = sum(i["width"] for i in groups["MF1"]) + 2 * ISLAND_GAP
    well_gap = 2 * TIE_GAP + TIE_HEIGHT
    tie_y0 = tail_top + WELL + TIE_GAP
    follower_y = tie_y0 + TIE_HEIGHT + TIE_GAP + WELL - TAP_LOW
    left_x = snap(middle - well_gap / 2 - WELL - 0.3 - group_width)
    place_row(top, groups["MF1"], left_x, follower_y)
    place_row(top, groups["MF2"], snap(2 * middle - left_x - group_width), follower_y)
    for name in ("MF1", "MF2"):
        print("%s    %s" % (name, " ".join(groups[name][1]["nets"])))

    # Metal3 columns, mirrored about the middle: vdd on it, pb beside it, each
    # follower's gate, source and drain over its own device
    for name, side in (("MF1", -1), ("MF2", 1)):
        device = groups[name][1]
        d, g, s, b = nodes(name)
        strip_x = device["strip_x"]
        inner = max(strip_x) if side < 0 else min(strip_x)
        outer = min(strip_x) if side < 0 else max(strip_x)
        gate = device["gate_x"][-1] if side < 0 else device["gate_x"][0]
        wiring.columns += [(g, snap((gate[0] + gate[1]) / 2)), (s, snap((inner + outer) / 2)),
                           (d, snap(outer - side * 0.6))]
        wiring.columns.append((nodes("MT1")[1], snap(middle + side * 1.0)))
    wiring.columns.append(("vdd", middle))
    for net, x in wiring.columns:
        assert sum(1 for n, x2 in wiring.columns if abs(x2 - x) < 0.8 and (n, x2) != (net, x)) == 0, (net, x)

    # rows, their taps and tracks
    tail_box = draw_row(top, wiring, tails, "vdd", [outp, "vdd", outn])
    boxes = {}
    for name in ("MF1", "MF2"):
        d, g, s, b = nodes(name)
        boxes[name] = draw_row(top, wiring, groups[name], b, [s, d])

    # wells: the tails' at vdd, one on each follower's source
    wells = [tail_box] + [boxes[name] for name in ("MF1", "MF2")]
    for x0, y0, x1, y1 in wells:
        rect(top, NWELL, x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
    (lx0, _, lx1, _), (rx0, _, rx1, _) = boxes["MF1"], boxes["MF2"]
    assert rx0 - lx1 - 2 * WELL >= 1.8 - 1e-6, "follower wells too close"

    # substrate tie between the tails' well and the followers'
    tie = (tail_box[0], tie_y0, tail_box[2], tie_y0 + TIE_HEIGHT)
    tap(top, "p", *tie)
    wiring.metal1_strip("vss", tie_y0 + TIE_HEIGHT / 2, tie[0], tie[2])

    # thick oxide over all
    (bx0, by0), (bx1, by1) = top.bounding_box()
    rect(top, THICKOX, bx0 - 0.5, by0 - 0.5, bx1 + 0.5, by1 + 0.5)

    # columns the full height, each port labelled at its first column's top
    y_low = tail_box[1] - 0.1
    y_high = follower_y + wf_f + BAR_HIGH + 0.1
    for net, x in wiring.columns:
        column(top, METAL3, x, [y_low, y_high], M3_W, 0, 0)
    for net in ports:
        xs = [x for n, x in wiring.columns if n == net]
        if not xs:
            raise SystemExit("port %s has no column" % net)
        port(top, METAL3, net, xs[0] - M3_W / 2, y_high - 1.0, xs[0] + M3_W / 2, y_high - 0.2)
    print("columns " + " ".join("%s@%.2f" % (n, x) for n, x in sorted(wiring.columns, key=lambda c: c[1])))

    drawn = {i["device"] for g in groups.values() for i in g if "device" in i} | {"MT1", "MT2"}
    if drawn != set(devices):
        raise SystemExit("schematic devices not drawn: %s" % " ".join(sorted(set(devices) - drawn)))
    write(kit, top, OUTPUT)


if __name__ == "__main__":
    main()
