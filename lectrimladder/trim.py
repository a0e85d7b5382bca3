"""Production trim of the passband edge."""

import operator

from .measure import edge_hz, gain_at_db


class TrimError(RuntimeError):
    """The trim cannot reach its target (no bracket, wrong slope, or a failed probe)."""


# The gain at 1 MHz is no trim target: with 1 MHz anywhere from 0.65 to 1.0 of
# the edge it ripples about -0.5 dB by itself. Each probe is therefore one AC
# sweep, and the search bisects on its edge (design review R2).
def trim_search(probe, target_hz=1e6, lo=0, hi=31):
    """Code whose edge lies nearest target_hz; probe(code) -> (f, h) of one AC sweep."""
    try:
        lo, hi = operator.index(lo), operator.index(hi)
    except TypeError:
        raise ValueError(f"codes must be integers, got lo={lo!r}, hi={hi!r}") from None
    if lo >= hi:
        raise ValueError(f"need lo < hi, got lo={lo}, hi={hi}")
    if not target_hz > 0:
        raise ValueError(f"target_hz must be positive, got {target_hz}")

    # probe each code once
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

    # probe the ends: edges rise with code and bracket the target
    e_lo, e_hi = edge_at(lo), edge_at(hi)
    if e_lo > e_hi:
        raise TrimError(
            f"edge falls with code: {e_lo / 1e6:.4f} MHz at code {lo}, "
            f"{e_hi / 1e6:.4f} MHz at code {hi} (swapped DAC bits or polarity?)")
    if not e_lo <= target_hz <= e_hi:
        raise TrimError(
            f"codes {lo}..{hi} do not bracket {target_hz / 1e6:.4f} MHz: edges span "
            f"{e_lo / 1e6:.4f} .. {e_hi / 1e6:.4f} MHz")

    # bisect, keeping edge(a) <= target <= edge(b)
    a, b = lo, hi
    while b - a > 1:
        m = (a + b) // 2
        if edge_at(m) < target_hz:
            a = m
        else:
            b = m

    # Round to the nearer neighbour, not down: one LSB is about 2 % of the edge.
    code = a if abs(edge_at(a) - target_hz) <= abs(edge_at(b) - target_hz) else b

    # read the gain at the target from the chosen sweep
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
