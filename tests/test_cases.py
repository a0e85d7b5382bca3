"""Known-answer tests on the committed case files."""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from lectrimladder.measure import edge_hz, im3_dbc, read_ac, read_columns, ripple_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_the_generator_writes_the_committed_cases():
    spec = importlib.util.spec_from_file_location("make_cases", case("make_cases.py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name, text in generator.cases().items():
        with open(case(name)) as f:
            assert f.read() == text, f"tests/cases/{name} differs from what make_cases.py writes"


@pytest.mark.parametrize("name,edge", [("ideal_edge_1p000mhz.ac", 1.000e6), ("ideal_edge_0p950mhz.ac", 0.950e6)])
def test_edge_of_the_ideal_cases(name, edge):
    f, h = read_ac(case(name))
    assert edge_hz(f, h) == pytest.approx(edge, rel=1e-3)
    assert 0.45 < ripple_db(f, h) < 0.51


def test_a_garbled_case_is_refused():
    with pytest.raises(ValueError, match="301"):
        read_ac(case("garbled_line_301.ac"))


def test_im3_of_the_two_tone_case():
    d = read_columns(case("two_tone_im3_m50dbc.txt"), 2)
    assert im3_dbc(d[:, 0], d[:, 1]) == pytest.approx(-50.0, abs=0.05)


def test_a_short_two_tone_case_is_refused():
    d = read_columns(case("two_tone_short.txt"), 2)
    with pytest.raises(ValueError, match="shorter"):
        im3_dbc(d[:, 0], d[:, 1])


def test_im3_post_reads_the_two_tone_case_at_each_code(tmp_path):
    for code in (0, 16, 31):
        shutil.copy(case("two_tone_im3_m50dbc.txt"), tmp_path / f"im3_c{code}.txt")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "im3_post.py")],
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "im3_dbc = -50.00" in p.stdout
