"""Tests of the benches' own Python: what the trim bench includes, and the im3
post's handling of a missing or garbled record."""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


trim = load("trim_bench", "benches/trim.py")


def test_trim_includes_the_other_cells_but_not_the_given_one(tmp_path):
    net = tmp_path / "ota.spice"
    net.write_text("* extracted ota\n.subckt ota a b\nR1 a b 1k\n.ends ota\n")
    lines = trim.other_cells(str(net)).splitlines()
    assert lines[0] == f".include {net}"
    included = sorted(os.path.basename(l.split()[1]) for l in lines[1:])
    assert "ota.sp" not in included
    assert included == ["bias.sp", "buffer.sp", "cmfb.sp", "dac.sp"]


def test_trim_refuses_a_netlist_with_no_subcircuit(tmp_path):
    net = tmp_path / "empty.spice"
    net.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        trim.other_cells(str(net))


def test_trim_code_pins_follow_the_binary_code():
    words = trim.code_params(0b10110).split()
    assert words[0] == ".param"
    levels = dict(w.split("=") for w in words[1:])
    assert levels == {"b0": "0", "b1": "1", "b2": "1", "b3": "0", "b4": "1"}


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/im3_post.py")],
                          env=env, capture_output=True, text=True)


def test_im3_post_fails_on_a_missing_record(tmp_path):
    p = run_post(tmp_path)
    assert p.returncode != 0 and "im3_post" in p.stderr


def test_im3_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "im3.txt").write_text("0 1e-3\n1e-6 zz\n")
    p = run_post(tmp_path)
    assert p.returncode != 0 and "im3_dbc" not in p.stdout


def test_im3_post_reads_a_known_record(tmp_path):
    t = np.linspace(0, 100e-6, 20001)
    v = (0.1 * np.sin(2 * np.pi * 300e3 * t) + 0.1 * np.sin(2 * np.pi * 330e3 * t)
         + 1e-3 * np.sin(2 * np.pi * 270e3 * t))
    np.savetxt(tmp_path / "im3.txt", np.column_stack([t, v]))
    p = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    value = float(p.stdout.split("=")[1])
    assert abs(value - (-40.0)) < 0.2
