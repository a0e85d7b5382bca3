"""bias layout."""

import math
import os

import gdstk

from kit import (Drawing, ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKOX, VIA1, VIA2,
                 VIA3, ROOT, Kit, port, read_subckt, rect, rects, tap, text_um, um, write)

# Sizes are read from cells/bias.sp, so a resize there flows into the layout.
# The rows, the arrays' arrangement and the resistors' places are fixed here.
SCHEMATIC = os.path.join(ROOT, "cells", "bias.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "bias.gds")

# Each array is a row of islands, each a sequence of fingers of one size,
# bottoms aligned. A device may lie in several islands; in an island a drain
# column lies between two fingers of its own device. MN0's fingers stand in
# pairs around MN1 and MN2, and MP0's two end the island of MP1 and MPR.
MIRROR = [["MN0", "MN0"], ["MN1", "MN1"], ["MN0", "MN0"], ["MN2", "MN2"], ["MN0", "MN0"]]
FAMILY = [["MP2"], ["MP0", "MP1", "MP1", "MPR", "MPR", "MP0"], ["MPU"]]

# rows from the bottom: the mirror array alone, then the PMOS family and the
# single devices; the resistors lie under the rows
ROWS = [
    ["mirror"],
    ["family", "MP1CA", "MP1CB", "MPL", "MPC", "MIP", "MNC0", "MN1C", "M1R", "M1S", "MNA", "MSA", "MSB", "MIN"],
]
RESISTORS = ["RX1", "RX2", "RY"]

# M4 tracks from the bottom
TRACK_ORDER = ["vss", "nb", "iref", "m1", "pb", "p1", "iu", "sb", "pcas", "a", "ncas", "vcm", "sr", "rx", "vsu", "su",
               "rngb", "rng", "vdd"]

# wiring rules (um)
PITCH = 0.48
ISLAND_GAP = 0.6
BLOCK_GAP = 1.0
WELL_GAP = 2.6
ROW_GAP = 1.0            # from a row's gate heads to the next row's well
BAR_LOW, BAR_HIGH = 0.20, 0.46
HEAD = 0.48
TAP_LOW, TAP_HIGH = -1.50, -1.10
TAP_MID = (TAP_LOW + TAP_HIGH) / 2
RESISTOR_PITCH = 2.4
OUTER, INNER = 0.34, 0.38  # source/drain column widths of the PCells, outer and shared


# finger sequences

def columns(dev, fingers, source):
    """Source and drain columns of a finger sequence, a source first where it can be."""
    for start in (0, 1):
        cols = []
        for k in range(len(fingers) + 1):
            beside = {fingers[j] for j in (k - 1, k) if 0 <= j < len(fingers)}
            if (start + k) % 2 == 0:
                cols.append(source)
            elif len(beside) == 1:
                cols.append(dev[beside.pop()]["nodes"][0])
            else:
                break
        else:
            return cols
    raise SystemExit("the island %s puts a drain between two devices" % " ".join(fingers))


def array_islands(dev, spec, size):
    """Islands {cols, gates, devices} of an array of finger sequences."""
    names = list(dict.fromkeys(n for fingers in spec for n in fingers))
    source = {dev[n]["nodes"][2] for n in names}
    gate = {dev[n]["nodes"][1] for n in names}
    if len(source) != 1 or len(gate) != 1:
        raise SystemExit("the array %s needs one source and one gate net" % " ".join(names))
    source, gate = source.pop(), gate.pop()
    for name in names:
        drawn = sum(fingers.count(name) for fingers in spec)
        if drawn != size(name)[2]:
            raise SystemExit("%s has %d fingers; the array draws %d" % (name, size(name)[2], drawn))
    islands = []
    for fingers in spec:
        wf, l = size(fingers[0])[:2]
        if any(size(n)[:2] != (wf, l) for n in fingers):
            raise SystemExit("the island %s mixes finger sizes" % " ".join(fingers))
        islands.append({"cols": columns(dev, fingers, source), "gates": [gate] * len(fingers),
                        "devices": list(fingers), "wf": wf, "l": l})
    return islands


def device_island(dev, name, size):
    d, g, s, _ = dev[name]["nodes"]
    wf, l, ng = size(name)
    cols = [s if k % 2 == 0 else d for k in range(ng + 1)]
    return {"cols": cols, "gates": [g] * ng, "devices": [name] * ng, "wf": wf, "l": l}


def dummy(wf, l, bulk):
    return {"cols": [bulk, bulk], "gates": [bulk], "devices": [], "dummy": True, "wf": wf, "l": l}


# drawing

def place_block(drawing, kit, block, x_start, y0):
    model = "nmosHV" if block["kind"] == "n" else "pmosHV"
    x = x_start
    for island in block["islands"]:
        ng = len(island["gates"])
        cell = kit.pcell(model, w=text_um(island["wf"] * ng), l=text_um(island["l"]), ng=str(ng))
        activ = [r for r in rects(cell, ACTIV) if r[3] - r[1] > 0.35 or r[2] - r[0] > 0.35]
        ax0 = min(r[0] for r in activ)
        ax1 = max(r[2] for r in activ)
        drawing.top.add(gdstk.Reference(cell, (x - ax0, y0)))
        columns = sorted(rects(cell, METAL1))
        gates = sorted(rects(cell, GATPOLY))
        island["x0"], island["x1"] = x, x + ax1 - ax0
        island["height"] = island["wf"]
        island["col_x"] = [x - ax0 + (r[0] + r[2]) / 2 for r in columns]
        island["gate_x"] = [(x - ax0 + r[0], x - ax0 + r[2]) for r in gates]
        assert len(island["col_x"]) == ng + 1 and len(island["gate_x"]) == ng, island
        x = island["x1"] + ISLAND_GAP
    block["x0"], block["x1"], block["y0"] = x_start, x - ISLAND_GAP, y0
    block["height"] = max(i["height"] for i in block["islands"])
    # room for the block's stubs, one a net and two spare, beside a narrow block
    nets = {n for i in block["islands"] for n in i["cols"] + i["gates"]} | {block["bulk"]}
    block["stub_x0"] = block["x0"] + 0.2
    block["stub_x1"] = max(block["x1"] - 0.2, block["stub_x0"] + PITCH * (len(nets) + 2))
    return block["stub_x1"] + 0.2


def draw_block(drawing, block, buses, bars):
    """Pads, straps, gate heads, dummies; fills buses {net: [(y, x)]} and bars {net: [(y, xa, xb)]}."""
    bulk, y0 = block["bulk"], block["y0"]
    if block["kind"] == "p":
        drawing.rect(PSD, block["x0"] - 0.18, y0 - 0.40, block["x1"] + 0.18, y0 + block["height"] + 0.40)
    bars.setdefault(bulk, []).append((y0 + TAP_MID, block["x0"] - 0.3, block["x1"] + 0.3))

    # S/D tracks over the actives, one a net in the block; the bulk's columns
    # strap down to the tap, a diode's drains up to its gate bar
    gate_nets = {g for i in block["islands"] if not i.get("dummy") for g in i["gates"]}
    if len(gate_nets) != 1:
        raise SystemExit("block %s has gate nets %s; it draws one bar" % (block["name"], gate_nets))
    gate_net = gate_nets.pop()
    tracks = {}
    for island in block["islands"]:
        if island.get("dummy"):
            continue
        for net in island["cols"]:
            if net not in (bulk, gate_net) and net not in tracks:
                tracks[net] = 0.30 + PITCH * len(tracks)
    for island in block["islands"]:
        h = island["height"]
        if island.get("dummy"):
            # gate, drain and source to the bulk: gate heads below, M1 down to the tap
            for (gx0, gx1) in island["gate_x"]:
                gc = (gx0 + gx1) / 2
                drawing.rect(GATPOLY, gx0, y0 - HEAD, gx1, y0)
                drawing.rect(CONT, gc - 0.08, y0 - 0.41, gc + 0.08, y0 - 0.25)
            drawing.rect(METAL1, island["col_x"][0] - 0.08, y0 + TAP_MID,
                         island["col_x"][-1] + 0.08, y0 + 0.05, bulk)
            continue
        reach = []
        for xc, net in zip(island["col_x"], island["cols"]):
            if net == gate_net:
                drawing.rect(METAL1, xc - 0.08, y0 + h - 0.05, xc + 0.08, y0 + h + BAR_LOW + 0.05, net)
                reach.append(xc)
            elif net == bulk:
                drawing.rect(METAL1, xc - 0.08, y0 + TAP_MID, xc + 0.08, y0 + 0.05, net)
            else:
                y = tracks[net]
                if y + 0.3 > h:
                    raise SystemExit("block %s: track for %s above a %g um finger" % (block["name"], net, h))
                drawing.rect(METAL1, xc - 0.105, y0 + y - 0.145, xc + 0.105, y0 + y + 0.145, net)
                drawing.via(VIA1, xc, y0 + y)
                buses.setdefault(net, []).append((y0 + y, xc))
        # gate heads over the active, one bar across them
        for (gx0, gx1) in island["gate_x"]:
            gc = (gx0 + gx1) / 2
            drawing.rect(GATPOLY, gx0, y0 + h, gx1, y0 + h + HEAD)
            drawing.rect(CONT, gc - 0.08, y0 + h + 0.25, gc + 0.08, y0 + h + 0.41)
            reach.append(gc)
        xa, xb = min(reach) - 0.13, max(reach) + 0.13
        if xb - xa < 0.5:
            xa, xb = (xa + xb) / 2 - 0.25, (xa + xb) / 2 + 0.25
        drawing.rect(METAL1, xa, y0 + h + BAR_LOW, xb, y0 + h + BAR_HIGH, gate_net)
        bars.setdefault(gate_net, []).append((y0 + h + (BAR_LOW + BAR_HIGH) / 2, xa, xb))


def main():
    ports, dev = read_subckt(SCHEMATIC, "bias")
    print("read %d devices from %s" % (len(dev), os.path.relpath(SCHEMATIC, ROOT)))

    def size(name):
        p = dev[name]["params"]
        ng = int(p.get("ng", "1"))
        return round(um(p["w"]) / ng, 4), um(p["l"]), ng

    def kind(name):
        return "n" if "nmos" in dev[name]["model"] else "p"

    def bulk_of(name):
        rail = "vss" if kind(name) == "n" else "vdd"
        if dev[name]["nodes"][3] != rail:
            raise SystemExit("%s has its bulk on %s; the layout ties it to %s" % (name, dev[name]["nodes"][3], rail))
        return rail

    kit = Kit("bias")

    # blocks: the two arrays with dummies as tall as their end islands, and each other device alone
    blocks = {}
    for name, spec in (("mirror", MIRROR), ("family", FAMILY)):
        first = spec[0][0]
        rail = bulk_of(first)
        for other in {n for fingers in spec for n in fingers}:
            bulk_of(other)
        islands = array_islands(dev, spec, size)
        ends = [dummy(i["wf"], i["l"], rail) for i in (islands[0], islands[-1])]
        blocks[name] = {"name": name, "kind": kind(first), "bulk": rail, "islands": [ends[0]] + islands + [ends[1]]}
    for row in ROWS:
        for name in row:
            if name not in blocks:
                blocks[name] = {"name": name, "kind": kind(name), "bulk": bulk_of(name),
                                "islands": [device_island(dev, name, size)]}

    drawn = {n for b in blocks.values() for i in b["islands"] for n in i["devices"]} | set(RESISTORS)
    if drawn != set(dev):
        raise SystemExit("schematic devices not drawn: %s; drawn and not in the schematic: %s"
                         % (" ".join(sorted(set(dev) - drawn)), " ".join(sorted(drawn - set(dev)))))

    # junctions as drawn, against the schematic's
    for name in sorted(set(dev) - set(RESISTORS)):
        drain, source = dev[name]["nodes"][0], dev[name]["nodes"][2]
        entry = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for block in blocks.values():
            for island in block["islands"]:
                if island.get("dummy") or name not in island["devices"]:
                    continue
                cols, owners, wf = island["cols"], island["devices"], island["wf"]
                for k, net in enumerate(cols):
                    beside = [j for j in (k - 1, k) if 0 <= j < len(owners)]
                    share = sum(1 for j in beside if owners[j] == name) / len(beside)
                    if not share:
                        continue
                    width = OUTER if k in (0, len(cols) - 1) else INNER
                    side = "d" if net == drain and net != source else "s"
                    entry["a" + side] += share * wf * width
                    entry["p" + side] += share * (2 * wf + 2 * width)
        given = dev[name]["params"]
        drawn_text = "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" % (entry["as"], entry["ad"], entry["ps"], entry["pd"])
        stale = any(abs(um(given.get(k, "0")) * (1e6 if k[0] == "a" else 1) - entry[k]) > 0.01 * entry[k] + 1e-3
                    for k in ("as", "ad", "ps", "pd"))
        print("  %-5s %s%s" % (name, drawn_text, "   (schematic differs)" if stale else ""))

    # place the rows
    drawing = Drawing(kit, "bias")
    y0 = 0.0
    row_extent = []
    for index, row in enumerate(ROWS):
        x = 0.0
        previous = None
        for name in row:
            block = blocks[name]
            if previous is not None:
                x += WELL_GAP if previous["kind"] != block["kind"] else BLOCK_GAP
            x = place_block(drawing, kit, block, x, y0)
            previous = block
            print("row %d block %-6s %6.2f .. %6.2f um:" % (index, name, block["x0"], block["x1"]))
            for island in block["islands"]:
                names = "dummy" if island.get("dummy") else "/".join(dict.fromkeys(island["devices"]))
                print("    %-22s %s" % (names, " ".join(island["cols"])))
        height = max(blocks[n]["height"] for n in row)
        row_extent.append((y0, height))
        if index + 1 < len(ROWS):
            y0 = y0 + height + HEAD + ROW_GAP - (TAP_LOW - 0.7)

    # wells, taps and thick oxide
    for (y_row, height), row in zip(row_extent, ROWS):
        runs = []
        for name in row:
            block = blocks[name]
            if runs and runs[-1][0]["kind"] == block["kind"]:
                runs[-1].append(block)
            else:
                runs.append([block])
        for run in runs:
            tx0, tx1 = run[0]["x0"] - 0.3, run[-1]["x1"] + 0.3
            tap(drawing.top, "p" if run[0]["kind"] == "n" else "n", tx0, y_row + TAP_LOW, tx1, y_row + TAP_HIGH)
            drawing.wires.append((METAL1, run[0]["bulk"], tx0, y_row + TAP_LOW, tx1, y_row + TAP_HIGH))
            if run[0]["kind"] == "p":
                drawing.rect(NWELL, run[0]["x0"] - 1.0, y_row + TAP_LOW - 0.7, run[-1]["x1"] + 1.0,
                             y_row + max(b["height"] for b in run) + 0.7)
    x_lo = min(b["x0"] for b in blocks.values())
    x_hi = max(b["stub_x1"] + 0.2 for b in blocks.values())
    top_y = row_extent[-1][0] + row_extent[-1][1] + HEAD
    drawing.rect(THICKOX, x_lo - 1.3, row_extent[0][0] + TAP_LOW - 1.0, x_hi + 1.3, top_y + 0.9)

    # stubs: one M3 column for each net in each block, all apart
    used = []

    def free_x(lo, hi, prefer):
        k0, k1 = math.ceil(lo / PITCH), math.floor(hi / PITCH)
        for x in sorted((round(k * PITCH, 3) for k in range(k0, k1 + 1)), key=lambda x: abs(x - prefer)):
            if all(abs(x - u) >= PITCH - 1e-6 for u in used):
                used.append(x)
                return x
        raise SystemExit("no room for a stub in %.2f .. %.2f" % (lo, hi))

    def m2(xs, y, net):
        xa, xb = min(xs) - 0.15, max(xs) + 0.15
        if xb - xa < 0.8:
            xa, xb = (xa + xb) / 2 - 0.4, (xa + xb) / 2 + 0.4
        drawing.rect(METAL2, xa, y - 0.1, xb, y + 0.1, net)

    stubs = {}  # net -> [(x, [y of its M2 pieces])]
    for row in ROWS:
        for name in row:
            block = blocks[name]
            buses, bars = {}, {}
            draw_block(drawing, block, buses, bars)
            for net in sorted(set(buses) | set(bars)):
                spans = [xc for _, xc in buses.get(net, [])]
                bar_list = bars.get(net, [])
                if spans:
                    prefer = (min(spans) + max(spans)) / 2
                else:
                    prefer = (bar_list[0][1] + bar_list[0][2]) / 2
                xs = free_x(block["stub_x0"], block["stub_x1"], prefer)
                ys = sorted({y for y, _ in buses.get(net, [])})
                for y in ys:
                    m2([xc for yy, xc in buses[net] if yy == y] + [xs], y, net)
                # each bar: one via at its nearest point to the stub, M2 to the stub
                for (y, xa, xb) in bar_list:
                    xv = min(max(xs, xa + 0.15), xb - 0.15) if xb - xa > 0.3 else (xa + xb) / 2
                    drawing.via(VIA1, xv, y)
                    m2([xv, xs], y, net)
                    ys.append(y)
                stubs.setdefault(net, []).append((xs, ys))

    # resistors: straight rppd bodies along x under the rows, centred on the mirror
    mirror = blocks["mirror"]
    centre = (mirror["x0"] + mirror["x1"]) / 2
    y_r = row_extent[0][0] + TAP_LOW - 1.0 - 1.2 - 1.0
    for name in RESISTORS:
        r = dev[name]
        if r["model"] != "rppd" or r["nodes"][2] != "vss":
            raise SystemExit("%s: the layout draws an rppd on the substrate" % name)
        length = um(r["params"]["l"])
        cell = kit.pcell("rppd", w=text_um(um(r["params"]["w"])), l=text_um(length), b=r["params"].get("b", "0"))
        heads = sorted(rects(cell, METAL1), key=lambda b: b[1])
        # a quarter turn maps (x, y) to (-y, x): the body runs along x
        origin = (centre + length / 2, y_r - 1.0)
        drawing.top.add(gdstk.Reference(cell, origin, rotation=math.pi / 2))
        for head, net in zip(heads, r["nodes"][:2]):
            hx = origin[0] - (head[1] + head[3]) / 2
            hy = origin[1] + (head[0] + head[2]) / 2
            drawing.via(VIA1, hx, hy)
            xs = free_x(hx - 3.0, hx + 3.0, hx)
            m2([hx, xs], hy, net)
            stubs.setdefault(net, []).append((xs, [hy]))
        print("%s: %s - %s, %g um from x = %.2f" % (name, r["nodes"][0], r["nodes"][1], length, origin[0] - length))
        y_r -= RESISTOR_PITCH

    # M4 tracks, one a net, over the upper row; stubs reach them through Via2 and Via3
    nets = [n for n in TRACK_ORDER if n in stubs] + sorted(set(stubs) - set(TRACK_ORDER))
    base = row_extent[-1][0] + TAP_LOW + 0.3
    track_y = {net: base + PITCH * k for k, net in enumerate(nets)}
    if track_y[nets[-1]] > top_y:
        raise SystemExit("the upper row holds fewer than %d tracks" % len(nets))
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
            port(drawing.top, METAL4, net, x0, ty - 0.1, x1, ty + 0.1)
    missing = [p for p in ports if p not in stubs]
    if missing:
        raise SystemExit("ports with no wire: %s" % " ".join(missing))

    drawing.check()
    write(kit, drawing.top, OUTPUT)


if __name__ == "__main__":
    main()
