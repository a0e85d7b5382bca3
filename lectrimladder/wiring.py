"""Node wiring of the drawn macro."""

import collections
import os
import re

from lectrimladder import drawn

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LADDER = os.path.join(ROOT, "top", "ladder.sp")
NODES = ["n%d%s" % (k, side) for k in range(1, 6) for side in "pn"]
# the ladder's floating pairs: their top plates' nets hang on node i through its lead
FLOATING = {"c2": 1, "c4": 3}


def subcircuits(path):
    """{lower-case name: Definition} of every .subckt of a netlist file and its includes."""
    try:
        return drawn.by_name(drawn.read_netlist(path))
    except drawn.NetlistError as e:
        raise ValueError(str(e)) from None


def leaf_pins(path=LADDER):
    """[(leaf, {port: net})] of every ota and cmfb of the ladder, and the buffer on n5."""
    ports_of = {"ota": ["inp", "inn", "outp", "outn"], "cmfb": ["np", "nn"]}
    found = []
    for element in subcircuits(path)["ladder"].elements:
        if element.model in ports_of:
            found.append((element.model, dict(zip(ports_of[element.model], element.nodes))))
    found.append(("buffer", {"inp": "n5p", "inn": "n5n"}))
    return found


def sides(prefix="", inner="xladder_"):
    """{net: node side} of each side's node net and the top plates behind its leads."""
    side = {}
    for k in range(1, 6):
        for s in "pn":
            side[f"{prefix}n{k}{s}"] = f"n{k}{s}"
            side[f"{inner}m{k}{s}"] = f"n{k}{s}"
            for cap, i in FLOATING.items():
                if i == k:
                    side[f"{inner}m{cap}{s}"] = f"n{k}{s}"
    return side


def weight(a, b):
    """What a capacitor between node sides a and b (None for any other net) adds to side a, in units of
    itself: 0 within a side (both ends move together), 2 to the other side of the same node (they move
    apart), 1 to anything else."""
    if a == b:
        return 0.0
    if a and b and a[:-1] == b[:-1]:
        return 2.0
    return 1.0


def accumulate(extra, definition, side_of, sign=1.0):
    """Add each wiring capacitor of definition to the node sides that its nets are on."""
    for a, b, farads in wires(definition):
        sa, sb = side_of(a), side_of(b)
        for mine, other in ((sa, sb), (sb, sa)):
            if mine:
                extra[mine] += sign * farads * weight(mine, other)


def wires(definition):
    """(net, net, F) of the wiring capacitors (Cw...) of one extracted subcircuit."""
    if definition.unread:
        raise ValueError(f"cannot read {definition.unread[0]}")
    found = []
    for element in definition.elements:
        if element.letter == "C" and drawn.WIRE.fullmatch(element.name):
            positional = [w for w in element.words if "=" not in w]
            if len(positional) < 4:
                raise ValueError(f"{element.where}: {element.name} has no value")
            found.append((*element.nodes[:2], drawn.spice_number(positional[3])))
    return found


def side_extra(macro, leaves, prefix="", inner="xladder_"):
    """{node side: F} that each node side carries beyond its cells, in the differential mode.

    macro: the flat extracted macro's Definition; leaves: {leaf: Definition} of
    the leaves' own extractions, each of whose instances is taken off as its
    pins are wired; prefix: the I/Q pair's i or q before each node; inner: the
    ladder instance's prefix of the top plate nets m1p..m5n, mc2p..mc4n.
    """
    side = sides(prefix, inner)
    present = {net for a, b, _ in wires(macro) for net in (a, b)}
    missing = [net for net in side if net not in present]
    if missing:
        raise ValueError(f"the extracted macro has no wiring on {', '.join(missing[:4])}")
    extra = collections.defaultdict(float)
    accumulate(extra, macro, side.get)
    for leaf, pins in leaf_pins():
        accumulate(extra, leaves[leaf], lambda net: side.get(prefix + pins[net]) if net in pins else None, -1.0)
    return {node: extra[node] for node in NODES}


def node_extra(extra, k):
    """Capacitance a node side carries beyond its cells, averaged over p and n."""
    return (extra[f"n{k}p"] + extra[f"n{k}n"]) / 2


def from_netlist(path, macro="lectrimladder"):
    """side_extra() of the macro in a netlist file that also holds the extracted ota, cmfb and buffer."""
    found = subcircuits(path)
    missing = [name for name in (macro, "ota", "cmfb", "buffer") if name not in found]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    return side_extra(found[macro], {leaf: found[leaf] for leaf in ("ota", "cmfb", "buffer")})


def from_ladder(path=LADDER):
    """{node net: F} beyond the cells that tools/gen_ladder.py sized top/ladder.sp for, from its header."""
    found = {}
    for line in open(path):
        m = re.match(r"\* n([1-5]): .*\bbeyond the cells ([\d.]+) fF\b", line)
        if m:
            for side in "pn":
                found[f"n{m.group(1)}{side}"] = float(m.group(2)) * 1e-15
    if len(found) != len(NODES):
        raise ValueError(f"{path} gives the wiring beyond the cells of {len(found) // 2} nodes, not 5")
    return found


def balance_pct(extra):
    """{node: 100 |C_p - C_n| / mean} of each node's capacitance beyond its cells."""
    out = {}
    for k in range(1, 6):
        p, n = extra[f"n{k}p"], extra[f"n{k}n"]
        if p <= 0 or n <= 0:
            raise ValueError(f"node {k}: wiring {p:g} and {n:g} F, not both positive")
        out[k] = 200 * abs(p - n) / (p + n)
    return out
