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


def run_post(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/im3_post.py"), *args],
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


def test_im3_post_refuses_a_record_that_has_not_settled(tmp_path):
    """Products still growing through the record read about 1 dB apart a period and 10 us apart."""
    write_records(tmp_path, {0: 1e-4, 16: 1e-4, 31: 1e-4})
    t = np.linspace(0, 60e-6, 12001)
    growing = tones(t, 0.0) + 1e-3 * (t / 60e-6) * np.sin(2 * np.pi * 270e3 * t)
    np.savetxt(tmp_path / "im3_c16.txt", np.column_stack([t, growing]))
    p = run_post(tmp_path)
    assert p.returncode != 0 and "not settled" in p.stderr and "im3_dbc =" not in p.stdout


def test_im3_post_reads_the_last_period_of_a_settled_record(tmp_path):
    """A 60 us record: each code's figure and a settling reading near zero."""
    t = np.linspace(0, 60e-6, 12001)
    for code in (0, 16, 31):
        np.savetxt(tmp_path / f"im3_c{code}.txt", np.column_stack([t, tones(t, 1e-4)]))
    p = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    got = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in p.stdout.splitlines()}
    assert all(abs(got[f"im3_c{c}_dbc"] + 60.0) < 0.2 for c in (0, 16, 31))
    assert all(got[f"im3_c{c}_settle_db"] < 0.01 for c in (0, 16, 31))


def test_im3_post_at_range_1_reads_tones_at_half_the_frequencies(tmp_path):
    """Range 1: tones at 150 and 165 kHz, the product at 135 kHz, a 120 us record."""
    t = np.linspace(0, 120e-6, 12001)
    halved = tones(t / 2, 0.0) + 1e-3 * np.sin(2 * np.pi * 135e3 * t)
    for code in (0, 16, 31):
        np.savetxt(tmp_path / f"im3_c{code}.txt", np.column_stack([t, halved]))
    p = run_post(tmp_path, "--range", "1")
    assert p.returncode == 0, p.stderr
    got = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in p.stdout.splitlines()}
    assert abs(got["im3_dbc"] + 40.0) < 0.2
    # the range 0 reading of the same records finds no tones on its grid
    assert run_post(tmp_path).stdout != p.stdout


def test_im3_post_reads_only_the_codes_given(tmp_path):
    """--codes 16: the deck recorded code 16 alone, whose figure is the worst."""
    write_records(tmp_path, {16: 1e-4})
    p = run_post(tmp_path, "--codes", "16")
    assert p.returncode == 0, p.stderr
    assert "im3_c0_dbc" not in p.stdout and abs(float(p.stdout.split("im3_dbc = ")[1]) + 60.0) < 0.2
    assert run_post(tmp_path).returncode != 0
    assert run_post(tmp_path, "--codes", "17").returncode != 0


def test_trim_alters_the_code_pins_of_the_binary_code():
    assert trim.alter_code(0b01101) == ["alter vb4 dc=0", "alter vb3 dc=3.3", "alter vb2 dc=3.3",
                                        "alter vb1 dc=0", "alter vb0 dc=3.3"]


def probe_text(points=200, ref_hz=1e4, f_hz=1.02e6, gain=-0.75):
    return (f"probe_points = {points}\nprobe_ref_hz = {ref_hz:g}\nprobe_f_hz = {f_hz:g}\n"
            f"probe_gain_db = {gain}\n")


def test_trim_probe_reads_its_gain():
    assert trim.probe_gain(probe_text(gain=-0.75), 1.02e6, "probe") == -0.75
    assert trim.probe_gain(probe_text(gain=-27.5, f_hz=0.98e6), 0.98e6, "probe") == -27.5
    assert trim.probe_gain(probe_text(points=3, gain=-1.2, f_hz=1e6), 1e6, "probe") == -1.2


def test_trim_bracket_probes_sweep_on_a_grid_that_holds_the_row_ends():
    """The bracket's sweeps run 10 kHz to 2 MHz in 10 kHz steps; other probes take three points."""
    for f_hz, index in ((1.02e6, 101), (0.98e6, 97)):
        points, stop_hz, at = trim.probe_plan(f_hz)
        assert (points, stop_hz, at) == (200, 2e6, index)
        assert 10e3 + at * (stop_hz - 10e3) / (points - 1) == pytest.approx(f_hz, rel=1e-12)
    assert trim.probe_plan(1e6) == (3, 1e6, 2)
    assert trim.probe_plan(0.9923e6) == (3, 0.9923e6, 2)
    with pytest.raises(RuntimeError, match="points, not 200"):
        trim.probe_gain(probe_text(points=3), 1.02e6, "probe")


@pytest.mark.parametrize("text", [
    probe_text(f_hz=0.98e6),                      # another frequency than asked
    probe_text(ref_hz=1e5),                       # another reference
    probe_text(points=2),                         # a short sweep
    probe_text().replace("probe_gain_db = -0.75\n", ""),      # no gain
    probe_text() + "probe_gain_db = -0.70\n",                 # two gains
    probe_text().replace("-0.75", "nan"),                     # not finite
    probe_text().replace("-0.75", "-0.7x"),                   # garbled
])
def test_trim_probe_fails_on_a_wrong_or_garbled_reply(text):
    with pytest.raises(RuntimeError):
        trim.probe_gain(text, 1.02e6, "probe")


def test_trim_operating_point_check_holds_the_common_modes():
    trim.check_op("op_cm_error_sum_v = 0.002\n", "op")
    with pytest.raises(RuntimeError, match="off vcm"):
        trim.check_op("op_cm_error_sum_v = 1.2\n", "op")
    with pytest.raises(RuntimeError):
        trim.check_op("", "op")


def small_session(tmp_path, monkeypatch):
    """A Session on a divider in place of the macro."""
    monkeypatch.setattr(trim, "SESSION_DECK", "divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.end\n")
    return trim.Session(str(tmp_path), "header.spice", "")


def test_trim_session_answers_each_batch(tmp_path, monkeypatch):
    session = small_session(tmp_path, monkeypatch)
    try:
        first = session.send(["op", "let vb = v(b)", 'echo "vb = $&vb"'], "op")
        session.send(["alter R2 3k"], "alter")
        second = session.send(["op", "let vb = v(b)", 'echo "vb = $&vb"'], "op")
    finally:
        session.close()
    assert abs(trim.printed(first, "vb", "op") - 1.0) < 1e-6
    assert abs(trim.printed(second, "vb", "op") - 1.5) < 1e-6


def test_trim_session_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    session = small_session(tmp_path, monkeypatch)
    try:
        with pytest.raises(RuntimeError, match="failed during"):
            session.send(["nosuchcommand"], "a bad command")
    finally:
        session.close()


def test_trim_session_fails_when_ngspice_ends(tmp_path, monkeypatch):
    session = small_session(tmp_path, monkeypatch)
    try:
        with pytest.raises(RuntimeError, match="ended"):
            session.send(["quit"], "a quit")
    finally:
        session.close()
