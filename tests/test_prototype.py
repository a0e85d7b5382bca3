"""The synthesized ladder and its gm-C signal-flow graph against scipy's elliptic response."""

import numpy as np
import pytest
from scipy import signal

from lectrimladder.measure import edge_hz, last_peak_db, rel_db
from lectrimladder.prototype import (elliptic_prototype, ideal_response, ladder_response,
                                     node_caps, sfg_response)


@pytest.fixture(scope="module")
def el():
    return elliptic_prototype()


def test_ladder_equals_half_the_elliptic_response(el):
    w = np.logspace(-2, 1, 3001)
    z, p, k = signal.ellip(5, 0.5, 50.0, 1.0, analog=True, output="zpk")
    _, h = signal.freqs_zpk(z, p, k, w)
    hl = ladder_response(el, w)
    assert np.max(np.abs(hl - 0.5 * h) / np.abs(0.5 * h)) < 1e-6


def test_element_values_positive_and_tanks_on_the_zeros(el):
    assert set(el) == {"C1", "C2", "L2", "C3", "C4", "L4", "C5"}
    assert all(v > 0 for v in el.values())
    z, _, _ = signal.ellip(5, 0.5, 50.0, 1.0, analog=True, output="zpk")
    wz = np.sort(np.imag(z[np.imag(z) > 0]))
    tanks = np.sort([1 / np.sqrt(el["L2"] * el["C2"]), 1 / np.sqrt(el["L4"] * el["C4"])])
    assert np.allclose(tanks, wz, rtol=1e-9)


def test_ladder_dc_gain_is_half_and_edge_at_one_rad_per_s(el):
    assert ladder_response(el, [0.0])[0] == pytest.approx(0.5)
    assert abs(ladder_response(el, [1e-6])[0]) == pytest.approx(0.5, rel=1e-9)
    g_edge = 20 * np.log10(abs(ladder_response(el, [1.0])[0]) / 0.5)
    assert g_edge == pytest.approx(-0.5, abs=1e-6)


def test_a_perturbed_element_breaks_the_match(el):
    w = np.logspace(-2, 1, 301)
    bad = dict(el, C3=el["C3"] * 1.01)
    ref = ladder_response(el, w)
    assert np.max(np.abs(ladder_response(bad, w) - ref) / np.abs(ref)) > 1e-3


def test_only_fifth_order(el):
    with pytest.raises(ValueError):
        elliptic_prototype(order=7)


def test_node_caps_unit_and_values(el):
    caps = node_caps(25e-6, 1e6)
    unit = 25e-6 / (2 * np.pi * 1e6)
    assert unit == pytest.approx(3.98e-12, abs=0.005e-12)
    assert set(caps) == {"c1", "c2", "l2", "c3", "c4", "l4", "c5"}
    for key, g in el.items():
        assert caps[key.lower()] == pytest.approx(g * unit, rel=1e-12)


def test_sfg_equals_ideal_without_loss():
    gm = 25e-6
    f = np.logspace(4, 7, 2001)
    hs = sfg_response(node_caps(gm, 1e6), gm, f)
    hi = ideal_response(f, 1e6)
    assert np.max(np.abs(hs - hi) / np.abs(hi)) < 1e-6
    assert abs(ideal_response([0.0])[0]) == pytest.approx(0.5)


def test_ideal_response_scales_its_edge():
    f = np.logspace(4, 7, 2001)
    assert edge_hz(f, ideal_response(f, 0.93e6)) == pytest.approx(0.93e6, rel=1e-3)


def test_loss_sags_the_last_peak_faster_than_the_valley():
    """R7: equal loss at every node lowers the last passband peak about 3x the valley at 0.85."""
    gm = 25e-6
    caps = node_caps(gm)
    f = np.logspace(4, 7, 4001)
    valley = (f > 0.8e6) & (f < 0.9e6)
    g0 = rel_db(f, sfg_response(caps, gm, f))
    g1 = rel_db(f, sfg_response(caps, gm, f, go_s=0.004 * gm))
    peak_drop = last_peak_db(f, sfg_response(caps, gm, f)) - \
        last_peak_db(f, sfg_response(caps, gm, f, go_s=0.004 * gm))
    valley_drop = g0[valley].min() - g1[valley].min()
    assert peak_drop > 0.1
    assert 2.0 < peak_drop / valley_drop < 4.5


def test_heavy_loss_makes_the_edge_reading_jump():
    """R7: once the last peak sits under -0.5 dB the highest crossing moves to about 0.8 of the edge."""
    gm = 25e-6
    f = np.logspace(4, 7, 4001)
    h = sfg_response(node_caps(gm), gm, f, go_s=0.012 * gm)
    assert edge_hz(f, h) < 0.85e6
    assert last_peak_db(f, h) < -0.5


def test_bad_inputs_raise(el):
    with pytest.raises(ValueError):
        ladder_response({"C1": 1.0}, [1.0])
    with pytest.raises(ValueError):
        ladder_response(el, [np.nan])
    with pytest.raises(ValueError):
        node_caps(0.0)
    with pytest.raises(ValueError):
        sfg_response(node_caps(25e-6), 25e-6, [1e6], go_s=-1e-9)
