"""Node wiring of the drawn macro: the differential weighting, the leaves taken off, the balance."""

import os

import pytest

from lectrimladder import wiring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "wiring")
# tests/cases/README.md: each side's known wiring beyond the cells, fF
KNOWN = {"n1p": 177, "n1n": 174, "n2p": 144, "n2n": 146, "n3p": 177, "n3n": 176, "n4p": 144, "n4n": 146,
         "n5p": 144, "n5n": 146}


def case(name):
    return os.path.join(CASES, name)


def test_known_sides():
    extra = wiring.from_netlist(case("macro.spice"))
    for node, ff in KNOWN.items():
        assert extra[node] * 1e15 == pytest.approx(ff, abs=1e-6), node


def test_weights():
    # within a side nothing, the same node's other side twice, anything else once
    assert wiring.weight("n1p", "n1p") == 0
    assert wiring.weight("n1p", "n1n") == 2
    assert wiring.weight("n1p", "n3p") == 1
    assert wiring.weight("n1p", None) == 1


def test_node_extra_averages_the_sides():
    extra = wiring.from_netlist(case("macro.spice"))
    assert wiring.node_extra(extra, 1) * 1e15 == pytest.approx(175.5)


def test_balance_in_both_orders():
    extra = {f"n{k}{s}": 100e-15 for k in range(1, 6) for s in "pn"}
    extra["n3p"], extra["n4n"] = 102e-15, 101e-15
    balance = wiring.balance_pct(extra)
    assert balance[3] == pytest.approx(200 * 2 / 202)
    assert balance[4] == pytest.approx(200 * 1 / 201)
    assert max(balance, key=balance.get) == 3
    swapped = dict(extra, n3p=100e-15, n3n=102e-15)
    assert wiring.balance_pct(swapped)[3] == pytest.approx(balance[3])


def test_balance_refuses_a_side_without_wiring():
    extra = {f"n{k}{s}": 100e-15 for k in range(1, 6) for s in "pn"}
    extra["n2n"] = 0.0
    with pytest.raises(ValueError, match="node 2"):
        wiring.balance_pct(extra)


@pytest.mark.parametrize("name, message", [
    ("no_n3n.spice", "no wiring on n3n"),
    ("garbled.spice", "no value"),
    ("no_leaves.spice", "holds no ota, cmfb, buffer"),
    ("absent.spice", "cannot read"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(ValueError, match=message):
        wiring.from_netlist(case(name))


def test_ladder_header(tmp_path):
    header = "".join(f"* n{k}: c = 1 pF per side; beyond the cells {10 * k:.1f} fF: 1 fF (1 %); cap_cmim 1 pF\n"
                     for k in range(1, 6))
    path = tmp_path / "ladder.sp"
    path.write_text(header)
    found = wiring.from_ladder(str(path))
    assert found["n4n"] == pytest.approx(40e-15)
    path.write_text(header.split("* n5")[0])
    with pytest.raises(ValueError, match="of 4 nodes"):
        wiring.from_ladder(str(path))
