"""The drawn macro's netlist: its check against the schematic, its views, its loops opened."""

import collections
import dataclasses
import glob
import os
import re

from lectrimladder.probes import CMC, NODES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO = "lectrimladder"
SCHEMATIC = os.path.join("top", "lectrimladder.sp")
# the otas' controlled sinks: this device of cells/ota.sp gives their model and size
OTA, SINK = os.path.join("cells", "ota.sp"), "XMK1"
# the ports of node k's opened loop: the cmfb's output cmc_k, the sinks' gates co_k
LOOP_PORTS = {k: (CMC[k], f"co{k}") for k in NODES}

# the kit's devices, as signoff writes them (X lines); anything else is a block
KIT_DEVICE = re.compile(r"sg13_\w+|rsil|rppd|rhigh|cap_\w*cmim|[np]tap1|dp?antenna|npn13g2\w*|pnpmpa|"
                        r"diodev(dd|ss)_\w+|schottky_nbl1|isolbox|bondpad", re.I)
# Magic's wiring capacitors as signoff names them; the schematic's estimates were CW lines
WIRE = re.compile(r"Cw\d+")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class NetlistError(RuntimeError):
    """The netlist is not the drawn macro, or can't be read."""


def show(path):
    """path from the project's root where it lies inside it."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def spice_number(word):
    """A SPICE number's value: 13.125u, 4.4625p, 1e-15, 2meg."""
    m = NUMBER.fullmatch(word.strip())
    if not m:
        raise ValueError(f"{word!r} is not a number")
    return float(m.group(1)) * SCALES.get((m.group(2) or "").lower(), 1.0)


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str  # a subcircuit or kit device of an X line; "" for an R or C
    params: dict  # lower-case keys
    words: list  # positional words, then key=value words, as read
    where: str

    @property
    def letter(self):
        return self.name[0].upper()

    def size(self, key):
        """A size parameter's value in nm."""
        try:
            return round(spice_number(self.params[key]) * 1e9)
        except (KeyError, ValueError):
            raise NetlistError(f"{self.where}: {self.name} has no {key} that reads as a number") from None

    def count(self):
        """The instances that the line stands for (m=)."""
        word = self.params.get("m", "1")
        try:
            m = spice_number(word)
        except ValueError:
            m = None
        if m is None or m != int(m) or m < 1:
            raise NetlistError(f"{self.where}: {self.name} has m={word}, not a whole count")
        return int(m)

    def text(self, nodes=None):
        """The line, on other nodes where given."""
        rest = self.words[1 + len(self.nodes) + bool(self.model):]
        return " ".join([self.name, *(nodes or self.nodes), *([self.model] if self.model else []), *rest])


@dataclasses.dataclass
class Definition:
    name: str
    ports: list
    path: str
    heading: list = dataclasses.field(default_factory=list)  # the comment lines just above .subckt
    elements: list = dataclasses.field(default_factory=list)
    inner: list = dataclasses.field(default_factory=list)  # subcircuits defined inside this one
    unread: list = dataclasses.field(default_factory=list)  # lines that are no element of a flat netlist


def logical_lines(path):
    """(line number, text) of a SPICE file: continuations joined, comments kept as lines of their own."""
    try:
        with open(path, errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read {show(path)}: {e.strerror}") from None
    lines = []
    for n, text in enumerate(raw, 1):
        stripped = text.strip()
        if stripped.startswith("+") and lines and not lines[-1][1].startswith("*"):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((n, stripped))
    return lines


def parse_element(text, where):
    """An element line's name, nodes, model and parameters; None when it can't be read."""
    text = re.sub(r"\s+[$;].*", "", text)
    text = re.sub(r"\s*=\s*", "=", text)
    words = text.split()
    positional = [w for w in words if "=" not in w]
    if words[:len(positional)] != positional:
        return None
    params = dict(w.split("=", 1) for w in words[len(positional):])
    params = {k.lower(): v for k, v in params.items()}
    letter = words[0][0].upper()
    if letter in "CRL":
        if len(positional) < 3:
            return None
        return Element(words[0], positional[1:3], "", params, words, where)
    if len(positional) < 3:
        return None
    return Element(words[0], positional[1:-1], positional[-1], params, words, where)


def read_netlist(path, root=ROOT, seen=None):
    """Every .subckt of a SPICE file and the files that it includes, in order."""
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    found, open_ = [], []
    heading = []
    for n, text in logical_lines(path):
        where = f"{show(path)}:{n}"
        if text.startswith("*"):
            heading.append(text)
            continue
        word = text.split()[0].lower()

        # follow includes, beside the file or from the root
        if word in (".include", ".inc"):
            name = text.split(None, 1)[1].strip().strip("'\"") if len(text.split()) > 1 else ""
            name = os.path.expandvars(name)
            beside = os.path.join(os.path.dirname(path), name)
            other = name if os.path.isabs(name) else beside if os.path.exists(beside) else os.path.join(root, name)
            if not os.path.isfile(other):
                raise NetlistError(f"{where}: the included {name} is not there")
            found += read_netlist(other, root, seen)
            heading = []
            continue

        # read definitions and their elements
        if word == ".subckt":
            words = re.split(r"(?i)\s+params:", text)[0].split()
            if len(words) < 2:
                raise NetlistError(f"{where}: a .subckt with no name")
            d = Definition(words[1], [w for w in words[2:] if "=" not in w], path, heading)
            if open_:
                open_[-1].inner.append(d.name)
            open_.append(d)
            found.append(d)
        elif word == ".ends":
            if not open_:
                raise NetlistError(f"{where}: .ends with no .subckt")
            open_.pop()
        elif open_ and word == ".global":
            pass
        elif open_ and (word.startswith(".") or not word[0].isalpha()):
            open_[-1].unread.append(f"{where}: {text[:80]}")
        elif open_:
            element = parse_element(text, where)
            if element is None:
                open_[-1].unread.append(f"{where}: {text[:80]}")
            else:
                open_[-1].elements.append(element)
        if word != ".global":
            heading = []
    if open_:
        raise NetlistError(f"{show(path)}: .subckt {open_[-1].name} has no .ends")
    return found


def by_name(definitions):
    """{lower-case name: the first definition}, as ngspice keeps the first."""
    table = {}
    for d in definitions:
        table.setdefault(d.name.lower(), d)
    return table


def flatten(definitions, top):
    """(instance path, element, nodes on the top cell's nets) for every device and R or C under top."""
    table = by_name(definitions)

    def walk(d, prefix, nets, depth):
        if depth > 20:
            raise NetlistError(f"{d.name} instantiates itself")
        if d.unread:
            raise NetlistError(f"cannot read {d.unread[0]}")
        for e in d.elements:
            mapped = [nets.get(node.lower(), "0" if node.lower() in ("0", "gnd") else prefix + node.lower())
                      for node in e.nodes]
            if e.letter == "X" and e.model.lower() in table:
                inner = table[e.model.lower()]
                if len(inner.ports) != len(e.nodes):
                    raise NetlistError(f"{e.where}: {e.name} gives {e.model} {len(e.nodes)} nodes, "
                                       f"its .subckt has {len(inner.ports)}")
                ports = dict(zip((p.lower() for p in inner.ports), mapped))
                yield from walk(inner, f"{prefix}{e.name.lower()}_", ports, depth + 1)
            elif e.letter == "X" and not KIT_DEVICE.fullmatch(e.model):
                raise NetlistError(f"{e.where}: {e.name} instantiates {e.model}, no kit device and no .subckt")
            else:
                yield prefix + e.name.lower(), e, mapped

    d = table.get(top.lower())
    if d is None:
        raise NetlistError(f"no .subckt {top}")
    return list(walk(d, "", {p.lower(): p.lower() for p in d.ports}, 0))


def cap_size(e):
    """A cap_cmim's (w, l) in nm, the shorter side first: the two sides give the same capacitance."""
    return tuple(sorted((e.size("w"), e.size("l"))))


def size_text(size):
    return "/".join(f"{nm / 1000:g}u" for nm in size)


@dataclasses.dataclass
class Reference:
    """What the schematic gives the drawn macro: its cap units and the otas' controlled sinks."""

    caps: collections.Counter  # {(w, l) in nm: units}
    caps_from: str  # the files that hold them
    sink: tuple  # (model, w, l in nm) of cells/ota.sp's XMK1
    sinks: dict  # {cmc net: sinks on it}
    drivers: dict  # {cmc net: otas whose sinks it drives}


def reference(root=ROOT):
    """The cap units and sinks of the schematic macro (top/lectrimladder.sp over cells/*.sp)."""
    definitions = [d for path in sorted(glob.glob(os.path.join(root, "cells", "*.sp")))
                   for d in read_netlist(path, root)]
    definitions = read_netlist(os.path.join(root, SCHEMATIC), root) + definitions
    flat = flatten(definitions, MACRO)

    # count the cap_cmim units, and name their files
    units = [(e, path) for path, e, _ in flat if e.letter == "X" and e.model.lower() == "cap_cmim"]
    caps = collections.Counter(cap_size(e) for e, _ in units for _ in range(e.count()))
    files = sorted({e.where.rsplit(":", 1)[0] for e, _ in units})
    if not caps:
        raise NetlistError(f"the schematic macro ({SCHEMATIC}) holds no cap_cmim")

    # find the sinks: XMK1's model and size on the cmc lines
    ota = by_name(definitions).get("ota")
    mk = [e for e in (ota.elements if ota else []) if e.name.upper() == SINK]
    if len(mk) != 1:
        raise NetlistError(f"{OTA} holds {len(mk)} lines {SINK}, not one")
    sink = (mk[0].model.lower(), mk[0].size("w"), mk[0].size("l"))
    lines = set(CMC.values())
    sinks, drivers = collections.Counter(), collections.defaultdict(set)
    for path, e, nodes in flat:
        if (e.letter == "X" and e.model.lower() == sink[0] and len(nodes) > 1 and nodes[1] in lines
                and (e.size("w"), e.size("l")) == sink[1:]):
            sinks[nodes[1]] += e.count()
            drivers[nodes[1]].add(path.rsplit("_", 1)[0])
    return Reference(caps, ", ".join(files), sink, {CMC[k]: sinks[CMC[k]] for k in NODES},
                     {CMC[k]: len(drivers[CMC[k]]) for k in NODES})


@dataclasses.dataclass
class Drawn:
    """The drawn macro found in a netlist."""

    path: str
    definition: Definition
    units: int
    devices: int
    wires: int

    def summary(self, ref):
        heading = " ".join(self.definition.heading)
        view = "drawn and extracted by Magic" if "extracted by Magic" in heading else "drawn, flat"
        return (f"{MACRO} from {show(self.path)}: {view}, {self.units} cap_cmim units as {ref.caps_from}, "
                f"no CW line, {self.devices} devices, {self.wires} wiring capacitors")


def check(path, ref=None):
    """The drawn macro in the netlist at path: one flat lectrimladder, the schematic's cap units, no CW line.

    Raises NetlistError with the reason when it is not there.
    """
    ref = ref or reference()
    if not os.path.isfile(path):
        raise NetlistError(f"the netlist {show(path)} is not there")
    where = show(path)

    # find the one definition
    found = [d for d in read_netlist(path) if d.name.lower() == MACRO]
    if len(found) != 1:
        raise NetlistError(f"{where} defines {MACRO} {len(found)} times, not once: list it in the bench's cell, "
                           f"drawn (a [[cell]] with its layout)")
    macro = found[0]

    # check that it is flat
    if macro.inner:
        raise NetlistError(f"{where}: {MACRO} defines {', '.join(macro.inner)} inside it: hierarchical, not the "
                           "drawn macro's flat extraction")
    blocks = collections.Counter(e.model for e in macro.elements
                                 if e.letter == "X" and not KIT_DEVICE.fullmatch(e.model))
    if blocks:
        listed = ", ".join(f"{name} ({n})" for name, n in sorted(blocks.items()))
        raise NetlistError(f"{where}: {MACRO} instantiates {listed}: hierarchical, not the drawn macro's "
                           "flat extraction")
    if macro.unread:
        raise NetlistError(f"{where}: cannot read {MACRO}'s line {macro.unread[0]}")
    other = [e.name for e in macro.elements if e.letter not in "XCR"]
    if other:
        raise NetlistError(f"{where}: {MACRO} holds {', '.join(other[:3])}, no kit device or wiring")

    # refuse the schematic's wiring estimate
    estimates = [e.name for e in macro.elements
                 if e.letter == "C" and e.name[:2].lower() == "cw" and not WIRE.fullmatch(e.name)]
    if estimates:
        raise NetlistError(f"{where}: {MACRO} holds the ideal capacitor {estimates[0]}"
                           f"{f' and {len(estimates) - 1} more' if len(estimates) > 1 else ''}: a CW line of the "
                           "schematic's wiring estimate, not the extraction's")

    # compare the cap units size by size
    units = collections.Counter(cap_size(e) for e in macro.elements
                                if e.letter == "X" and e.model.lower() == "cap_cmim" for _ in range(e.count()))
    if units != ref.caps:
        missing, extra = ref.caps - units, units - ref.caps
        parts = [f"{n} of {size_text(s)} missing" for s, n in sorted(missing.items())]
        parts += [f"{n} of {size_text(s)} more" for s, n in sorted(extra.items())]
        raise NetlistError(f"{where}: {MACRO} holds {sum(units.values())} cap_cmim units, {ref.caps_from} "
                           f"{sum(ref.caps.values())}: {'; '.join(parts[:8])}")

    devices = sum(e.count() for e in macro.elements if e.letter == "X")
    wires = sum(1 for e in macro.elements if e.letter == "C")
    return Drawn(path, macro, sum(units.values()), devices, wires)


def views(path, names):
    """{name: 'extracted' or 'schematic'} of each subcircuit's first definition in path; None where absent."""
    table = by_name(read_netlist(path))
    return {name: None if name.lower() not in table else
            "extracted" if "extracted by Magic" in " ".join(table[name.lower()].heading) else "schematic"
            for name in names}


def open_loops(drawn, ref, name=f"{MACRO}_open"):
    """The drawn macro as the subcircuit name, each common-mode loop open at its otas' controlled sinks.

    Node k's sinks (the model and size of cells/ota.sp's XMK1, gate on cmc_k)
    move their gates to a new port co_k, and cmc_k becomes a port: the ports
    are the macro's, then cmc1 co1 .. cmc5 co5. Returns the text and
    {k: the sinks' names}; the count on each node must be the schematic's.
    """
    macro = drawn.definition
    model, w, l = ref.sink
    nets = {node.lower() for e in macro.elements for node in e.nodes}
    moved, opened = {}, {}
    for k in NODES:
        line, port = LOOP_PORTS[k]
        if port in nets:
            raise NetlistError(f"{show(drawn.path)}: {MACRO} already has a net {port}")

        # find the sinks on cmc_k (or its pieces cmc_k__N under "rc")
        sinks = [e for e in macro.elements
                 if e.letter == "X" and e.model.lower() == model and len(e.nodes) > 1
                 and re.fullmatch(rf"{line}(__\w+)?", e.nodes[1].lower())
                 and (e.size("w"), e.size("l")) == (w, l)]
        count = sum(e.count() for e in sinks)
        if count != ref.sinks[line]:
            others = collections.Counter(size_text((e.size("w"), e.size("l"))) for e in macro.elements
                                         if e.letter == "X" and e.model.lower() == model and len(e.nodes) > 1
                                         and e.nodes[1].lower() == line and e not in sinks)
            beside = ("; beside them " + ", ".join(f"{n} of {size}" for size, n in sorted(others.items()))
                      if others else "")
            raise NetlistError(f"node {k}: {count} sinks of {size_text((w, l))} ({model}) with their gate on {line}, "
                               f"the schematic has {ref.sinks[line]} ({ref.drivers[line]} otas){beside}")
        for e in sinks:
            moved[e.name] = port
        opened[k] = [e.name for e in sinks]

    # write the copy, its loops open
    ports = [*macro.ports, *(net for k in NODES for net in LOOP_PORTS[k])]
    lines = [f"* {name}: {MACRO} from {show(drawn.path)}, each common-mode loop open at its sinks' gates",
             f".subckt {name} {' '.join(ports)}"]
    for e in macro.elements:
        if e.name in moved:
            lines.append(e.text([e.nodes[0], moved[e.name], *e.nodes[2:]]))
        else:
            lines.append(e.text())
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", opened
