"""Known-answer tests of the trim search (design review R2)."""

import numpy as np
import pytest
from scipy import optimize, signal

from lectrimladder.measure import gain_at_db
from lectrimladder.prototype import ideal_response
from lectrimladder.trim import TrimError, trim_search

F = np.logspace(4, 7, 1201)          # one probe sweep: 10 kHz .. 10 MHz, 400 points a decade
TARGET = 1e6


def dac(untrimmed_hz):
    """Edge against code for the 0.7 .. 1.3 DAC: 0.7 + 0.6 code/31 of the untrimmed edge."""
    return lambda code: untrimmed_hz * (0.7 + 0.6 * code / 31)


def probe_of(edge_of_code, calls=None):
    def probe(code):
        if calls is not None:
            calls.append(code)
        return F, ideal_response(F, edge_of_code(code))
    return probe


def nearest(edge_of_code, lo=0, hi=31):
    codes = np.arange(lo, hi + 1)
    return int(codes[np.argmin([abs(edge_of_code(c) - TARGET) for c in codes])])


def check(result, edge_of_code):
    code = nearest(edge_of_code)
    assert result["code"] == code
    assert result["edge_hz"] == pytest.approx(edge_of_code(code), rel=1e-3)
    h = ideal_response(F, edge_of_code(code))
    assert result["gain_1mhz_db"] == pytest.approx(gain_at_db(F, h, TARGET), abs=1e-9)
    assert result["n_probes"] == len(result["probes"]) <= 7
    codes = [c for c, _ in result["probes"]]
    assert codes[:2] == [0, 31]
    assert len(set(codes)) == len(codes)
    for c, e in result["probes"]:
        assert e == pytest.approx(edge_of_code(c), rel=1e-3)


@pytest.mark.parametrize("untrimmed", [0.83e6, 0.95e6, 1.05e6, 1.23e6])
def test_trims_from_below_and_from_above(untrimmed):
    """Slow (edge below target at mid code) climbs; fast (above) descends."""
    edge = dac(untrimmed)
    result = trim_search(probe_of(edge))
    check(result, edge)
    assert abs(result["edge_hz"] - TARGET) < 0.6 * 0.6 / 31 * untrimmed     # within about half an LSB
    if untrimmed < 0.9e6:
        assert result["code"] > 16
    if untrimmed > 1.1e6:
        assert result["code"] < 16


def valley_near_edge():
    """The upper passband valley of the ideal, as a fraction of the edge (about 0.85)."""
    z, p, k = signal.ellip(5, 0.5, 50.0, 1.0, analog=True, output="zpk")
    mag = lambda w: abs(signal.freqs_zpk(z, p, k, [w])[1][0])
    return optimize.minimize_scalar(mag, bounds=(0.7, 0.95), method="bounded",
                                    options={"xatol": 1e-10}).x


@pytest.mark.parametrize("trap_code", [15, 16])
def test_ripple_valley_at_1mhz_does_not_mislead(trap_code):
    """1 MHz sits exactly on a -0.5 dB valley at the start code, yet the edge there is ~18 % high."""
    v = valley_near_edge()
    untrimmed = TARGET / v / (0.7 + 0.6 * trap_code / 31)
    edge = dac(untrimmed)
    h = ideal_response(F, edge(trap_code))
    assert gain_at_db(F, h, TARGET) == pytest.approx(-0.5, abs=0.01)   # the trap is set
    assert edge(trap_code) > 1.15 * TARGET
    result = trim_search(probe_of(edge))
    check(result, edge)
    assert result["code"] <= trap_code - 5


@pytest.mark.parametrize("x,expected", [(12.3, 12), (12.7, 13)])
def test_rounds_to_the_nearer_neighbour(x, expected):
    """1.9 % a code; target 0.3 LSB above code 12 -> 12, 0.7 LSB above -> 13."""
    edge = lambda code: TARGET * (1 + 0.019 * (code - x))
    result = trim_search(probe_of(edge))
    assert result["code"] == expected
    check(result, edge)


@pytest.mark.parametrize("untrimmed", [0.6e6, 1.6e6])
def test_no_bracket_fails_loudly(untrimmed):
    calls = []
    with pytest.raises(TrimError, match="bracket"):
        trim_search(probe_of(dac(untrimmed), calls))
    assert calls == [0, 31]


def test_edge_falling_with_code_fails():
    edge = lambda code: TARGET * (1.3 - 0.6 * code / 31)
    with pytest.raises(TrimError, match="falls"):
        trim_search(probe_of(edge))


def test_probe_without_an_edge_fails():
    flat = lambda code: (F, np.full(F.shape, 0.5 + 0j))
    with pytest.raises(TrimError, match="code 0"):
        trim_search(flat)


def test_custom_range_and_bad_range():
    edge = dac(0.97e6)                     # target at code 17.1
    result = trim_search(probe_of(edge), lo=4, hi=27)
    assert [c for c, _ in result["probes"]][:2] == [4, 27]
    assert result["code"] == nearest(edge, 4, 27)
    with pytest.raises(ValueError):
        trim_search(probe_of(edge), lo=31, hi=0)
