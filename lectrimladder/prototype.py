"""Elliptic LC prototype and its gm-C signal-flow graph."""

import numpy as np
from numpy.polynomial import Polynomial
from scipy import signal

# equal-terminated ladder, Rs = RL = 1 ohm, edge at 1 rad/s:
#   Vs --Rs--+--( L2 || C2 )--+--( L4 || C4 )--+-- V5
#            |                |                |
#            C1               C3               C5   RL
ORDER = 5
RP_DB = 0.5
RS_DB = 50.0

ELEMENTS = ("C1", "C2", "L2", "C3", "C4", "L4", "C5")
NODE_CAPS = ("c1", "c2", "l2", "c3", "c4", "l4", "c5")

# relative size of a polynomial remainder that still counts as an exact division
_EXACT = 1e-9


def _mirror(p):
    """p(s) -> p(-s)."""
    c = p.coef
    return Polynomial(c * (-1.0) ** np.arange(len(c)))


def _poly_sqrt(r):
    """Polynomial square root, from the top coefficient down: r = g*g."""
    n = len(r) - 1
    if n % 2 or r[-1] <= 0:
        raise ValueError("polynomial has no real square root (odd degree or negative lead)")
    m = n // 2
    g = np.zeros(m + 1)
    g[m] = np.sqrt(r[n])
    for j in range(m - 1, -1, -1):
        acc = sum(g[i] * g[m + j - i] for i in range(j + 1, m))
        g[j] = (r[m + j] - acc) / (2.0 * g[m])
    resid = np.polynomial.polynomial.polymul(g, g) - r
    if np.max(np.abs(resid)) > _EXACT * np.max(np.abs(r)):
        raise ValueError("|S11|^2 numerator is not a perfect square: reflection zeros off the j axis")
    return g


def _exact_div(num, den, what):
    """num / den, which must divide exactly."""
    q, r = divmod(num, den)
    if np.max(np.abs(r.coef)) > _EXACT * np.max(np.abs(num.coef)):
        raise ValueError(f"zero shifting failed at {what}: remainder {r.coef}")
    return q


def _realize(D, F, wz_pair):
    """Extract C1, L2||C2, C3, L4||C4, C5 from Y_in = (D-F)/(D+F) by zero shifting."""
    s = Polynomial([0.0, 1.0])
    num, den = D - F, D + F            # Y_in = num/den, deg num = deg den + 1
    el = {}
    for shunt, (cap, ind), wz in zip(("C1", "C3"), (("C2", "L2"), ("C4", "L4")), wz_pair):
        jw = 1j * wz
        # partial removal of the shunt C: Y - s C vanishes at j wz
        c_sh = (num(jw) / den(jw) / jw).real
        el[shunt] = c_sh
        num = num - c_sh * s * den
        tank = Polynomial([wz * wz, 0.0, 1.0])
        num_r = _exact_div(num, tank, f"shunt {shunt}")
        # Z = den/num = (s/C)/(s^2 + wz^2) + Z_rest: the residue gives 1/C
        inv_c = (den(jw) / num_r(jw) / jw).real
        el[cap] = 1.0 / inv_c
        el[ind] = inv_c / (wz * wz)
        rest = _exact_div(den - inv_c * s * num_r, tank, f"tank {cap}, {ind}")
        num, den = num_r, rest          # Y_rest = num_r/rest
    # what is left must be s C5 + 1/RL with RL = 1
    q = _exact_div(num, den, "C5 || RL")
    if q.degree() != 1 or abs(q.coef[0] - 1.0) > 1e-6:
        raise ValueError(f"ladder does not end in s C5 + 1: {q.coef}")
    el["C5"] = q.coef[1]
    return el


# derivation in doc/notes/ladder-synthesis.md
def elliptic_prototype(order=ORDER, rp_db=RP_DB, rs_db=RS_DB):
    """Normalized element values (F, H at 1 rad/s) by Darlington synthesis."""
    if order != 5:
        raise ValueError(f"the ladder topology holds a fifth-order filter only, got order={order}")
    if not (rp_db > 0 and rs_db > rp_db):
        raise ValueError(f"need 0 < rp_db < rs_db, got rp_db={rp_db}, rs_db={rs_db}")

    # H_e = N/D; equal terminations: |S21|^2 = |2 H|^2 = |H_e|^2
    z, p, k = signal.ellip(order, rp_db, rs_db, 1.0, analog=True, output="zpk")
    D = Polynomial(np.real(np.poly(p))[::-1])
    N = Polynomial(np.real(np.poly(z))[::-1]) * k

    # F(s) F(-s) = D(s) D(-s) - N(s) N(-s); F odd: -F(s) F(-s) = F(s)^2 = s^2 G(s^2)^2
    f2 = -(D * _mirror(D) - N * _mirror(N)).coef
    if np.max(np.abs(f2[1::2])) > _EXACT * np.max(np.abs(f2)) or abs(f2[0]) > _EXACT:
        raise ValueError("reflection polynomial is not odd: expected an odd-order response with H(0) = 1")
    g = _poly_sqrt(f2[2::2])
    fc = np.zeros(2 * len(g))
    fc[1::2] = g                     # F = s G(s^2)
    F = Polynomial(fc)
    F = F * (-np.sign(F.coef[-1]) * np.sign(D.coef[-1]))   # lead of F = -lead of D: shunt C first

    # Remove the transmission zeros. For equal terminations both orders give positive
    # values, each the mirror image of the other; the higher zero goes in L2 || C2.
    wz = np.sort(np.abs(np.imag(z[np.imag(z) > 0])))
    for pair in (wz[::-1], wz):
        try:
            el = _realize(D, F, pair)
        except ValueError:
            continue
        if all(v > 0 for v in el.values()):
            return {key: float(el[key]) for key in ELEMENTS}
    raise ValueError("no ordering of the transmission zeros gives positive element values")


def ladder_response(el, w):
    """V5/Vs of the LC ladder (Rs = RL = 1) at angular frequencies w, by nodal analysis."""
    w = np.asarray(w, dtype=float)
    if w.size == 0 or not np.all(np.isfinite(w)) or np.any(w < 0):
        raise ValueError("w must be non-empty, finite and >= 0")
    missing = [k for k in ELEMENTS if k not in el]
    if missing:
        raise ValueError(f"element values missing: {missing}")
    shape = w.shape
    w = w.ravel()
    out = np.empty(w.size, dtype=complex)
    dc = w == 0
    out[dc] = 0.5                               # RL / (Rs + RL)

    # solve the nodes n1, n3, n5
    s = 1j * w[~dc]
    ya = 1.0 / (s * el["L2"]) + s * el["C2"]    # series tank n1-n3
    yb = 1.0 / (s * el["L4"]) + s * el["C4"]    # series tank n3-n5
    Y = np.zeros((s.size, 3, 3), dtype=complex)
    Y[:, 0, 0] = 1.0 + s * el["C1"] + ya
    Y[:, 0, 1] = Y[:, 1, 0] = -ya
    Y[:, 1, 1] = s * el["C3"] + ya + yb
    Y[:, 1, 2] = Y[:, 2, 1] = -yb
    Y[:, 2, 2] = s * el["C5"] + yb + 1.0
    I = np.zeros((s.size, 3), dtype=complex)
    I[:, 0] = 1.0                               # Norton source Vs/Rs, Vs = 1
    out[~dc] = np.linalg.solve(Y, I[..., None])[:, 2, 0]
    return out.reshape(shape)


def ideal_response(f_hz, f_edge_hz=1e6):
    """0.5 x scipy's elliptic response, with its passband edge at f_edge_hz."""
    f = np.asarray(f_hz, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("f_hz must be non-empty, finite and >= 0")
    if not (np.isfinite(f_edge_hz) and f_edge_hz > 0):
        raise ValueError(f"f_edge_hz must be positive, got {f_edge_hz}")
    z, p, k = signal.ellip(ORDER, RP_DB, RS_DB, 1.0, analog=True, output="zpk")
    _, h = signal.freqs_zpk(z, p, k, f.ravel() / f_edge_hz)
    return (0.5 * h).reshape(f.shape)


def node_caps(gm_s, f_edge_hz=1e6):
    """Per-side capacitances (F) of the gm-C ladder: g_k Gm / (2 pi f_edge)."""
    if not (np.isfinite(gm_s) and gm_s > 0 and np.isfinite(f_edge_hz) and f_edge_hz > 0):
        raise ValueError(f"gm_s and f_edge_hz must be positive, got {gm_s}, {f_edge_hz}")
    # Gm counted on the differential output current (design review R1)
    unit = gm_s / (2.0 * np.pi * f_edge_hz)      # 3.98 pF at 25 uS, 1 MHz
    el = elliptic_prototype()
    return {key.lower(): el[key] * unit for key in ELEMENTS}


def sfg_response(caps, gm_s, f_hz, go_s=0.0):
    """V5/Vin of the gm-C signal-flow graph, go_s a loss at every node."""
    missing = [k for k in NODE_CAPS if k not in caps]
    if missing:
        raise ValueError(f"node capacitances missing: {missing}")
    if not (np.isfinite(gm_s) and gm_s > 0):
        raise ValueError(f"gm_s must be positive, got {gm_s}")
    if not (np.isfinite(go_s) and go_s >= 0):
        raise ValueError(f"go_s must be >= 0, got {go_s}")
    f = np.asarray(f_hz, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("f_hz must be non-empty, finite and >= 0")
    shape = f.shape
    s = 2j * np.pi * f.ravel()
    g, c = gm_s, caps

    # node equations, single-ended equivalent per side:
    #   n1: s c1 V1 + s c2 (V1 - V3)                  = Gm (Vin - V1 - V2) - go V1
    #   n2: s l2 V2                                   = Gm (V1 - V3)       - go V2
    #   n3: s c3 V3 + s c2 (V3 - V1) + s c4 (V3 - V5) = Gm (V2 - V4)       - go V3
    #   n4: s l4 V4                                   = Gm (V3 - V5)       - go V4
    #   n5: s c5 V5 + s c4 (V5 - V3)                  = Gm (V4 - V5)       - go V5
    A = np.zeros((s.size, 5, 5), dtype=complex)
    A[:, 0, 0] = s * (c["c1"] + c["c2"]) + g + go_s
    A[:, 0, 1] = g
    A[:, 0, 2] = -s * c["c2"]
    A[:, 1, 0] = -g
    A[:, 1, 1] = s * c["l2"] + go_s
    A[:, 1, 2] = g
    A[:, 2, 0] = -s * c["c2"]
    A[:, 2, 1] = -g
    A[:, 2, 2] = s * (c["c3"] + c["c2"] + c["c4"]) + go_s
    A[:, 2, 3] = g
    A[:, 2, 4] = -s * c["c4"]
    A[:, 3, 2] = -g
    A[:, 3, 3] = s * c["l4"] + go_s
    A[:, 3, 4] = g
    A[:, 4, 2] = -s * c["c4"]
    A[:, 4, 3] = -g
    A[:, 4, 4] = s * (c["c5"] + c["c4"]) + g + go_s
    b = np.zeros((s.size, 5, 1), dtype=complex)
    b[:, 0, 0] = g                                  # Gm Vin, Vin = 1
    return np.linalg.solve(A, b)[:, 4, 0].reshape(shape)
