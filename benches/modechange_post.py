#!/usr/bin/env python3
"""modechange bench post: common-mode and tone settling after each pin change."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lectrimladder.measure import read_columns  # noqa: E402

RECORD = "modechange.txt"
# columns: time, v(outp)-v(outn), common mode less vcm of n1..n5, v(rng), v(d0)
NCOLS = 9

# plan of benches/modechange.sp: changes at T1, T1 + TSEG, T1 + 2 TSEG, end at T1 + 3 TSEG
T1 = 20e-6
TSEG = 120e-6
T_END = T1 + 3 * TSEG
# (name, pin column, pin edge, change time, label of the segment's state)
CHANGES = (
    ("rng_up", 7, +1, T1, "r1"),
    ("rng_down", 7, -1, T1 + TSEG, "r0"),
    ("code", 8, +1, T1 + 2 * TSEG, "c31"),
)
PIN_TOL_S = 1e-6          # a pin's mid-level crossing against the plan
T_EPS = 1e-12             # a record's times hold 8 or 9 digits

# tone: 50 kHz, 50 mV differential peak, va*sin(w t) into the macro
F_TONE = 50e3
VA = 0.05
PERIOD = 1 / F_TONE
N_PERIOD = 2000           # 10 ns grid: 2000 points a period
STEP_N = 50               # windows stepped by 0.5 us
TONE_TOL = 0.01           # of the final window's magnitude
TONE_FLOOR = 1e-3         # of va: below it the tone is absent
# still moving: the final window against the one GUARD_S earlier; a drift of
# a quarter of TONE_TOL in 10 us leaves under TONE_TOL to come if tau < 45 us
DRIFT_TOL = TONE_TOL / 4

CM_LIMIT = 0.02           # V, |cm - vcm| of the worst node
GUARD_S = 10e-6           # a settle within this of the segment's end is still moving


def record(t, cols):
    """Check a record against the plan: increasing time, as long as planned."""
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("record's time is not increasing")
    if t[0] > 0:
        raise ValueError(f"record starts at {t[0] * 1e6:.3f} us, not at 0")
    if t[-1] < T_END * (1 - 1e-9):
        raise ValueError(f"record ends at {t[-1] * 1e6:.3f} us, the plan runs to {T_END * 1e6:.3f} us")
    keep = np.append(np.diff(t) > 0, True)   # repeated points: keep the last
    return t[keep], cols[keep]


def pin_edges(t, p, name):
    """Times and signs of a pin's crossings of half its highest level."""
    top = p.max()
    if not top > 0:
        raise ValueError(f"pin {name} never rises")
    s = np.sign(p - top / 2)
    i = np.nonzero(s[:-1] * s[1:] < 0)[0]
    tc = t[i] + (top / 2 - p[i]) * (t[i + 1] - t[i]) / (p[i + 1] - p[i])
    return tc, np.sign(p[i + 1] - p[i]).astype(int)


def check_pins(t, cols):
    """Each planned change seen on its pin within PIN_TOL_S, and no other."""
    for col, name in ((7, "rng"), (8, "d0")):
        tc, sign = pin_edges(t, cols[:, col], name)
        plan = [(tch, edge) for _, c, edge, tch, _ in CHANGES if c == col]
        if len(tc) != len(plan) or any(abs(a - tp) > PIN_TOL_S or e != ep
                                       for a, e, (tp, ep) in zip(tc, sign, plan)):
            seen = ", ".join(f"{'up' if e > 0 else 'down'} at {a * 1e6:.3f} us" for a, e in zip(tc, sign))
            want = ", ".join(f"{'up' if e > 0 else 'down'} at {tp * 1e6:.3f} us" for tp, e in plan)
            raise ValueError(f"pin {name} changes {seen or 'never'}; the plan: {want}")


def cm_settle(t, err, t0, t1):
    """Last time after t0 that the worst |cm - vcm| exceeds CM_LIMIT, from t0 (0 if never)."""
    seg = (t >= t0) & (t < t1 - T_EPS)   # the sample at t1 is the next change's
    ts, e = t[seg], np.abs(err[seg]).max(axis=1)
    over = np.nonzero(e > CM_LIMIT)[0]
    if over.size == 0:
        return 0.0
    k = over[-1]
    if k == ts.size - 1:
        raise ValueError(f"common mode {e[k] * 1e3:.1f} mV from vcm at the segment's end, "
                         f"over {CM_LIMIT * 1e3:g} mV: unsettled")
    # the exit through CM_LIMIT, linear between the samples
    tx = ts[k] + (e[k] - CM_LIMIT) * (ts[k + 1] - ts[k]) / (e[k] - e[k + 1])
    if tx > t1 - GUARD_S:
        raise ValueError(f"common mode leaves {CM_LIMIT * 1e3:g} mV at {(tx - t0) * 1e6:.2f} us, "
                         f"within {GUARD_S * 1e6:g} us of the segment's end: unsettled")
    return tx - t0


def tone_windows(t, v, t0, t1):
    """Window ends (from t0) and complex amplitudes of the tone over one period, stepped along [t0, t1]."""
    h = PERIOD / N_PERIOD
    m = int(round((t1 - t0) / h))
    if (m - N_PERIOD) % STEP_N or m < N_PERIOD:
        raise ValueError(f"segment of {(t1 - t0) * 1e6:g} us is not a whole number of window steps")
    tu = t0 + h * np.arange(m)
    # A = (2/T) integral of v exp(-j w t) over a period: one DFT bin of the uniform grid
    z = np.interp(tu, t, v) * np.exp(-2j * np.pi * F_TONE * tu)
    c = np.concatenate(([0], np.cumsum(z)))
    starts = np.arange(0, m - N_PERIOD + 1, STEP_N)
    a = 2 * (c[starts + N_PERIOD] - c[starts]) / N_PERIOD
    return (starts + N_PERIOD) * h, a


def tone_settle(t, v, t0, t1):
    """Settle time of the tone after t0 and its final window's amplitude.

    The end of the last window that differs from the final one by over
    TONE_TOL of its magnitude; 0 when the first window, from t0, already agrees.
    """
    ends, a = tone_windows(t, v, t0, t1)
    final = a[-1]
    if not abs(final) > TONE_FLOOR * VA:
        raise ValueError(f"tone of {abs(final) * 1e3:.4f} mV in the final window: absent")
    back = int(round(GUARD_S / (ends[1] - ends[0])))
    drift = abs(a[-1 - back] - final) / abs(final)
    if drift > DRIFT_TOL:
        raise ValueError(f"the tone's final window differs from the one {GUARD_S * 1e6:g} us before it by "
                         f"{drift:.2%}, over {DRIFT_TOL:.2%}: unsettled")
    moving = np.nonzero(np.abs(a - final) > TONE_TOL * abs(final))[0]
    if moving.size == 0:
        return 0.0, final
    end = ends[moving[-1]]
    if end > t1 - t0 - GUARD_S:
        raise ValueError(f"the tone's window ending {end * 1e6:.2f} us after the change differs from the "
                         f"final window by over {TONE_TOL:.0%}: unsettled")
    return end, final


def gain_phase(a):
    """Gain in dB and phase in degrees (-180, 180] of the output against va*sin(w t)."""
    r = a / (VA * np.exp(-0.5j * np.pi))
    return 20 * np.log10(abs(r)), float(np.degrees(np.angle(r)))


def measure(t, cols):
    """Figures of a record, in the order printed."""
    t, cols = record(t, cols)
    check_pins(t, cols)
    out, worst = [], 0.0
    for name, _, _, t0, state in CHANGES:
        t1 = t0 + TSEG
        cm = cm_settle(t, cols[:, 2:7], t0, t1)
        tone, a = tone_settle(t, cols[:, 1], t0, t1)
        g, ph = gain_phase(a)
        out += [(f"mode_{name}_cm_us", cm * 1e6), (f"mode_{name}_tone_us", tone * 1e6),
                (f"mode_gain_{state}_db", g), (f"mode_phase_{state}_deg", ph)]
        worst = max(worst, cm, tone)
    return out + [("settle_us", worst * 1e6)]


def main():
    run = os.environ.get("SIGNOFF_DIR", os.environ.get("SPICERUN_DIR", "."))
    d = read_columns(os.path.join(run, RECORD), NCOLS)
    for name, x in measure(d[:, 0], d):
        print(f"{name} = {x:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as e:
        sys.exit(f"modechange_post: {e}")
