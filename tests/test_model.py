"""Fit of the ota's Verilog-A model, the model itself, and the model bench."""

import os
import subprocess
import sys

import numpy as np
import pytest

from lectrimladder import measure, model, modelrun, wiring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spicerun  # noqa: E402

GM, G3, G5 = 25.4e-6, -10.1e-6, -54e-6
GO = 6.2e-9
TAU = 1.37e-9
KNOWN = {"gm": GM, "g3": G3, "tau": TAU, "go": GO, "cout": 30.3e-15, "cin": 23.5e-15}


def close(got, want, rel):
    return abs(got - want) <= rel * abs(want)


def input_sweep(v_max=0.3, step=0.01):
    v = np.round(np.arange(-v_max, v_max + step / 2, step), 9)
    return v, GM * v + G3 * v ** 3 + G5 * v ** 5


def ac_grid():
    return np.logspace(5, np.log10(4e6), 27)


# Gm and g3

def test_gm_and_g3_are_recovered():
    p = model.fit_gm(*input_sweep())
    print(f"fit: gm {p['gm']:.6g}, g3 {p['g3']:.6g}, g5 {p['g5']:.6g}")
    assert close(p["gm"], GM, 1e-9)
    assert close(p["g3"], G3, 1e-6)
    assert close(p["g5"], G5, 1e-6)


def test_gm_fit_ignores_points_past_its_range():
    v, i = input_sweep()
    i = np.where(np.abs(v) > model.GM_FIT_RANGE_V + 1e-9, 0.0, i)
    assert close(model.fit_gm(v, i)["gm"], GM, 1e-9)


def test_gm_keeps_its_sign():
    v, i = input_sweep()
    assert close(model.fit_gm(v, -i)["gm"], -GM, 1e-9)


def test_gm_fit_refuses_a_sweep_short_of_its_range():
    v, i = input_sweep(v_max=0.1)
    with pytest.raises(ValueError, match="does not cover"):
        model.fit_gm(v, i)


def test_gm_fit_refuses_a_one_sided_sweep():
    v, i = input_sweep()
    keep = v >= 0
    with pytest.raises(ValueError):
        model.fit_gm(v[keep], i[keep])


def test_gm_fit_refuses_a_curve_of_another_form():
    v, _ = input_sweep()
    with pytest.raises(ValueError, match="residual"):
        model.fit_gm(v, GM * v + 1e-6 * np.cos(40 * v))


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "unsorted", "text", "2d", "zero"])
def test_gm_fit_refuses_garbled_input(case):
    v, i = input_sweep()
    if case == "nan":
        i[5] = np.nan
    elif case == "short":
        v, i = np.array([-0.2, 0.0, 0.2]), np.array([-5e-6, 0.0, 5e-6])
    elif case == "lengths":
        i = i[:-1]
    elif case == "unsorted":
        v, i = v[::-1], i[::-1]
    elif case == "text":
        i = ["x"] * v.size
    elif case == "2d":
        v, i = np.vstack([v, v]), np.vstack([i, i])
    elif case == "zero":
        i = np.zeros_like(v)
    with pytest.raises(ValueError):
        model.fit_gm(v, i)


# go

def test_go_per_side_is_recovered():
    vod = np.round(np.arange(-0.2, 0.2001, 0.01), 9)
    # each side sinks go times its own swing, vod/2
    out_p = -GO * vod / 2 + 1e-18 * vod ** 3
    out_n = GO * vod / 2 - 1e-18 * vod ** 3
    go = model.fit_go(vod, out_p - out_n)
    print(f"fit: go {go:.6g}")
    assert close(go, GO, 1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "one_sided"])
def test_go_fit_refuses_garbled_input(case):
    vod = np.round(np.arange(-0.2, 0.2001, 0.01), 9)
    iod = -GO * vod
    if case == "nan":
        iod[3] = np.inf
    elif case == "short":
        vod, iod = vod[:4], iod[:4]
    elif case == "one_sided":
        vod, iod = vod[vod > 0], iod[vod > 0]
    with pytest.raises(ValueError):
        model.fit_go(vod, iod)


# capacitance and lag

def test_capacitance_is_recovered_beside_a_conductance():
    f = ac_grid()
    c = model.fit_capacitance(f, 1e-9 + 2j * np.pi * f * 23.5e-15)
    print(f"fit: c {c:.6g}")
    assert close(c, 23.5e-15, 1e-9)


def test_capacitance_fit_stops_at_f_max():
    f = ac_grid()
    w = 2 * np.pi * f
    y = 1j * w * 7e-15 * np.where(f > 1.01e6, 3.0, 1.0)
    assert close(model.fit_capacitance(f, y, f_max=1e6), 7e-15, 1e-9)
    with pytest.raises(ValueError, match="residual"):
        model.fit_capacitance(f, y)


@pytest.mark.parametrize("case", ["nan", "short", "zero_f", "unsorted", "lengths", "text", "inductive"])
def test_capacitance_fit_refuses_garbled_input(case):
    f = ac_grid()
    y = 2j * np.pi * f * 30e-15
    if case == "nan":
        y[2] = np.nan
    elif case == "short":
        f, y = f[:3], y[:3]
    elif case == "zero_f":
        f = f - f[0]
    elif case == "unsorted":
        f = f[::-1]
    elif case == "lengths":
        y = y[1:]
    elif case == "text":
        y = np.array(["1+2j"] * f.size, dtype=object)
        y[0] = "nan?"
    elif case == "inductive":
        y = 1 / (2j * np.pi * f * 1e-3)
    with pytest.raises(ValueError):
        model.fit_capacitance(f, y)


def test_lag_is_recovered():
    f = ac_grid()
    p = model.fit_lag(f, GM / (1 + 2j * np.pi * f * TAU))
    print(f"fit: gm0 {p['gm0']:.6g}, tau {p['tau']:.6g}")
    assert close(p["gm0"], GM, 1e-9)
    assert close(p["tau"], TAU, 1e-9)


def test_a_lead_reads_as_a_negative_lag():
    f = ac_grid()
    assert close(model.fit_lag(f, GM * (1 + 2j * np.pi * f * TAU))["tau"], -TAU, 0.01)


@pytest.mark.parametrize("case", ["nan", "short", "zero_gm", "negative_f", "second_pole_in_band"])
def test_lag_fit_refuses_garbled_input(case):
    f = ac_grid()
    gm = GM / (1 + 2j * np.pi * f * TAU)
    if case == "nan":
        gm[4] = complex(np.nan, 0)
    elif case == "short":
        f, gm = f[:2], gm[:2]
    elif case == "zero_gm":
        gm[0] = 0
    elif case == "negative_f":
        f = f - 2e5
    elif case == "second_pole_in_band":
        gm = gm / (1 + 2j * np.pi * f / (2 * np.pi * 1e6))
    with pytest.raises(ValueError):
        model.fit_lag(f, gm)


def test_model_card_lists_every_parameter():
    card = model.model_card("ota_fit", KNOWN)
    words = card.split()
    assert words[:3] == [".model", "ota_fit", "ota_gmc"]
    got = {k: float(v) for k, v in (w.split("=") for w in words[3:])}
    assert got.keys() == set(model.PARAMETERS)
    for k, v in KNOWN.items():
        assert close(got[k], v, 1e-6)


@pytest.mark.parametrize("case", ["missing", "nan"])
def test_model_card_refuses_a_bad_parameter(case):
    p = dict(KNOWN)
    if case == "missing":
        del p["tau"]
    else:
        p["go"] = float("nan")
    with pytest.raises(ValueError):
        model.model_card("ota_fit", p)


def test_code_pins():
    assert modelrun.code_params(16) == ".param b4=1 b3=0 b2=0 b1=0 b0=0"
    assert modelrun.code_params(0b01011) == ".param b4=0 b3=1 b2=0 b1=1 b0=1"
    for bad in (-1, 32, 1.5):
        with pytest.raises(ValueError):
            modelrun.code_params(bad)


# the Verilog-A model in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    out = folder / "ota_gmc.osdi"
    p = subprocess.run(["openvaf", os.path.join(ROOT, "model", "ota_gmc.va"), "-o", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    return str(out)


# stand-ins for the cells: the model ota with known parameters, and loads of known capacitance
STAND_INS = """* stand-ins of known value
.model ota_known ota_gmc {card}
.subckt ota inp inn outp outn cmc nb pc2 nc2 ncas pcas vdd vss
NOTA inp inn outp outn vss ota_known
RC cmc vss 1meg
.ends ota
.subckt bias iref nb iu ncas pcas pb vcm vsu rng vdd vss
VCM vcm vss 1.4
RI iref vss 100k
RN nb vss 1meg
RU iu vss 1meg
RA ncas vss 1meg
RP pcas vss 1meg
RB pb vss 1meg
RS vsu vss 1meg
.ends bias
.subckt dac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss
RP pc2 vss 1meg
RN nc2 vss 1meg
.ends dac
.subckt cmfb np nn vcm cmc pc2 vsu vdd vss
CP np vss 49f
CN nn vss 49f
GP np vss np vss 1n
GN nn vss nn vss 1n
RC cmc vss 1meg
.ends cmfb
.subckt buffer inp inn outp outn pb vdd vss
CP inp vss 7.5f
CN inn vss 7.5f
RP outp vss 10k
RN outn vss 10k
.ends buffer
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus {{1.5e-3*w*l}}
.ends cap_cmim
"""


# the block deck's host reference is the kit's MOS
HEADER = f".lib {spicerun.MODELS}/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n"


def test_the_fit_recovers_the_verilog_a_model(tmp_path, osdi):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    card = " ".join(model.model_card("x", KNOWN).split()[3:])
    (tmp_path / "cells.sp").write_text(STAND_INS.format(card=card))
    spicerun.write_spiceinit(str(tmp_path), model=osdi)
    p = modelrun.ota_params(str(tmp_path), str(header), f".include {tmp_path / 'cells.sp'}", 16)
    print("fit: " + ", ".join(f"{k} {v:.6g}" for k, v in p.items()))
    for k, v in KNOWN.items():
        assert close(p[k], v, 1e-3), k
    assert close(p["ccm"], 49e-15, 1e-3)
    assert close(p["cbuf"], 7.5e-15, 1e-3)


def test_a_failed_block_run_fails(tmp_path, osdi):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    card = " ".join(model.model_card("x", KNOWN).split()[3:])
    # no buffer among the cells
    cells = STAND_INS.format(card=card).split(".subckt buffer")[0] + STAND_INS.split(".ends buffer")[1]
    (tmp_path / "cells.sp").write_text(cells)
    spicerun.write_spiceinit(str(tmp_path), model=osdi)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        modelrun.ota_params(str(tmp_path), str(header), f".include {tmp_path / 'cells.sp'}", 16)


def test_model_ladder_holds_the_design_edge(tmp_path, osdi):
    # The figures that tools/gen_ladder.py sized top/ladder.sp from (tt, code
    # 16): on them the model's edge is the design edge, 1.047 MHz.
    p = {"gm": 25.13e-6, "g3": 0.0, "tau": np.tan(np.radians(0.40)) / (2 * np.pi * 1e6), "go": 6.18e-9,
         "cin": 23.5e-15, "cout": 42.1e-15, "ccm": 53.6e-15, "cbuf": 6.0e-15, "wiring": wiring.from_ladder()}
    header = tmp_path / "header.sp"
    header.write_text(spicerun.header("tt", 3.3, 27, 1, False, extracted=False, cells=False))
    spicerun.write_spiceinit(str(tmp_path), model=osdi)
    f, h = modelrun.model_sweep(str(tmp_path), str(header), p)
    edge = measure.edge_hz(f, h)
    print(f"model ladder: edge {edge / 1e6:.4f} MHz, DC gain {20 * np.log10(abs(h[0])):.2f} dB")
    assert abs(edge / 1.047e6 - 1) < 0.01
    # equal terminations: -6 dB at DC
    assert abs(20 * np.log10(abs(h[0])) + 6.02) < 0.1

    # Gm halved halves the edge
    f, h = modelrun.model_sweep(str(tmp_path), str(header), dict(p, gm=p["gm"] / 2), tag="half")
    assert abs(measure.edge_hz(f, h) / edge - 0.5) < 0.02


def test_model_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "SIGNOFF_HEADER" in p.stderr
    assert "edge_error_pct" not in p.stdout


def test_a_run_that_writes_no_record_fails(tmp_path):
    deck = "no record\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="wrote no"):
        modelrun.run_deck(str(tmp_path), "empty", deck, outputs=["empty.txt"])
