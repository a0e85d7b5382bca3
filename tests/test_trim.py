"""Known-answer tests of the production trim at both cutoff ranges (design review R9, R10, R11)."""

import functools
import importlib.util
import math
import os

import numpy as np
import pytest
from scipy import optimize, signal

from lectrimladder import prototype
from lectrimladder.measure import last_peak_db, ripple_db
from lectrimladder.prototype import ideal_response
from lectrimladder.trim import (CURVATURE, ROW_HIGH_HZ, ROW_LOW_HZ, SENSITIVITY, TARGET_HZ, TARGETS_HZ, TrimError,
                                predicted_start, row_ends, trim_search, walk_hz)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 1e6
# f0 of range 0 and range 1
F0S = (1.00e6, 0.500e6)
REF = 10e3
SWEEP = np.logspace(4, 7, 12001)
ZEROS, POLES, GAIN = signal.ellip(prototype.ORDER, prototype.RP_DB, prototype.RS_DB, 1.0,
                                  analog=True, output="zpk")
LAST_PEAK_DB = {"ideal": 0.0, "peaked": 0.45, "drooped": -0.3}
KINDS = tuple(LAST_PEAK_DB)


@pytest.fixture(params=F0S, ids=["f0=1MHz", "f0=0.5MHz"])
def f0(request):
    return request.param


def current(code):
    """I_C2 of the dac: 36 fixed and code switched unit fingers over 52."""
    return (36 + code) / 52


def step(code):
    """Edge at code + 1 over the edge at code."""
    return (current(code + 1) / current(code)) ** SENSITIVITY


def dissipated(f_hz, scale_hz, d):
    """Uniform dissipation d, s normalized to scale_hz: H_d(s) = H(s + d), so d > 0 droops and d < 0 peaks."""
    s = 1j * np.asarray(f_hz, dtype=float) / scale_hz + d
    return GAIN * np.prod(s[..., None] - ZEROS, axis=-1) / np.prod(s[..., None] - POLES, axis=-1)


@functools.lru_cache(maxsize=None)
def dissipation(kind):
    """d that sets the last passband peak to LAST_PEAK_DB[kind] (0 for the ideal)."""
    if kind == "ideal":
        return 0.0
    peak = lambda d: last_peak_db(SWEEP, dissipated(SWEEP, 1e6, d)) - LAST_PEAK_DB[kind]
    return optimize.brentq(peak, -0.015, 0.012, xtol=1e-13)


def response(kind, f_hz, scale_hz):
    if kind == "ideal":
        return ideal_response(f_hz, scale_hz)
    return dissipated(f_hz, scale_hz, dissipation(kind))


def gain_db(kind, f_hz, scale_hz):
    """|H(f)| against |H(10 kHz)| in dB."""
    h = response(kind, np.array([REF, f_hz]), scale_hz)
    return float(20 * np.log10(abs(h[1]) / abs(h[0])))


@functools.lru_cache(maxsize=None)
def crossing_ratio(kind, level_db, lo, hi):
    """Highest frequency at which the part falls through level_db, over the prototype's scale."""
    x = np.linspace(lo, hi, 2001)
    above = [gain_db(kind, xi * 1e6, 1e6) >= level_db for xi in x]
    i = max(j for j in range(x.size - 1) if above[j] and not above[j + 1])
    return optimize.brentq(lambda xi: gain_db(kind, xi * 1e6, 1e6) - level_db, x[i], x[i + 1], xtol=1e-14)


def edge_ratio(kind):
    """True -0.5 dB edge over the prototype's scale."""
    return crossing_ratio(kind, -0.5, 0.9, 1.1)


class Part:
    """One part trimmed to f0: its prototype scale set by the code, probed as the tester does."""

    def __init__(self, kind, edge_of_code, f0=TARGET):
        self.kind = kind
        self.edge = edge_of_code
        self.f0 = f0
        self.calls = []

    def scale(self, code):
        return self.edge(code) / edge_ratio(self.kind)

    def gain(self, code, f_hz):
        return gain_db(self.kind, f_hz, self.scale(code))

    def probe(self, code, f_hz):
        g = self.gain(code, f_hz)
        self.calls.append((code, f_hz, g))
        return g

    def nearest(self):
        return min(range(32), key=lambda c: abs(math.log(self.edge(c) / self.f0)))

    def lowest_passing(self):
        return min(c for c in range(32) if c == 31 or self.gain(c, self.f0) >= -1.5)


def search(part, predict=None):
    """The trim of part to its f0."""
    return trim_search(part.probe, predict=predict, target_hz=part.f0)


def edges_through(code, edge_hz):
    """Edge against code for the dac, with edge_hz at code."""
    return lambda c: edge_hz * (current(c) / current(code)) ** SENSITIVITY


def target_between(code, fraction, f0=TARGET):
    """f0 at fraction of the log step from code to code + 1."""
    return edges_through(code, f0 / step(code) ** fraction)


def check(part, result):
    calls, f0 = part.calls, part.f0
    assert result["probes"] == calls
    assert result["n_probes"] == len(calls) <= 9

    # bracket first, at the row's ends
    assert calls[0][:2] == (0, 1.02 * f0)
    assert calls[1][:2] == (31, 0.98 * f0)

    # five bisection probes at f0, ending on the lowest passing code
    assert [f for _, f, _ in calls[2:7]] == [f0] * 5
    assert result["c_star"] == part.lowest_passing()

    # walk from c* at the midpoint frequencies
    walk = calls[7:]
    assert len(walk) <= 2
    assert [c for c, _, _ in walk] == list(range(result["c_star"], result["c_star"] + len(walk)))
    for c, f, _ in walk:
        assert f == pytest.approx(f0 / math.sqrt(step(c)), rel=1e-12)
    assert result["code"] == result["c_star"] + sum(g < -0.5 for _, _, g in walk)

    # The chosen code's true edge lies nearest f0, within half a step inside
    # the range. Where the walk's two probes both read under -0.5 dB (a droop
    # with the dac's small steps at high codes), the trim ends on c* + 2 at or
    # below the nearest code, inside the row.
    code = result["code"]
    if len(walk) == 2 and all(g < -0.5 for _, _, g in walk):
        assert result["code"] == result["c_star"] + 2 <= part.nearest()
        assert 0.98 * f0 <= part.edge(code) <= 1.02 * f0
        return
    assert code == part.nearest()
    error = math.log(part.edge(code) / f0)
    lower = code if error < 0 else code - 1
    if 0 <= lower < 31:
        assert abs(error) <= 0.5 * math.log(step(lower)) + 1e-12


def test_dissipation_models_the_peaking_and_droop():
    """d = 0 is the ideal; the dissipated parts carry their last peaks and meet the ripple row."""
    h0 = dissipated(SWEEP, 1e6, 0.0)
    np.testing.assert_allclose(np.abs(h0), 2 * np.abs(ideal_response(SWEEP, 1e6)), rtol=1e-9)
    assert dissipation("peaked") < 0 < dissipation("drooped")
    for kind in ("peaked", "drooped"):
        h = dissipated(SWEEP, 1e6, dissipation(kind))
        assert last_peak_db(SWEEP, h) == pytest.approx(LAST_PEAK_DB[kind], abs=1e-6)
        assert ripple_db(SWEEP, h) < 1.0
    assert edge_ratio("ideal") == pytest.approx(1.0, abs=1e-4)
    assert edge_ratio("peaked") > 1.0 > edge_ratio("drooped")


@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.45, 0.55, 0.8])
@pytest.mark.parametrize("code", [0, 1, 13, 26, 30])
@pytest.mark.parametrize("kind", KINDS)
def test_trims_to_the_nearest_code(kind, code, fraction, f0):
    """f0 on a code (0.0) or between it and the next; the midpoint lies at 0.5."""
    part = Part(kind, target_between(code, fraction, f0), f0)
    result = search(part)
    check(part, result)
    expected = code if fraction < 0.5 else code + 1
    capped = result["n_probes"] == 9 and all(g < -0.5 for _, _, g in part.calls[7:])
    assert result["code"] == expected or (capped and result["code"] == expected - 1)


@pytest.mark.parametrize("kind,code,edge,c_star,trimmed", [
    ("peaked", 1, 0.9935, 1, 1),       # fast: c* = 1, nearer than code 2
    ("peaked", 1, 0.9880, 1, 2),       # fast: c* = 1 just under its midpoint
    ("drooped", 26, 0.9700, 26, 28),   # slow: two steps from c*
    ("ideal", 26, 0.9795, 26, 28),     # ideal: small steps at high codes need two as well
])
def test_walk_from_c_star(kind, code, edge, c_star, trimmed, f0):
    """Peaking and droop move the -1.5 dB point off the ideal skirt; the walk ends on the nearest code."""
    part = Part(kind, edges_through(code, edge * f0), f0)
    result = search(part)
    check(part, result)
    assert (result["c_star"], result["code"]) == (c_star, trimmed)


@functools.lru_cache(maxsize=None)
def valley_ratio(kind):
    """Upper passband valley over the true edge."""
    g = lambda x: gain_db(kind, x * edge_ratio(kind) * 1e6, 1e6)
    return optimize.minimize_scalar(g, bounds=(0.75, 0.95), method="bounded",
                                    options={"xatol": 1e-12}).x


@pytest.mark.parametrize("trap", [15])
@pytest.mark.parametrize("kind", ["ideal", "drooped"])
def test_ripple_valley_at_f0_passes_the_bisection(kind, trap, f0):
    """f0 on the valley at a bisection code: it reads -0.5 dB or less with the edge 14 % or more high."""
    part = Part(kind, edges_through(trap, f0 / valley_ratio(kind)), f0)
    valley = part.gain(trap, f0)
    assert valley < -0.49 and valley > -1.0
    assert part.edge(trap) > 1.14 * f0
    result = search(part)
    assert (trap, f0) in [(c, f) for c, f, _ in part.calls[2:7]]
    check(part, result)
    assert result["code"] <= trap - 5


@pytest.mark.parametrize("kind,edge_0,trimmed", [
    ("ideal", 0.990, 0),
    ("ideal", 0.982, 1),
    ("peaked", 0.985, 1),
    ("drooped", 0.975, 1),
    ("ideal", 1.015, 0),
])
def test_code_0_passes_the_bisection(kind, edge_0, trimmed, f0):
    """Fast parts: code 0 meets g >= -1.5 dB, so c* = 0 and only the walk decides."""
    part = Part(kind, edges_through(0, edge_0 * f0), f0)
    result = search(part)
    check(part, result)
    assert result["c_star"] == 0 and result["code"] == trimmed


@pytest.mark.parametrize("kind,c_star,n_probes", [("ideal", 31, 7), ("peaked", 31, 7), ("drooped", 30, 8)])
def test_walk_stops_at_code_31(kind, c_star, n_probes, f0):
    """Slow part with code 31 at 0.985 f0: the drooped skirt lets code 30 pass, and the walk ends at 31 unprobed."""
    part = Part(kind, edges_through(31, 0.985 * f0), f0)
    result = search(part)
    check(part, result)
    assert (result["c_star"], result["code"], result["n_probes"]) == (c_star, 31, n_probes)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("end,code,edge,probe", [
    ("high", 0, 1.025, 1.02),        # fast beyond the range
    ("low", 31, 0.975, 0.98),        # slow beyond the range
])
def test_no_bracket_fails_loudly(kind, end, code, edge, probe, f0):
    """The range misses the row at one end: the message names that end and its reading."""
    part = Part(kind, edges_through(code, edge * f0), f0)
    with pytest.raises(TrimError, match="bracket") as err:
        search(part)
    calls = [(c, f) for c, f, _ in part.calls]
    assert calls[:2] == [(0, 1.02 * f0), (31, 0.98 * f0)]
    if end == "high":
        assert len(calls) == 2
    else:
        # the reading at code 31 stands once no lower code meets g >= T
        assert len(calls) == 7 and all(f == f0 for _, f in calls[2:])
        assert all(part.gain(c, f0) < -1.5 for c, _ in calls[2:])
    message = str(err.value)
    reading = part.gain(code, probe * f0)
    assert f"do not bracket {0.98 * f0 / 1e6:.2f}..{1.02 * f0 / 1e6:.2f} MHz" in message
    assert f"code {code} reads {reading:.3f} dB at {probe * f0 / 1e6:.2f} MHz" in message
    assert f"code {31 - code} reads" not in message
    assert "falls with the code" in message


def test_edge_falling_with_the_code_fails_at_both_ends(f0):
    """Swapped dac polarity: the edge falls from 1.3 f0, so neither end brackets."""
    part = Part("ideal", lambda c: 1.3 * f0 * (current(31 - c) / current(31)) ** SENSITIVITY, f0)
    with pytest.raises(TrimError, match="falls with the code") as err:
        search(part)
    assert "code 0 reads" in str(err.value) and "code 31 reads" in str(err.value)
    assert len(part.calls) == 2


def nine_probe_part():
    """Drooped part whose walk takes two steps: nine probes."""
    return Part("drooped", edges_through(26, 0.970e6))


def test_nine_probe_part_takes_nine_probes():
    """Two bracket, five bisection and two walk probes."""
    part = nine_probe_part()
    result = trim_search(part.probe)
    assert result["n_probes"] == 9 and result["code"] - result["c_star"] == 2


def failing_probe(part, at, outcome):
    """part.probe, with probe number at replaced by outcome."""
    def probe(code, f_hz):
        if len(part.calls) == at:
            part.calls.append((code, f_hz, None))
            if isinstance(outcome, Exception):
                raise outcome
            return outcome
        return part.probe(code, f_hz)
    return probe


@pytest.mark.parametrize("at", [0, 1, 4, 8])
@pytest.mark.parametrize("outcome", [
    RuntimeError("ngspice failed"), None, float("nan"), float("inf"), np.float64("nan"), "-0.4", "garbled", True,
    [-0.4],
], ids=["raises", "none", "nan", "inf", "numpy nan", "numeric string", "string", "bool", "list"])
def test_missing_or_garbled_probe_fails(at, outcome):
    """A probe that raises or returns no finite number stops the trim at that probe."""
    part = nine_probe_part()
    with pytest.raises(TrimError, match="probe of code") as err:
        trim_search(failing_probe(part, at, outcome))
    assert len(part.calls) == at + 1
    code, f_hz, _ = part.calls[at]
    assert f"code {code} at {f_hz / 1e6:.4f} MHz" in str(err.value)
    if isinstance(outcome, Exception):
        assert err.value.__cause__ is outcome


def test_code_31_valley_at_098_f0_does_not_fail_the_bracket(f0):
    """Drooped slow part whose code 31 has its last valley at 0.98 f0 (design review R15).

    The bracket probe reads under -0.5 dB although code 31's edge lies about
    10 % above 0.98 f0; a lower code meets g >= T, so the trim goes on.
    """
    part = Part("drooped", edges_through(31, 0.98 * f0 / valley_ratio("drooped")), f0)
    assert part.gain(31, 0.98 * f0) < -0.5
    assert part.edge(31) > 1.05 * f0
    result = search(part)
    check(part, result)
    assert result["c_star"] < 31


def level_ratio(kind):
    """The bisection's -1.5 dB point over the prototype's scale."""
    return crossing_ratio(kind, -1.5, 0.95, 1.2)


def bowed(edge_0, edge_31):
    """Edge against code through edge_0 and edge_31, bowed over the chord by CURVATURE."""
    span = math.log(current(31) / current(0))

    def edge(c):
        x = math.log(current(c) / current(0)) / span
        return edge_0 * (edge_31 / edge_0) ** x * math.exp(CURVATURE * x * (1 - x))
    return edge


def levels(part):
    """Where codes 0 and 31 of part read -1.5 dB, as their bracket sweeps give it."""
    return [part.scale(c) * level_ratio(part.kind) for c in (0, 31)]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("edge_0", np.linspace(0.66, 0.985, 14))
def test_prediction_starts_on_c_star_or_below(kind, edge_0, f0):
    """A bowed part as the calibration table shows it: the start is c* or the code below, two probes find c*."""
    part = Part(kind, bowed(edge_0 * f0, edge_0 * f0 * 1.61), f0)
    c_star = part.lowest_passing()
    start = predicted_start(*levels(part), target_hz=f0)
    assert start in (c_star - 1, c_star) or (c_star == 0 and start == 0)
    result = search(part, predict=lambda: start)
    assert result["c_star"] == c_star
    searched = [c for c, f, _ in result["probes"][2:] if f == f0]
    assert len(searched) <= 2


@pytest.mark.parametrize("code", [0, 1, 7, 13, 26, 30, 31])
@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.55])
def test_prediction_of_a_power_law_part_lies_within_a_code(code, fraction, f0):
    """A part without the bow: the start lies within one code of c* or the code below it."""
    part = Part("ideal", target_between(code, fraction, f0), f0)
    start = predicted_start(*levels(part), target_hz=f0)
    c_star = part.lowest_passing()
    assert c_star - 2 <= start <= c_star + 1


@pytest.mark.parametrize("level_0,level_31", [
    (float("nan"), 1.2e6), (0.8e6, float("inf")), (-0.8e6, 1.2e6), (0.0, 1.2e6),
    (1.2e6, 0.8e6), (1.0e6, 1.0e6), (None, 1.2e6), ("0.8e6", 1.2e6), (True, 1.2e6),
], ids=["nan", "inf", "negative", "zero", "falling", "flat", "none", "string", "bool"])
def test_no_prediction_from_garbled_or_falling_ends(level_0, level_31):
    """Ends that are not finite positive levels rising with the code give no prediction."""
    assert predicted_start(level_0, level_31) is None


@pytest.mark.parametrize("level_0,level_31,start", [(1.01, 1.6, 0), (0.6, 0.99, 31)])
def test_prediction_at_the_ends_of_the_range(level_0, level_31, start, f0):
    """Code 0 already reaches the level, or code 31 does not: the start is that end."""
    assert predicted_start(level_0 * f0, level_31 * f0, target_hz=f0) == start


def predicted_run(part, start):
    """The trim on part with a prediction of start, and the plain bisection on a copy of it."""
    plain = Part(part.kind, part.edge, part.f0)
    expected = search(plain)
    calls = []
    result = search(part, predict=lambda: calls.append(len(part.calls)) or start)
    assert calls == [2], "the prediction is asked once, after the bracket"
    return result, expected


@pytest.mark.parametrize("offset", [-9, -3, -2, -1, 0, 1, 2, 3, 9])
@pytest.mark.parametrize("kind,code,fraction", [
    ("ideal", 13, 0.3), ("peaked", 1, 0.45), ("drooped", 26, 0.55), ("ideal", 26, 0.8), ("peaked", 0, 0.0),
    ("drooped", 30, 0.3),
])
def test_prediction_off_by_codes_reaches_the_bisections_code(kind, code, fraction, offset, f0):
    """A prediction that misses c* by one code or more still ends on the bisection's c* and code."""
    part = Part(kind, target_between(code, fraction, f0), f0)
    c_star = part.lowest_passing()
    result, expected = predicted_run(part, c_star + offset)
    assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"])
    walk = len(expected["probes"]) - 7
    searched_end = len(result["probes"]) - walk
    assert result["probes"][searched_end:] == expected["probes"][7:]
    assert result["probes"][:2] == expected["probes"][:2]
    searched = result["probes"][2:searched_end]
    assert all(f == f0 for _, f, _ in searched)
    if offset == 0:
        assert len(searched) <= 2 and len(searched) >= (1 if c_star in (0, 31) else 2)
    else:
        assert len(searched) <= 2 + 2 * math.ceil(math.log2(abs(offset) + 1))


@pytest.mark.parametrize("start", [-40, -1, 32, 45])
@pytest.mark.parametrize("kind,code,fraction", [("ideal", 0, 0.3), ("ideal", 13, 0.0), ("drooped", 30, 0.55)])
def test_prediction_beyond_the_range_is_clamped(kind, code, fraction, start, f0):
    """A prediction under code 0 or over code 31 starts the search at that end of the range."""
    part = Part(kind, target_between(code, fraction, f0), f0)
    result, expected = predicted_run(part, start)
    assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"])
    first = result["probes"][2]
    assert first[1] == f0
    assert first[0] == (0 if start < 0 else 30)


def test_no_prediction_bisects(f0):
    """predict returning None leaves the bisection as it is."""
    part = Part("drooped", edges_through(26, 0.970 * f0), f0)
    result = search(part, predict=lambda: None)
    check(part, result)
    assert result["n_probes"] == 9


def test_prediction_keeps_the_bracket_as_guard(f0):
    """The bracket still fails loudly before any prediction is asked."""
    part = Part("ideal", edges_through(0, 1.025 * f0), f0)
    asked = []
    with pytest.raises(TrimError, match="bracket"):
        search(part, predict=lambda: asked.append(1) or 0)
    assert asked == [] and len(part.calls) == 2

    # code 31 short of the row: the search from a prediction still ends in the failure
    part = Part("ideal", edges_through(31, 0.975 * f0), f0)
    with pytest.raises(TrimError, match="code 31 reads"):
        search(part, predict=lambda: 31)
    assert all(part.gain(c, f0) < -1.5 for c, _, _ in part.calls[2:])


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_code_31_valley_with_a_prediction(offset, f0):
    """R15's part with the search started near c*: the valley reading at 0.98 f0 still fails nothing."""
    part = Part("drooped", edges_through(31, 0.98 * f0 / valley_ratio("drooped")), f0)
    c_star = part.lowest_passing()
    result, expected = predicted_run(part, c_star + offset)
    assert part.gain(31, 0.98 * f0) < -0.5
    assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"]) and c_star < 31


# the ranges

def test_range_0_is_the_default():
    """Range 0 trims to 1.00 MHz with the row 0.98..1.02 MHz, and the defaults are range 0's."""
    assert TARGETS_HZ == {0: 1.00e6, 1: 0.500e6}
    assert TARGET_HZ == TARGETS_HZ[0]
    assert row_ends(TARGET_HZ) == (ROW_LOW_HZ, ROW_HIGH_HZ) == (0.98e6, 1.02e6)
    assert row_ends(TARGETS_HZ[1]) == (0.49e6, 0.51e6)
    assert all(walk_hz(c) == walk_hz(c, 1e6) == 2 * walk_hz(c, 0.5e6) for c in range(31))
    part = nine_probe_part()
    assert trim_search(part.probe) == search(Part(part.kind, part.edge, 1e6))
    assert predicted_start(0.8e6, 1.25e6) == predicted_start(0.8e6, 1.25e6, target_hz=1e6)


@pytest.mark.parametrize("target_hz", [0.0, -0.5e6, float("nan"), None, "0.5e6", True])
def test_target_must_be_a_frequency(target_hz):
    part = nine_probe_part()
    with pytest.raises(ValueError, match="target_hz"):
        trim_search(part.probe, target_hz=target_hz)
    assert part.calls == []


@pytest.mark.parametrize("kind,code,fraction", [("ideal", 13, 0.3), ("peaked", 1, 0.45), ("drooped", 26, 0.55)])
def test_range_1_is_range_0_at_half_the_frequency(kind, code, fraction):
    """A part scaled to half its edges trims at 0.5 MHz to the same codes, by the same probes at half the frequency.

    The reference stays at 10 kHz, 0.02 f0 in place of 0.01 f0, which moves
    the readings by a few mdB.
    """
    fast = Part(kind, target_between(code, fraction, 1e6), 1e6)
    slow = Part(kind, lambda c: 0.5 * fast.edge(c), 0.5e6)
    assert predicted_start(*levels(slow), target_hz=0.5e6) == predicted_start(*levels(fast))
    at_1mhz, at_05mhz = search(fast), search(slow)
    assert (at_05mhz["code"], at_05mhz["c_star"]) == (at_1mhz["code"], at_1mhz["c_star"])
    assert len(at_05mhz["probes"]) == len(at_1mhz["probes"])
    for (c1, f1, g1), (c2, f2, g2) in zip(at_1mhz["probes"], at_05mhz["probes"]):
        assert c2 == c1 and f2 == pytest.approx(0.5 * f1, rel=1e-15) and g2 == pytest.approx(g1, abs=0.01)


@pytest.mark.parametrize("predicted", [False, True])
@pytest.mark.parametrize("kind", ["ideal", "drooped"])
def test_code_31_valley_at_049mhz_trims_a_good_part(kind, predicted):
    """Range 1, code 31's edge at 1.154 f0: its bracket reading at 0.49 MHz lies in its last valley (design review R15).

    It reads about -0.50 dB (under it with droop), and a lower code meets
    g >= T, so the trim goes on and ends in 0.49..0.51 MHz.
    """
    f0 = 0.5e6
    part = Part(kind, edges_through(31, 1.154 * f0), f0)
    reading = part.gain(31, 0.49e6)
    assert -0.6 < reading < -0.49
    assert abs(math.log(0.49e6 / (valley_ratio(kind) * part.edge(31)))) < 0.03
    if predicted:
        result, expected = predicted_run(part, predicted_start(*levels(part), target_hz=f0))
        assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"])
    else:
        result = search(part)
        check(part, result)
    assert result["c_star"] < 31
    assert 0.49e6 <= part.edge(result["code"]) <= 0.51e6


@pytest.mark.parametrize("edges,fault", [
    (edges_through(31, 0.485e6), "code 31 reads"),    # slow: code 31 short of 0.49 MHz
    (edges_through(16, 1.00e6), "code 0 reads"),      # codes spanning range 0's edges
])
def test_range_1_refuses_a_part_that_does_not_reach_049mhz(edges, fault):
    """At f0 = 0.5 MHz the codes must bracket 0.49..0.51 MHz, or the part is refused."""
    part = Part("ideal", edges, 0.5e6)
    with pytest.raises(TrimError, match="do not bracket 0.49..0.51 MHz") as err:
        search(part)
    assert fault in str(err.value)
    assert [(c, f) for c, f, _ in part.calls[:2]] == [(0, 0.51e6), (31, 0.49e6)]


def test_range_1_predicts_a_bowed_part():
    """A bowed part at 0.5 MHz: the start is c* or the code below it, and c* lies mid-range."""
    part = Part("ideal", bowed(0.40e6, 0.40e6 * 1.61), 0.5e6)
    c_star = part.lowest_passing()
    assert 10 < c_star < 25
    assert predicted_start(*levels(part), target_hz=0.5e6) in (c_star - 1, c_star)
    assert predicted_start(*levels(part)) == 31


# the bench's own Python at range 1

def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches", "trim.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.fixture(scope="module")
def bench():
    return load_bench()


def test_bench_bracket_grid_holds_the_row_ends_of_range_1(bench):
    """0.49 and 0.51 MHz are points 48 and 50 of the bracket's sweep; every other probe takes three points."""
    for f_hz, index in ((0.51e6, 50), (0.49e6, 48)):
        points, stop_hz, at = bench.probe_plan(f_hz, 0.5e6)
        assert (points, stop_hz, at) == (200, 2e6, index)
        assert 10e3 + at * (stop_hz - 10e3) / (points - 1) == pytest.approx(f_hz, rel=1e-12)
    for f_hz in (0.5e6, walk_hz(26, 0.5e6), 0.98e6, 1.02e6):
        assert bench.probe_plan(f_hz, 0.5e6) == (3, f_hz, 2)
    text = "probe_points = 200\nprobe_ref_hz = 10000\nprobe_f_hz = 490000\nprobe_gain_db = -0.52\n"
    assert bench.probe_gain(text, 0.49e6, "probe", 0.5e6) == -0.52
    with pytest.raises(RuntimeError, match="grid"):
        bench.probe_plan(0.98 * 0.5012e6, 0.5012e6)


@pytest.mark.parametrize("rng", [0, 1])
def test_bench_decks_set_the_range_before_the_harness(bench, rng):
    """Both decks define rng once, ahead of the harness that drives the macro's rng pin from it."""
    for deck in (bench.sweep_deck("header.sp", "", 13, rng, "meas_13.txt"),
                 bench.session_deck("header.sp", "", rng)):
        lines = deck.splitlines()
        assert [x for x in lines if x.startswith(".param rng")] == [f".param rng={rng}"]
        assert lines.index(f".param rng={rng}") < lines.index(f".include {ROOT}/benches/harness.sp")


def test_bench_range_option(bench):
    assert bench.arguments([]).rng == 0
    a = bench.arguments(["--standalone", "slow", "--range", "1"])
    assert (a.standalone, a.rng) == ("slow", 1)
    with pytest.raises(SystemExit):
        bench.arguments(["--range", "2"])


@pytest.mark.parametrize("f0", F0S)
def test_bench_figures_take_the_bands_of_f0(bench, f0):
    """On the ideal prototype at f0: edge f0, ripple 0.5 dB to 0.9 f0, 50 dB from 2 f0 to 5 f0."""
    f = np.logspace(4, math.log10(6e6), 1000)
    got = bench.figures(f, ideal_response(f, f0), f0)
    assert got["edge_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert got["ripple_db"] == pytest.approx(0.5, abs=0.01)
    assert got["atten_db"] == pytest.approx(50.0, abs=0.1)
    assert got["gain_f0_db"] == pytest.approx(-0.5, abs=0.01)
    if f0 == 1e6:
        assert got["gain_1mhz_db"] == got["gain_f0_db"]
    else:
        assert got["gain_1mhz_db"] <= -got["atten_db"]
    assert list(got) == ["edge_mhz", "ripple_db", "atten_db", "gain_1mhz_db", "gain_f0_db", "last_peak_db"]
