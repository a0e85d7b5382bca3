"""Known-answer test of the common-mode loop measurement."""

import cmath
import importlib.util
import math
import os

import pytest

from lectrimladder import modelrun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KNOWN_LOOP = os.path.join(ROOT, "tests", "cases", "cmloop", "known_loop.sp")

# Two loops opened where the driver's impedance is comparable with its load at
# unity: the shape of the macro's loops (a diode's 1/gm into the sinks' gates,
# |Zs/Zl| 0.45) and a weaker driver (|Zs/Zl| 1.4) whose loop has far less than
# 45 deg.
LOOPS = {
    "diode_into_gates": dict(g1=44.72e-6, g2=44.72e-6, r1=1e6, c1=16e-12, rs=100e3, cs=50e-15, cl=0.4e-12),
    "weak_driver": dict(g1=14.14e-6, g2=14.14e-6, r1=1e6, c1=16e-12, rs=1e6, cs=20e-15, cl=0.2e-12),
}

DECK = """known loop {name}
.include {case}
XL src load known_loop {values}
{breaks}
.control
set num_threads=1
{control}
.endc
.end
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("cmloop_bench", os.path.join(ROOT, "benches", "cmloop.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def impedances(p, f):
    """The driver's Zs, the load's Zl and the loop's gain G from load to the driver's open output, at f."""
    s = 2j * math.pi * f
    zs = p["rs"] / (1 + s * p["rs"] * p["cs"])
    zl = 1 / (s * p["cl"])
    g = p["g1"] * p["g2"] * p["r1"] / (1 + s * p["r1"] * p["c1"]) * zs
    return zs, zl, g


def loop_gain(p, f):
    """T = G Zl/(Zs + Zl): the loop's own gain."""
    zs, zl, g = impedances(p, f)
    return g * zl / (zs + zl)


def voltage_injection(p, f):
    """Tv = G + Zs/Zl: what a voltage injection alone reads."""
    zs, zl, g = impedances(p, f)
    return g + zs / zl


def margin(t):
    """Phase margin in deg of t(f) at its first fall through unity above 1 kHz, found on a grid and by bisection."""
    grid = [10 ** (3 + n / 1000) for n in range(6001)]
    assert abs(t(grid[0])) > 1
    high = next(f for f in grid if abs(t(f)) <= 1)
    low = high / 10 ** (1 / 1000)
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(t(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(t(low)))


@pytest.mark.parametrize("name", LOOPS)
def test_the_case_is_one_that_a_voltage_injection_misreads(name):
    p = LOOPS[name]
    true, read = margin(lambda f: loop_gain(p, f)), margin(lambda f: voltage_injection(p, f))
    print(f"{name}: loop {true:.2f} deg, voltage injection alone {read:.2f} deg")
    assert read - true > 20


@pytest.mark.parametrize("name", LOOPS)
def test_the_bench_reads_the_known_loop_margin(name, tmp_path):
    bench = load_bench()
    p = LOOPS[name]
    ports = {1: ("src", "load")}
    deck = DECK.format(name=name, case=KNOWN_LOOP, values=" ".join(f"{k}={v:g}" for k, v in p.items()),
                       breaks=bench.breaks(ports), control=bench.control(ports))
    out = modelrun.run_deck(str(tmp_path), "known_loop", deck)
    got = bench.margins(out, loops=ports)
    true = margin(lambda f: loop_gain(p, f))
    print(f"{name}: bench {got['pm1']:.3f} deg, known {true:.3f} deg")
    assert got["pm_min_deg"] == got["pm1"]
    assert got["pm1"] == pytest.approx(true, abs=0.2)
