"""Production trim of the passband edge (architecture section 5, design review R2).

The gain at 1 MHz against 10 kHz is no trim target: with 1 MHz anywhere from
0.65 to 1.0 of the edge it ripples about -0.5 dB by itself. Each probe is
therefore one AC sweep at one code, and the search bisects on that sweep's
edge (highest -0.5 dB crossing), which rises with the code:

    1. probe lo and hi; their edges must rise with code and bracket the target
    2. bisect: edge(m) < target -> the answer lies above m, else at or below m
    3. end on whichever of the two neighbouring codes has its edge nearer the
       target (one LSB is about 2 % of the edge: round, don't truncate)
"""

import operator

from .measure import edge_hz, gain_at_db


class TrimError(RuntimeError):
    """The trim cannot reach its target (no bracket, wrong slope, or a failed probe)."""


def trim_search(probe, target_hz=1e6, lo=0, hi=31):
    """Trim code whose AC edge lies nearest target_hz.

    probe(code) -> (f, h): one AC sweep of the filter at that code.
    Returns {code, edge_hz, gain_1mhz_db, probes: [(code, edge_hz), ...], n_probes}.
    """
    try:
        lo, hi = operator.index(lo), operator.index(hi)
    except TypeError:
        raise ValueError(f"codes must be integers, got lo={lo!r}, hi={hi!r}") from None
    if lo >= hi:
        raise ValueError(f"need lo < hi, got lo={lo}, hi={hi}")
    if not target_hz > 0:
        raise ValueError(f"target_hz must be positive, got {target_hz}")

    sweeps = {}
    probes = []

    def edge_at(code):
        if code not in sweeps:
            f, h = probe(code)
            try:
                edge = edge_hz(f, h)
            except ValueError as exc:
                raise TrimError(f"code {code}: no edge measured from the probe sweep: {exc}") from exc
            sweeps[code] = (f, h, edge)
            probes.append((code, edge))
        return sweeps[code][2]

    e_lo, e_hi = edge_at(lo), edge_at(hi)
    if e_lo > e_hi:
        raise TrimError(
            f"edge falls with code: {e_lo / 1e6:.4f} MHz at code {lo}, "
            f"{e_hi / 1e6:.4f} MHz at code {hi} (swapped DAC bits or polarity?)")
    if not e_lo <= target_hz <= e_hi:
        raise TrimError(
            f"codes {lo}..{hi} do not bracket {target_hz / 1e6:.4f} MHz: edges span "
            f"{e_lo / 1e6:.4f} .. {e_hi / 1e6:.4f} MHz")

    a, b = lo, hi                    # edge(a) <= target <= edge(b)
    while b - a > 1:
        m = (a + b) // 2
        if edge_at(m) < target_hz:
            a = m
        else:
            b = m

    code = a if abs(edge_at(a) - target_hz) <= abs(edge_at(b) - target_hz) else b
    f, h, edge = sweeps[code]
    try:
        gain = gain_at_db(f, h, target_hz)
    except ValueError as exc:
        raise TrimError(f"code {code}: no gain at {target_hz:g} Hz from the probe sweep: {exc}") from exc
    return {
        "code": code,
        "edge_hz": float(edge),
        "gain_1mhz_db": float(gain),
        "probes": list(probes),
        "n_probes": len(probes),
    }
