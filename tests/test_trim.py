"""Known-answer tests of the production trim (design review R9, R10, R11)."""

import functools
import math

import numpy as np
import pytest
from scipy import optimize, signal

from lectrimladder import prototype
from lectrimladder.measure import last_peak_db, ripple_db
from lectrimladder.prototype import ideal_response
from lectrimladder.trim import CURVATURE, SENSITIVITY, TrimError, predicted_start, trim_search

TARGET = 1e6
REF = 10e3
SWEEP = np.logspace(4, 7, 12001)
ZEROS, POLES, GAIN = signal.ellip(prototype.ORDER, prototype.RP_DB, prototype.RS_DB, 1.0,
                                  analog=True, output="zpk")
LAST_PEAK_DB = {"ideal": 0.0, "peaked": 0.45, "drooped": -0.3}
KINDS = tuple(LAST_PEAK_DB)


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
    """One part: its prototype scale set by the code, probed as the tester does."""

    def __init__(self, kind, edge_of_code):
        self.kind = kind
        self.edge = edge_of_code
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
        return min(range(32), key=lambda c: abs(math.log(self.edge(c) / TARGET)))

    def lowest_passing(self):
        return min(c for c in range(32) if c == 31 or self.gain(c, TARGET) >= -1.5)


def edges_through(code, edge_hz):
    """Edge against code for the dac, with edge_hz at code."""
    return lambda c: edge_hz * (current(c) / current(code)) ** SENSITIVITY


def target_between(code, fraction):
    """1 MHz at fraction of the log step from code to code + 1."""
    return edges_through(code, TARGET / step(code) ** fraction)


def check(part, result):
    calls = part.calls
    assert result["probes"] == calls
    assert result["n_probes"] == len(calls) <= 9

    # bracket first, at the row's ends
    assert calls[0][:2] == (0, 1.02e6)
    assert calls[1][:2] == (31, 0.98e6)

    # five bisection probes at 1 MHz, ending on the lowest passing code
    assert [f for _, f, _ in calls[2:7]] == [TARGET] * 5
    assert result["c_star"] == part.lowest_passing()

    # walk from c* at the midpoint frequencies
    walk = calls[7:]
    assert len(walk) <= 2
    assert [c for c, _, _ in walk] == list(range(result["c_star"], result["c_star"] + len(walk)))
    for c, f, _ in walk:
        assert f == pytest.approx(TARGET / math.sqrt(step(c)), rel=1e-12)
    assert result["code"] == result["c_star"] + sum(g < -0.5 for _, _, g in walk)

    # The chosen code's true edge lies nearest 1 MHz, within half a step inside
    # the range. Where the walk's two probes both read under -0.5 dB (a droop
    # with the dac's small steps at high codes), the trim ends on c* + 2 at or
    # below the nearest code, inside the row.
    code = result["code"]
    if len(walk) == 2 and all(g < -0.5 for _, _, g in walk):
        assert result["code"] == result["c_star"] + 2 <= part.nearest()
        assert 0.98e6 <= part.edge(code) <= 1.02e6
        return
    assert code == part.nearest()
    error = math.log(part.edge(code) / TARGET)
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
def test_trims_to_the_nearest_code(kind, code, fraction):
    """1 MHz on a code (0.0) or between it and the next; the midpoint lies at 0.5."""
    part = Part(kind, target_between(code, fraction))
    result = trim_search(part.probe)
    check(part, result)
    expected = code if fraction < 0.5 else code + 1
    capped = result["n_probes"] == 9 and all(g < -0.5 for _, _, g in part.calls[7:])
    assert result["code"] == expected or (capped and result["code"] == expected - 1)


@pytest.mark.parametrize("kind,code,edge_hz,c_star,trimmed", [
    ("peaked", 1, 0.9935e6, 1, 1),       # fast: c* = 1, nearer than code 2
    ("peaked", 1, 0.9880e6, 1, 2),       # fast: c* = 1 just under its midpoint
    ("drooped", 26, 0.9700e6, 26, 28),   # slow: two steps from c*
    ("ideal", 26, 0.9795e6, 26, 28),     # ideal: small steps at high codes need two as well
])
def test_walk_from_c_star(kind, code, edge_hz, c_star, trimmed):
    """Peaking and droop move the -1.5 dB point off the ideal skirt; the walk ends on the nearest code."""
    part = Part(kind, edges_through(code, edge_hz))
    result = trim_search(part.probe)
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
def test_ripple_valley_at_1mhz_passes_the_bisection(kind, trap):
    """1 MHz on the valley at a bisection code: it reads -0.5 dB or less with the edge 14 % or more high."""
    part = Part(kind, edges_through(trap, TARGET / valley_ratio(kind)))
    valley = part.gain(trap, TARGET)
    assert valley < -0.49 and valley > -1.0
    assert part.edge(trap) > 1.14 * TARGET
    result = trim_search(part.probe)
    assert (trap, TARGET) in [(c, f) for c, f, _ in part.calls[2:7]]
    check(part, result)
    assert result["code"] <= trap - 5


@pytest.mark.parametrize("kind,edge_0,trimmed", [
    ("ideal", 0.990e6, 0),
    ("ideal", 0.982e6, 1),
    ("peaked", 0.985e6, 1),
    ("drooped", 0.975e6, 1),
    ("ideal", 1.015e6, 0),
])
def test_code_0_passes_the_bisection(kind, edge_0, trimmed):
    """Fast parts: code 0 meets g >= -1.5 dB, so c* = 0 and only the walk decides."""
    part = Part(kind, edges_through(0, edge_0))
    result = trim_search(part.probe)
    check(part, result)
    assert result["c_star"] == 0 and result["code"] == trimmed


@pytest.mark.parametrize("kind,c_star,n_probes", [("ideal", 31, 7), ("peaked", 31, 7), ("drooped", 30, 8)])
def test_walk_stops_at_code_31(kind, c_star, n_probes):
    """Slow part with code 31 at 0.985 MHz: the drooped skirt lets code 30 pass, and the walk ends at 31 unprobed."""
    part = Part(kind, edges_through(31, 0.985e6))
    result = trim_search(part.probe)
    check(part, result)
    assert (result["c_star"], result["code"], result["n_probes"]) == (c_star, 31, n_probes)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("end,code,edge_hz,probe_hz", [
    ("high", 0, 1.025e6, 1.02e6),        # fast beyond the range
    ("low", 31, 0.975e6, 0.98e6),        # slow beyond the range
])
def test_no_bracket_fails_loudly(kind, end, code, edge_hz, probe_hz):
    """The range misses the row at one end: the message names that end and its reading."""
    part = Part(kind, edges_through(code, edge_hz))
    with pytest.raises(TrimError, match="bracket") as err:
        trim_search(part.probe)
    calls = [(c, f) for c, f, _ in part.calls]
    assert calls[:2] == [(0, 1.02e6), (31, 0.98e6)]
    if end == "high":
        assert len(calls) == 2
    else:
        # the reading at code 31 stands once no lower code meets g >= T
        assert len(calls) == 7 and all(f == TARGET for _, f in calls[2:])
        assert all(part.gain(c, TARGET) < -1.5 for c, _ in calls[2:])
    message = str(err.value)
    reading = part.gain(code, probe_hz)
    assert f"code {code} reads {reading:.3f} dB at {probe_hz / 1e6:.2f} MHz" in message
    assert f"code {31 - code} reads" not in message
    assert "falls with the code" in message


def test_edge_falling_with_the_code_fails_at_both_ends():
    """Swapped dac polarity: the edge falls from 1.3 MHz, so neither end brackets."""
    part = Part("ideal", lambda c: 1.3e6 * (current(31 - c) / current(31)) ** SENSITIVITY)
    with pytest.raises(TrimError, match="falls with the code") as err:
        trim_search(part.probe)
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


def test_code_31_valley_at_098mhz_does_not_fail_the_bracket():
    """Drooped slow part whose code 31 has its last valley at 0.98 MHz (design review R15).

    The bracket probe reads under -0.5 dB although code 31's edge lies about
    10 % above 0.98 MHz; a lower code meets g >= T, so the trim goes on.
    """
    part = Part("drooped", edges_through(31, 0.98e6 / valley_ratio("drooped")))
    assert part.gain(31, 0.98e6) < -0.5
    assert part.edge(31) > 1.05 * TARGET
    result = trim_search(part.probe)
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
@pytest.mark.parametrize("edge_0", np.linspace(0.66e6, 0.985e6, 14))
def test_prediction_starts_on_c_star_or_below(kind, edge_0):
    """A bowed part as the calibration table shows it: the start is c* or the code below, two probes find c*."""
    part = Part(kind, bowed(edge_0, edge_0 * 1.61))
    c_star = part.lowest_passing()
    start = predicted_start(*levels(part))
    assert start in (c_star - 1, c_star) or (c_star == 0 and start == 0)
    result = trim_search(part.probe, predict=lambda: start)
    assert result["c_star"] == c_star
    searched = [c for c, f, _ in result["probes"][2:] if f == TARGET]
    assert len(searched) <= 2


@pytest.mark.parametrize("code", [0, 1, 7, 13, 26, 30, 31])
@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.55])
def test_prediction_of_a_power_law_part_lies_within_a_code(code, fraction):
    """A part without the bow: the start lies within one code of c* or the code below it."""
    part = Part("ideal", target_between(code, fraction))
    start = predicted_start(*levels(part))
    c_star = part.lowest_passing()
    assert c_star - 2 <= start <= c_star + 1


@pytest.mark.parametrize("level_0,level_31", [
    (float("nan"), 1.2e6), (0.8e6, float("inf")), (-0.8e6, 1.2e6), (0.0, 1.2e6),
    (1.2e6, 0.8e6), (1.0e6, 1.0e6), (None, 1.2e6), ("0.8e6", 1.2e6), (True, 1.2e6),
], ids=["nan", "inf", "negative", "zero", "falling", "flat", "none", "string", "bool"])
def test_no_prediction_from_garbled_or_falling_ends(level_0, level_31):
    """Ends that are not finite positive levels rising with the code give no prediction."""
    assert predicted_start(level_0, level_31) is None


@pytest.mark.parametrize("level_0,level_31,start", [(1.01e6, 1.6e6, 0), (0.6e6, 0.99e6, 31)])
def test_prediction_at_the_ends_of_the_range(level_0, level_31, start):
    """Code 0 already reaches the level, or code 31 does not: the start is that end."""
    assert predicted_start(level_0, level_31) == start


def predicted_run(part, start):
    """The trim on part with a prediction of start, and the plain bisection on a copy of it."""
    plain = Part(part.kind, part.edge)
    expected = trim_search(plain.probe)
    calls = []
    result = trim_search(part.probe, predict=lambda: calls.append(len(part.calls)) or start)
    assert calls == [2], "the prediction is asked once, after the bracket"
    return result, expected


@pytest.mark.parametrize("offset", [-9, -3, -2, -1, 0, 1, 2, 3, 9])
@pytest.mark.parametrize("kind,code,fraction", [
    ("ideal", 13, 0.3), ("peaked", 1, 0.45), ("drooped", 26, 0.55), ("ideal", 26, 0.8), ("peaked", 0, 0.0),
    ("drooped", 30, 0.3),
])
def test_prediction_off_by_codes_reaches_the_bisections_code(kind, code, fraction, offset):
    """A prediction that misses c* by one code or more still ends on the bisection's c* and code."""
    part = Part(kind, target_between(code, fraction))
    c_star = part.lowest_passing()
    result, expected = predicted_run(part, c_star + offset)
    assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"])
    walk = len(expected["probes"]) - 7
    searched_end = len(result["probes"]) - walk
    assert result["probes"][searched_end:] == expected["probes"][7:]
    assert result["probes"][:2] == expected["probes"][:2]
    searched = result["probes"][2:searched_end]
    assert all(f == TARGET for _, f, _ in searched)
    if offset == 0:
        assert len(searched) <= 2 and len(searched) >= (1 if c_star in (0, 31) else 2)
    else:
        assert len(searched) <= 2 + 2 * math.ceil(math.log2(abs(offset) + 1))


@pytest.mark.parametrize("start", [-40, -1, 32, 45])
@pytest.mark.parametrize("kind,code,fraction", [("ideal", 0, 0.3), ("ideal", 13, 0.0), ("drooped", 30, 0.55)])
def test_prediction_beyond_the_range_is_clamped(kind, code, fraction, start):
    """A prediction under code 0 or over code 31 starts the search at that end of the range."""
    part = Part(kind, target_between(code, fraction))
    result, expected = predicted_run(part, start)
    assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"])
    first = result["probes"][2]
    assert first[1] == TARGET
    assert first[0] == (0 if start < 0 else 30)


def test_no_prediction_bisects():
    """predict returning None leaves the bisection as it is."""
    part = Part("drooped", edges_through(26, 0.970e6))
    result = trim_search(part.probe, predict=lambda: None)
    check(part, result)
    assert result["n_probes"] == 9


def test_prediction_keeps_the_bracket_as_guard():
    """The bracket still fails loudly before any prediction is asked."""
    part = Part("ideal", edges_through(0, 1.025e6))
    asked = []
    with pytest.raises(TrimError, match="bracket"):
        trim_search(part.probe, predict=lambda: asked.append(1) or 0)
    assert asked == [] and len(part.calls) == 2

    # code 31 short of the row: the search from a prediction still ends in the failure
    part = Part("ideal", edges_through(31, 0.975e6))
    with pytest.raises(TrimError, match="code 31 reads"):
        trim_search(part.probe, predict=lambda: 31)
    assert all(part.gain(c, TARGET) < -1.5 for c, _, _ in part.calls[2:])


@pytest.mark.parametrize("offset", [-2, -1, 0, 1, 2])
def test_code_31_valley_with_a_prediction(offset):
    """R15's part with the search started near c*: the valley reading at 0.98 MHz still fails nothing."""
    part = Part("drooped", edges_through(31, 0.98e6 / valley_ratio("drooped")))
    c_star = part.lowest_passing()
    result, expected = predicted_run(part, c_star + offset)
    assert part.gain(31, 0.98e6) < -0.5
    assert (result["c_star"], result["code"]) == (expected["c_star"], expected["code"]) and c_star < 31
