"""Cuts of a drawn cell: each lies whole inside both metals it joins (layout/kit.py, cuts_outside)."""

import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the layouts' Python: the klayout module and the kit's PCells (make layout-venv)
LAYOUT_PY = os.path.join(ROOT, "build", "venv-layout", "bin", "python")

# one cell of rectangles (layer, x0, y0, x1, y1) in um, each layer named as in layout/kit.py,
# written with gdstk and read back by cuts_outside; prints the cuts it finds as JSON
SCRIPT = r"""
import json, sys
sys.path.insert(0, %(layout)r)
import gdstk
import kit
library = gdstk.Library()
cell = library.new_cell("probe")
for name, x0, y0, x1, y1 in json.loads(%(shapes)r):
    layer, datatype = getattr(kit, name)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
library.write_gds(%(path)r)
print(json.dumps([[kit.NAMES[c], kit.NAMES[m], round(x, 3), round(y, 3)]
                  for c, m, x, y in kit.cuts_outside(%(path)r, "probe")]))
"""


def found(tmp_path, shapes):
    assert os.path.exists(LAYOUT_PY), "no layout venv: run make layout-venv"
    script = SCRIPT % {"layout": os.path.join(ROOT, "layout"), "shapes": json.dumps(shapes),
                       "path": str(tmp_path / "probe.gds")}
    run = subprocess.run([LAYOUT_PY, "-c", script], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout.splitlines()[-1])


def stack(metal5_x0, metal5_x1):
    """A Via4 and a TopVia1 at x = 0, y = 0, on a Metal5 bar from metal5_x0 to metal5_x1."""
    return [("METAL4", -0.2, -0.2, 0.2, 0.2), ("VIA4", -0.095, -0.095, 0.095, 0.095),
            ("METAL5", metal5_x0, -0.31, metal5_x1, 0.31), ("TOPVIA1", -0.21, -0.21, 0.21, 0.21),
            ("TOPMETAL1", -1.0, -1.0, 1.0, 1.0)]


def test_a_stack_enclosed_on_every_side_has_no_cut_outside(tmp_path):
    assert found(tmp_path, stack(-0.31, 0.31)) == []


def test_a_topvia1_past_the_end_of_its_metal5_is_found(tmp_path):
    # the slip of the stacks before the fix: Metal5 0.2 past the Via4 row, 0.01 short of the TopVia1
    assert found(tmp_path, stack(-0.2, 0.2)) == [["TopVia1", "Metal5", 0.0, 0.0]]


def test_a_cut_over_two_abutting_pieces_of_metal_is_inside(tmp_path):
    shapes = stack(-0.31, 0.0) + [("METAL5", 0.0, -0.31, 0.31, 0.31)]
    assert found(tmp_path, shapes) == []


def test_a_cut_with_no_metal_above_is_found(tmp_path):
    shapes = [s for s in stack(-0.31, 0.31) if s[0] != "TOPMETAL1"]
    assert found(tmp_path, shapes) == [["TopVia1", "TopMetal1", 0.0, 0.0]]
