"""tools/gen_ladder.py: the ladder's caps as drawn (design review R25)."""
import os
import re
import sys
from collections import defaultdict

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)
import gen_ladder as gl  # noqa: E402
from lectrimladder.prototype import node_caps  # noqa: E402

LADDER = os.path.join(ROOT, "top", "ladder.sp")


def read_ladder():
    """Per plate net: the sides of its cap_cmim squares; header figures per node."""
    squares = defaultdict(list)
    bottoms = defaultdict(set)
    header = {}
    with open(LADDER) as f:
        text = f.read()
    for m in re.finditer(r"^XC(\S+)_\d+ (\S+) (\S+) cap_cmim w=([\d.]+)u l=([\d.]+)u$", text, re.M):
        assert m.group(4) == m.group(5), m.group(0)
        squares[m.group(2)].append(float(m.group(4)))
        bottoms[m.group(2)].add(m.group(3))
    for m in re.finditer(r"^\* n(\d): \S+ = ([\d.]+) pF per side; .*: ([\d.]+) fF \([\d.]+ %\); cap_cmim ([\d.]+) pF$",
                         text, re.M):
        header[int(m.group(1))] = (float(m.group(2)) * 1e-12, float(m.group(3)) * 1e-15, float(m.group(4)) * 1e-12)
    gm = float(re.search(r"^\* Gm = ([\d.]+) uS", text, re.M).group(1)) * 1e-6
    return squares, bottoms, header, gm, text


@pytest.mark.parametrize("c", [0.05e-12, 0.6e-12, 0.61e-12, 1.2e-12, 3.0999e-12, 5.6879e-12, 7.7721e-12])
def test_units_draw_the_cap(c):
    sides = gl.cmim_units(c)
    rest = [a for a in sides if a != gl.UNIT_UM]
    assert len(rest) <= 1
    assert all(gl.MIN_SIDE_UM <= a < gl.UNIT_UM for a in rest)
    assert all(abs(a / gl.GRID_UM - round(a / gl.GRID_UM)) < 1e-6 for a in rest)
    assert abs(sum(gl.cmim_cap(a) for a in sides) - c) <= gl.cmim_resolution()


def test_a_rest_under_the_smallest_square_is_left_out():
    c = 2 * gl.cmim_cap(gl.UNIT_UM) + 0.5 * gl.cmim_cap(gl.MIN_SIDE_UM)
    assert gl.cmim_units(c) == [gl.UNIT_UM, gl.UNIT_UM]


def test_every_node_matches_its_prototype_within_a_unit():
    squares, _, header, gm, _ = read_ladder()
    assert sorted(header) == [1, 2, 3, 4, 5]
    proto = node_caps(gm, gl.F_DESIGN)
    res = gl.cmim_resolution()
    printed = 0.05e-15 + 0.05e-15          # the header's rounding of pF and fF
    for k, (target, par, mim) in header.items():
        # the header's target is the prototype's g_k Gm/omega_p (Gm printed to 0.01 uS)
        assert abs(target / proto[gl.GROUNDED[k]] - 1) < 0.01e-6 / gm
        for s in "pn":
            drawn = sum(gl.cmim_cap(a) for a in squares[f"m{k}{s}"])
            assert abs(drawn - mim) <= res + printed, (k, s)
            assert abs(drawn + par - target) <= res + 2 * printed, (k, s)
        assert squares[f"m{k}p"] == squares[f"m{k}n"]
    for name, _, _ in gl.FLOATING:
        for s in "pn":
            drawn = sum(gl.cmim_cap(a) for a in squares[f"m{name}{s}"])
            assert abs(drawn / proto[name] - 1) <= res / proto[name] + 0.01e-6 / gm, (name, s)


def test_each_node_is_units_and_at_most_one_smaller_square():
    squares, _, _, _, _ = read_ladder()
    assert len(squares) == 2 * (5 + len(gl.FLOATING))
    for net, sides in squares.items():
        assert sides.count(gl.UNIT_UM) >= 1, net
        assert len([a for a in sides if a != gl.UNIT_UM]) <= 1, net


def test_floating_pairs_keep_their_orientation():
    # C2's bottom plate on n3, C4's on n5; each top plate through its lead from n1 and n3
    _, bottoms, _, _, text = read_ladder()
    for name, i, j in gl.FLOATING:
        for s in "pn":
            assert bottoms[f"m{name}{s}"] == {f"n{j}{s}"}
            assert re.search(rf"^XS{name}{s} n{i}{s} l{name}{s} ", text, re.M)
    assert [(n, j) for n, _, j in gl.FLOATING] == [("c2", 3), ("c4", 5)]
    for k in range(1, 6):
        for s in "pn":
            assert bottoms[f"m{k}{s}"] == {"vss"}
