"""Known-answer tests of the modechange post, on synthetic records."""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "modechange_post.py")

spec = importlib.util.spec_from_file_location("modechange_post", POST)
mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc)

W = 2 * np.pi * mc.F_TONE
T = mc.PERIOD
T1, T2, T3 = (c[3] for c in mc.CHANGES)
VDD = 3.3
TR = 10e-9

# each segment: final gain (dB) and phase (deg) of the tone, its settling
# (tau, and the step's size against the final amplitude), and its common mode
# (node, initial error in V, tau)
PLAN = {
    "init": dict(g=-6.1, ph=-13.0, tau=1e-6, b=0.0, cm=(0, 0.0, 1e-6)),
    "rng_up": dict(g=-6.2, ph=-26.0, tau=8e-6, b=0.3 + 0.2j, cm=(0, 0.05, 3e-6)),
    "rng_down": dict(g=-6.1, ph=-13.0, tau=0.2e-6, b=0.3, cm=(1, -0.04, 2e-6)),
    "code": dict(g=-6.05, ph=-8.0, tau=4e-6, b=-0.2j, cm=(2, 0.03, 5e-6)),
}
STARTS = {"init": 0.0, "rng_up": T1, "rng_down": T2, "code": T3}


def amplitude(p):
    """Complex amplitude of the output against va*sin(w t)."""
    return mc.VA * 10 ** (p["g"] / 20) * np.exp(1j * np.radians(p["ph"] - 90))


def ramp(t, t0, up):
    x = np.clip((t - t0) / TR, 0, 1)
    return VDD * (x if up else 1 - x)


def synthetic(t, plan=PLAN):
    """Record columns: each segment's tone Re[(A + B A e^(-u/tau)) e^(jwt)], cm errors e^(-u/tau)."""
    cols = np.zeros((t.size, mc.NCOLS))
    cols[:, 0] = t
    names = list(STARTS)
    for k, name in enumerate(names):
        t0 = STARTS[name]
        t1 = STARTS[names[k + 1]] if k + 1 < len(names) else np.inf
        seg = (t >= t0) & (t < t1)
        p, u = plan[name], t[seg] - t0
        a = amplitude(p)
        cols[seg, 1] = np.real((a + p["b"] * a * np.exp(-u / p["tau"])) * np.exp(1j * W * t[seg]))
        node, e0, tau = p["cm"]
        others = [n for n in range(5) if n != node]
        cols[np.ix_(seg, [2 + n for n in others])] = 1e-3 * np.sin(W * t[seg])[:, None]   # under the limit
        cols[seg, 2 + node] = e0 * np.exp(-u / tau)
    cols[:, 7] = np.where(t < T2, ramp(t, T1, True), ramp(t, T2, False))
    cols[:, 8] = ramp(t, T3, True)
    return cols


def grid(t_end=mc.T_END, h=40e-9):
    # the ramps' corners as points, as ngspice's breakpoints
    t = np.arange(0, t_end + h / 2, h)
    corners = [c for c0 in (T1, T2, T3) for c in (c0, c0 + TR) if c <= t_end]
    return np.unique(np.concatenate([t, corners]))


def window_deviation(p, t0, s):
    """|window from s - final window| of the tone, closed form, for a window starting s after the change at t0."""
    a, b, tau = amplitude(p), p["b"] * amplitude(p), p["tau"]
    q = 1 / tau + 2j * W

    def dev(s):
        # (1/T) integral over [s, s+T] of (B + B* e^(-2jwt)) e^(-u/tau) du
        slow = b * tau / T * np.exp(-s / tau) * (1 - np.exp(-T / tau))
        fast = np.conj(b) * np.exp(-2j * W * t0) * np.exp(-s * q) * (1 - np.exp(-T / tau)) / (q * T)
        return slow + fast

    return np.abs(dev(s) - dev(mc.TSEG - T)), abs(a + dev(mc.TSEG - T))


def expected_tone_settle(name):
    """End of the last window (on a 1 ns grid of starts) over 1 % from the final."""
    s = np.arange(0, mc.TSEG - T, 1e-9)
    d, final = window_deviation(PLAN[name], STARTS[name], s)
    over = np.nonzero(d > mc.TONE_TOL * final)[0]
    return 0.0 if over.size == 0 else s[over[-1]] + T


def write(folder, cols, name=mc.RECORD):
    np.savetxt(folder / name, cols, fmt="%.8e")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def figures(stdout):
    return {l.split("=")[0].strip(): float(l.split("=")[1]) for l in stdout.splitlines()}


# settled record

def test_closed_form_answers():
    """The plan's known answers: cm exits 20 mV at tau ln(e0/20 mV), the tone as its closed form."""
    assert 3e-6 * np.log(0.05 / 0.02) == pytest.approx(2.749e-6, abs=1e-9)
    assert 30e-6 < expected_tone_settle("rng_up") < 45e-6
    assert expected_tone_settle("rng_down") == 0.0


def test_post_prints_each_change_and_the_worst(tmp_path):
    t = grid()
    write(tmp_path, synthetic(t))
    p = run_post(tmp_path)
    assert p.returncode == 0, p.stderr
    got = figures(p.stdout)
    assert list(got) == ["mode_rng_up_cm_us", "mode_rng_up_tone_us", "mode_gain_r1_db", "mode_phase_r1_deg",
                         "mode_rng_down_cm_us", "mode_rng_down_tone_us", "mode_gain_r0_db", "mode_phase_r0_deg",
                         "mode_code_cm_us", "mode_code_tone_us", "mode_gain_c31_db", "mode_phase_c31_deg",
                         "settle_us"]
    step_us = mc.STEP_N * T / mc.N_PERIOD * 1e6

    for name in ("rng_up", "rng_down", "code"):
        node, e0, tau = PLAN[name]["cm"]
        assert got[f"mode_{name}_cm_us"] == pytest.approx(tau * np.log(abs(e0) / 0.02) * 1e6, abs=2e-3)
        want = expected_tone_settle(name) * 1e6
        assert want - step_us - 1e-3 <= got[f"mode_{name}_tone_us"] <= want + 1e-3

    for name, state in (("rng_up", "r1"), ("rng_down", "r0"), ("code", "c31")):
        assert got[f"mode_gain_{state}_db"] == pytest.approx(PLAN[name]["g"], abs=2e-3)
        assert got[f"mode_phase_{state}_deg"] == pytest.approx(PLAN[name]["ph"], abs=0.02)
    assert got["settle_us"] == max(v for k, v in got.items() if k.endswith("_us") and k != "settle_us")


def test_cm_settle_is_zero_when_never_over_and_reads_the_worst_node():
    t = grid()
    cols = synthetic(t)
    assert mc.cm_settle(t, cols[:, 2:7], T1, T1 + mc.TSEG) == pytest.approx(3e-6 * np.log(2.5), abs=1e-9)
    cols[:, 3] += 0.019 * (t >= T1) * (t < T1 + 30e-6)         # node 2 near the limit, then off
    cols[:, 4] -= 0.025 * (t >= T1) * (t < T1 + 12e-6)         # node 3 over it until 12 us
    assert mc.cm_settle(t, cols[:, 2:7], T1, T1 + mc.TSEG) == pytest.approx(12e-6, abs=50e-9)
    assert mc.cm_settle(t, 0.01 * np.ones((t.size, 5)), T1, T1 + mc.TSEG) == 0.0


def test_tone_settle_is_zero_when_the_first_window_agrees():
    t = grid()
    cols = synthetic(t)
    ts, a = mc.tone_settle(t, cols[:, 1], T2, T2 + mc.TSEG)
    assert ts == 0.0
    g, ph = mc.gain_phase(a)
    assert g == pytest.approx(-6.1, abs=1e-3) and ph == pytest.approx(-13.0, abs=0.01)


# refused records

def refused(tmp_path, cols, match):
    write(tmp_path, cols)
    p = run_post(tmp_path)
    assert p.returncode != 0
    assert p.stderr.strip().startswith("modechange_post:") and match in p.stderr, p.stderr
    assert "=" not in p.stdout
    return p


def test_post_refuses_a_tone_still_moving_at_the_segment_end(tmp_path):
    plan = dict(PLAN, code=dict(PLAN["code"], tau=40e-6, b=0.5))
    refused(tmp_path, synthetic(grid(), plan), "unsettled")


def test_post_refuses_a_common_mode_still_out_at_the_segment_end(tmp_path):
    plan = dict(PLAN, rng_down=dict(PLAN["rng_down"], cm=(4, 0.05, 200e-6)))
    refused(tmp_path, synthetic(grid(), plan), "unsettled")


def test_post_refuses_a_common_mode_leaving_the_limit_in_the_guard(tmp_path):
    plan = dict(PLAN, rng_up=dict(PLAN["rng_up"], cm=(0, 0.02 * np.exp(1.0), 115e-6)))
    refused(tmp_path, synthetic(grid(), plan), "unsettled")


def test_post_refuses_a_short_record(tmp_path):
    refused(tmp_path, synthetic(grid(t_end=mc.T_END - 5e-6)), "record ends at")


def test_post_refuses_a_record_whose_pins_miss_the_plan(tmp_path):
    t = grid()
    cols = synthetic(t)
    cols[:, 7] = np.where(t < T2, ramp(t, T1 + 10e-6, True), ramp(t, T2, False))
    refused(tmp_path, cols, "pin rng changes up at 30.0")
    cols = synthetic(t)
    cols[:, 8] = 0.0
    refused(tmp_path, cols, "pin d0 never rises")


def test_post_refuses_an_absent_tone(tmp_path):
    cols = synthetic(grid())
    cols[:, 1] = 0.0
    refused(tmp_path, cols, "absent")


def test_post_fails_on_a_missing_record(tmp_path):
    p = run_post(tmp_path)
    assert p.returncode != 0 and "modechange_post:" in p.stderr and "not found" in p.stderr


def test_post_fails_on_a_garbled_line(tmp_path):
    write(tmp_path, synthetic(grid()))
    lines = (tmp_path / mc.RECORD).read_text().splitlines()
    lines[301] = lines[301].replace("e", "x", 1)
    (tmp_path / mc.RECORD).write_text("\n".join(lines) + "\n")
    p = run_post(tmp_path)
    assert p.returncode != 0 and ":302: non-numeric" in p.stderr and "=" not in p.stdout


def test_post_fails_on_a_record_of_other_columns(tmp_path):
    write(tmp_path, synthetic(grid())[:, :7])
    p = run_post(tmp_path)
    assert p.returncode != 0 and "columns, expected 9" in p.stderr


def test_post_refuses_a_tone_disturbed_near_the_segment_end(tmp_path):
    """A 2 % burst 95 to 100 us after the change: windows ending up to 120 us hold it."""
    t = grid()
    cols = synthetic(t)
    late = (t >= T3 + 95e-6) & (t < T3 + 100e-6)
    cols[late, 1] *= 1.08         # 8 % over a quarter of a window: 2 %
    refused(tmp_path, cols, "unsettled")
