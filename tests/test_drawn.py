"""The command benches on the drawn macro: the netlist check, the loops opened, the fixture (design review R24)."""

import importlib.util
import os
import re
import subprocess
import sys

import pytest

from lectrimladder import drawn, modelrun
from lectrimladder.probes import CMC, NODES, PROBES, SIDES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "drawn")


def case(name):
    return os.path.join(CASES, name)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def small():
    """The reference of the small schematic macro in tests/cases/drawn."""
    return drawn.reference(CASES)


# the check of the loaded netlist

def test_a_flat_netlist_is_the_drawn_macro(small):
    found = drawn.check(case("flat.spice"), small)
    assert (found.units, found.devices, found.wires) == (14, 90, 5)
    line = found.summary(small)
    assert line.startswith("lectrimladder from tests/cases/drawn/flat.spice: drawn and extracted by Magic, ")
    assert "14 cap_cmim units as tests/cases/drawn/top/ladder.sp" in line and "90 devices" in line


@pytest.mark.parametrize("name,reason", [
    ("hierarchical.spice", r"instantiates bias \(1\), buffer \(1\), dac \(1\), ladder \(1\): hierarchical"),
    ("cw_line.spice", r"ideal capacitor CW1p"),
    ("missing_unit.spice", r"13 cap_cmim units, tests/cases/drawn/top/ladder.sp 14: 1 of 20u/20u missing"),
    ("twice.spice", r"defines lectrimladder 2 times, not once"),
    ("no_such_netlist.spice", r"is not there"),
])
def test_a_netlist_that_is_not_the_drawn_macro_is_refused(small, name, reason):
    with pytest.raises(drawn.NetlistError, match=reason):
        drawn.check(case(name), small)


def test_a_netlist_without_the_macro_is_refused(small):
    with pytest.raises(drawn.NetlistError, match="defines lectrimladder 0 times"):
        drawn.check(case("cells/ota.sp"), small)


def test_an_unread_line_in_the_macro_is_refused(small, tmp_path):
    text = open(case("flat.spice")).read().replace("Cw4 ", ".param spare=1\nCw4 ")
    (tmp_path / "odd.spice").write_text(text)
    with pytest.raises(drawn.NetlistError, match=r"cannot read .*\.param spare=1"):
        drawn.check(str(tmp_path / "odd.spice"), small)


def test_the_views_of_the_leaves_follow_their_heading():
    assert drawn.views(case("with_leaves.spice"), ["ota", "cmfb", "dac"]) == {
        "ota": "extracted", "cmfb": "schematic", "dac": None}


# the reference: the repository's own schematic

def test_the_reference_is_the_schematic_macro():
    ref = drawn.reference()
    with open(os.path.join(ROOT, "top", "ladder.sp")) as f:
        units = re.findall(r"(?m)^XC\S* \S+ \S+ cap_cmim w=(\S+) l=(\S+)$", f.read())
    assert sum(ref.caps.values()) == len(units) and ref.caps_from == "top/ladder.sp"
    with open(os.path.join(ROOT, "cells", "ota.sp")) as f:
        mk1 = re.search(r"(?m)^XMK1 \S+ cmc \S+ \S+ (\S+) w=(\S+) l=(\S+) ", f.read())
    assert ref.sink == (mk1[1], round(drawn.spice_number(mk1[2]) * 1e9), round(drawn.spice_number(mk1[3]) * 1e9))
    assert [ref.drivers[CMC[k]] for k in NODES] == [3, 2, 2, 2, 2]
    assert [ref.sinks[CMC[k]] for k in NODES] == [6, 4, 4, 4, 4]


def test_the_small_reference_has_the_macros_sinks(small):
    assert small.sink == ("sg13_hv_nmos", 13125, 4000)
    assert [small.sinks[CMC[k]] for k in NODES] == [6, 4, 4, 4, 4]
    assert sum(small.caps.values()) == 14


# the loops opened at the sinks

def test_the_loops_open_at_the_sinks_alone(small, tmp_path):
    found = drawn.check(case("flat.spice"), small)
    text, opened = drawn.open_loops(found, small, "opened")
    assert {k: len(names) for k, names in opened.items()} == {1: 6, 2: 4, 3: 4, 4: 4, 5: 4}
    (tmp_path / "opened.spice").write_text(text)
    [copy] = drawn.read_netlist(str(tmp_path / "opened.spice"))
    assert copy.ports == found.definition.ports + ["cmc1", "co1", "cmc2", "co2", "cmc3", "co3", "cmc4", "co4",
                                                   "cmc5", "co5"]
    assert len(copy.elements) == len(found.definition.elements)
    for k in NODES:
        gates = [(e.name, e.params["w"]) for e in copy.elements if e.letter == "X" and e.nodes[1] == f"co{k}"]
        assert sorted(name for name, _ in gates) == sorted(opened[k])
        assert {w for _, w in gates} == {"13.125u"}
        # the cmfb's diode and the wiring stay on cmc_k
        left = [e for e in copy.elements if CMC[k] in e.nodes]
        assert [e.params["w"] for e in left if e.letter == "X"] == ["7.5u"]
    # the other lines unchanged
    before = {e.name: e.text() for e in found.definition.elements}
    moved = {name for names in opened.values() for name in names}
    assert all(before[e.name] == e.text() for e in copy.elements if e.name not in moved)


@pytest.mark.parametrize("name,reason", [
    ("sinks_five.spice", r"node 1: 5 sinks of 13.125u/4u .* the schematic has 6 \(3 otas\)"),
    ("sink_size.spice", r"node 2: 3 sinks of 13.125u/4u .* the schematic has 4 \(2 otas\); beside them 1 of 12.5u/4u"),
])
def test_the_loops_are_not_opened_on_another_count(small, name, reason):
    found = drawn.check(case(name), small)
    with pytest.raises(drawn.NetlistError, match=reason):
        drawn.open_loops(found, small)


# the fixture and the probes

def includes(path):
    with open(os.path.join(ROOT, path)) as f:
        return re.findall(r"(?m)^\.include (\S+)$", f.read())


def test_plain_decks_fixture_is_the_harness_the_schematic_macro_and_the_guess():
    assert includes("benches/fixture.sp") == ["benches/harness.sp", "top/lectrimladder.sp", "benches/nodeset.sp"]
    assert includes("benches/harness.sp") == ["benches/hostref.sp"]
    with open(os.path.join(ROOT, "benches", "harness.sp")) as f:
        assert re.search(rf"(?m)^XDUT .* lectrimladder$", f.read())


def test_the_guess_and_the_common_mode_check_name_the_probes_of_the_table():
    with open(os.path.join(ROOT, "benches", "nodeset.sp")) as f:
        guessed = re.findall(r"v\(xdut\.(\w+)\)", f.read())
    sides = [net for k in NODES for net in SIDES[k]]
    assert guessed == sides
    probed = re.findall(r"v\(([\w.]+)\)", modelrun.CM_CHECK)
    assert [p for p in probed if p != "vcm"] == [PROBES[net] for net in sides]
    assert all(PROBES[CMC[k]] == f"xdut.cmc{k}" for k in NODES)


def test_command_decks_take_the_macro_from_their_cells_alone():
    trim = load("trim_bench", "benches/trim.py")
    decks = [trim.sweep_deck("header.sp", ".include cells.spice", 13, 0, "meas_13.txt"),
             trim.session_deck("header.sp", ".include cells.spice", 0),
             modelrun.TRANSISTOR_DECK.format(code=16, rng=0, header="header.sp", cells=".include cells.spice",
                                             code_params="", root=ROOT, sweep="", tag="macro", op_check="")]
    for deck in decks:
        found = re.findall(r"(?m)^\.include (\S+)$", deck)
        assert f"{ROOT}/benches/harness.sp" in found and f"{ROOT}/benches/nodeset.sp" in found
        assert not any(p.endswith(("fixture.sp", "lectrimladder.sp")) for p in found)


# the command benches under signoff, on a netlist that is not the drawn one

def run_bench(path, netlist, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=netlist,
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, os.path.join(ROOT, path)], env=env, capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


@pytest.mark.parametrize("bench", ["trim", "model", "cmloop"])
@pytest.mark.parametrize("name,reason", [("hierarchical.spice", "hierarchical"),
                                         ("no_such_netlist.spice", "not there")])
def test_a_command_bench_stops_before_it_simulates(tmp_path, bench, name, reason):
    (tmp_path / "header.spice").write_text("* header\n")
    p = run_bench(f"benches/{bench}.py", case(name), tmp_path)
    assert p.returncode != 0
    assert p.stderr.startswith(f"{bench}: ") and reason in p.stderr
    assert not [f for f in os.listdir(tmp_path) if f.endswith(".sp")]


# the cmloop bench's deck and figures

@pytest.fixture(scope="module")
def cmloop():
    return load("cmloop_bench", "benches/cmloop.py")


def test_cmloop_deck_opens_each_loop_through_a_source(cmloop):
    deck = cmloop.deck("header.spice", "opened.spice", 1, "cmloop_op.nodeset")
    lines = deck.splitlines()
    assert lines[0].startswith("cmloop: ") and ".param rng=1" in lines
    xdut = [line for line in lines if line.startswith("XDUT ")]
    assert xdut == ["XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd 0 "
                    "cmc1 co1 cmc2 co2 cmc3 co3 cmc4 co4 cmc5 co5 lectrimladder_open"]
    for k in NODES:
        assert f"VI{k} co{k} cmc{k} dc 0 ac 0" in lines and f"II{k} 0 co{k} dc 0 ac 0" in lines
        assert f"let tv = -v(cmc{k})/v(co{k})" in lines and f"let ti = i(VI{k})/(1 - i(VI{k}))" in lines
        assert f'echo "pm{k} = $&pm{k}"' in lines
    assert lines.count("let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)") == len(NODES)
    assert lines.count("ac dec 40 1e3 1e9") == 2 * len(NODES)
    assert ".include cmloop_op.nodeset" in lines and f".include {ROOT}/benches/nodeset.sp" not in lines
    assert [line for line in lines if line.startswith("VB")] == [
        "VB4 c4 0 {vdd}", "VB3 c3 0 0", "VB2 c2 0 0", "VB1 c1 0 0", "VB0 c0 0 0"]


def test_cmloop_operating_point_pass_writes_the_node_voltages(cmloop):
    lines = cmloop.deck("header.spice", "opened.spice", 0).splitlines()
    assert f".include {ROOT}/benches/nodeset.sp" in lines and "wrnodev cmloop_op.ic" in lines
    assert not [line for line in lines if line.startswith(("ac ", "alter "))]
    assert lines.index(".control") < lines.index("op") < lines.index("wrnodev cmloop_op.ic") < lines.index(".endc")


WRNODEV = """* Intermediate Transient Solution
* Circuit: cmloop: common-mode loop gain at code 16, range 0
* Recorded at simulation time: 0
.ic v(vdd) = 3.3
.ic v(xref.g) = 0.995812
.ic v(xdut.n1p) = 1.01904
.ic v(xdut.x12.#n) = -1.5e-05
"""


def test_cmloop_guess_is_every_node_voltage(cmloop):
    assert cmloop.nodeset(WRNODEV).splitlines() == [
        ".nodeset v(vdd) = 3.3", ".nodeset v(xref.g) = 0.995812", ".nodeset v(xdut.n1p) = 1.01904",
        ".nodeset v(xdut.x12.#n) = -1.5e-05"]


@pytest.mark.parametrize("text", [
    "",                                                          # nothing written
    "* Intermediate Transient Solution\n",                       # no node
    WRNODEV.replace("= 1.01904", "= 1.01x04"),                   # a garbled value
    WRNODEV.replace(".ic v(vdd) = 3.3", ".ic v(vdd) ="),          # a value missing
    WRNODEV + "i(vdd) = 1e-3\n",                                 # a line of another kind
])
def test_cmloop_refuses_a_garbled_guess(cmloop, text):
    with pytest.raises(RuntimeError):
        cmloop.nodeset(text)


def printed(margins):
    return "".join(f"pm{k} = {value}\n" for k, value in enumerate(margins, 1)) + f"pm_min_deg = {min(margins)}\n"


def test_cmloop_reads_each_margin_once(cmloop):
    got = cmloop.margins(printed([85.4, 85.1, 90.4, 83.7, 89.5]))
    assert got["pm4"] == 83.7 and got["pm_min_deg"] == 83.7


@pytest.mark.parametrize("text", [
    printed([85.4, 85.1, 90.4, 83.7, 89.5]).replace("pm3 = 90.4\n", ""),            # a node missing
    printed([85.4, 85.1, 90.4, 83.7, 89.5]) + "pm2 = 85.1\n",                        # a node twice
    printed([85.4, 85.1, float("nan"), 83.7, 89.5]),                                  # not finite
    printed([85.4, 85.1, 90.4, 83.7, 89.5]).replace("pm_min_deg = 83.7", "pm_min_deg = 85.1"),
    printed([85.4, 85.1, 90.4, 83.7, 89.5]) + "meas ac fu3 when tdb=0 fall=1 failed!\n",
])
def test_cmloop_refuses_a_wrong_or_missing_margin(cmloop, text):
    with pytest.raises(RuntimeError):
        cmloop.margins(text)
