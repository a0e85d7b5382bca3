"""Benches' own Python: trim code pins, im3 post."""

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


def tones(t, im3):
    return (0.1 * np.sin(2 * np.pi * 300e3 * t) + 0.1 * np.sin(2 * np.pi * 330e3 * t)
            + im3 * np.sin(2 * np.pi * 270e3 * t))


def write_records(folder, levels):
    t = np.linspace(0, 100e-6, 20001)
    for code, im3 in levels.items():
        np.savetxt(folder / f"im3_c{code}.txt", np.column_stack([t, tones(t, im3)]))


def test_im3_post_fails_on_a_garbled_record(tmp_path):
    write_records(tmp_path, {16: 1e-4, 31: 1e-4})
    (tmp_path / "im3_c0.txt").write_text("0 1e-3\n1e-6 zz\n")
    p = run_post(tmp_path)
    assert p.returncode != 0 and "im3_dbc =" not in p.stdout


def test_im3_post_fails_when_one_code_is_missing(tmp_path):
    write_records(tmp_path, {0: 1e-4, 16: 1e-4})
    p = run_post(tmp_path)
    assert p.returncode != 0 and "im3_dbc =" not in p.stdout


def test_im3_post_prints_each_code_and_the_worst(tmp_path):
    write_records(tmp_path, {0: 1e-3, 16: 1e-4, 31: 1e-5})
    p = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    got = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in p.stdout.splitlines()}
    assert abs(got["im3_c0_dbc"] - (-40.0)) < 0.2
    assert abs(got["im3_c16_dbc"] - (-60.0)) < 0.2
    assert abs(got["im3_c31_dbc"] - (-80.0)) < 0.5
    assert got["im3_dbc"] == got["im3_c0_dbc"]


def test_trim_search_is_shared_by_the_points_of_one_corner(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return {"code": 13, "probes": [[0, 0.8e6], [31, 1.3e6]], "edge_untrimmed": 1.05e6}

    net = tmp_path / "cells.spice"
    net.write_text(".subckt ota a b\n.ends\n")
    results = []
    for point, (temp, vdd) in enumerate([(-40, 2.7), (105, 3.6)]):
        run = tmp_path / f"tt_{point}"
        run.mkdir()
        header = run / "header.spice"
        header.write_text(f"* tt temp={temp}\n.lib models mos_tt\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
        results.append(trim.shared_search(str(run), str(header), str(net), search))
    assert calls == [1] and results[0] == results[1]


def test_trim_search_is_not_shared_across_seeds(tmp_path):
    calls = []

    def search():
        calls.append(1)
        return {"code": len(calls), "probes": [], "edge_untrimmed": 1e6}

    net = tmp_path / "cells.spice"
    net.write_text(".subckt ota a b\n.ends\n")
    for seed in (1, 2):
        run = tmp_path / f"tt_sample_{seed}"
        run.mkdir()
        header = run / "header.spice"
        header.write_text(f"* tt sample {seed}\n.lib models mos_tt_mismatch\n.option seed={seed}\n.temp 27\n.param vdd=3.3\n")
        trim.shared_search(str(run), str(header), str(net), search)
    assert calls == [1, 1]


def search_files(root):
    """A stand-in project root with every file that the search's key reads."""
    for rel in ("top/ladder.sp", "top/core.sp", "benches/fixture.sp", "benches/nodeset.sp",
                "benches/trim.py", "lectrimladder/trim.py", "lectrimladder/measure.py",
                "lectrimladder/modelrun.py"):
        path = root / rel
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {rel}\n")


def test_trim_search_key_follows_the_ladder(tmp_path, monkeypatch):
    root = tmp_path / "root"
    search_files(root)
    monkeypatch.setattr(trim, "ROOT", str(root))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models mos_tt\n.temp 27\n.param vdd=3.3\n")
    net = tmp_path / "cells.spice"
    net.write_text(".subckt ota a b\n.ends\n")
    before = trim.search_key(str(header), str(net))
    (root / "top/ladder.sp").write_text("* ladder with other caps\n")
    assert trim.search_key(str(header), str(net)) != before


def test_trim_search_key_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    net = tmp_path / "cells.spice"
    net.write_text("\n")
    with pytest.raises(RuntimeError, match="no file matches"):
        trim.search_key(str(header), str(net))


def test_a_failed_trim_search_is_shared_as_a_failure(tmp_path):
    calls = []

    def search():
        calls.append(1)
        raise trim.TrimError("codes 0..31 do not bracket")

    net = tmp_path / "cells.spice"
    net.write_text(".subckt ota a b\n.ends\n")
    for point in range(2):
        run = tmp_path / f"slow_{point}"
        run.mkdir()
        header = run / "header.spice"
        header.write_text(f"* slow\n.lib models mos_ss\n.temp {point}\n.param vdd=3.3\n")
        with pytest.raises(trim.TrimError, match="bracket"):
            trim.shared_search(str(run), str(header), str(net), search)
    assert calls == [1]
