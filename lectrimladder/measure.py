"""Filter measurements from ngspice results."""

import os

import numpy as np
from scipy.interpolate import CubicSpline

MIN_POINTS = 3
# an .ac sweep's end points are written with 7 significant digits
_BAND_TOL = 1e-6

# Every measurement raises ValueError, with the reason, on an input that it
# cannot measure, so that no figure is reported that was not measured.


def _sweep(f, h, name="h"):
    """Check a sweep: 1-D, finite, positive, strictly increasing f."""
    try:
        f = np.asarray(f, dtype=float)
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"sweep is not numeric: {exc}") from None
    if f.ndim != 1 or h.ndim != 1:
        raise ValueError(f"f and {name} must be 1-D, got shapes {f.shape} and {h.shape}")
    if f.size != h.size:
        raise ValueError(f"f has {f.size} points but {name} has {h.size}")
    if f.size < MIN_POINTS:
        raise ValueError(f"sweep has {f.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError(f"sweep holds non-finite values (nan or inf) in f or {name}")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be strictly increasing (unsorted or repeated points)")
    return f, h


def _covered(f, x, what):
    """Clamp x onto the sweep within rounding of its ends."""
    if not np.isfinite(x) or x <= 0:
        raise ValueError(f"{what} must be a positive frequency, got {x}")
    if x < f[0] * (1 - _BAND_TOL) or x > f[-1] * (1 + _BAND_TOL):
        raise ValueError(f"{what} = {x:g} Hz lies outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    return min(max(x, f[0]), f[-1])


def _db(h):
    mag = np.abs(h)
    if np.any(mag == 0):
        raise ValueError("|H| is exactly zero at some point: cannot take dB")
    return 20.0 * np.log10(mag)


# dB interpolated linearly in log f
def _interp_db(f, g, x):
    return float(np.interp(np.log(x), np.log(f), g))


def _band_db(f, g, f_lo, f_hi):
    """dB over [f_lo, f_hi]: the points inside and interpolated ends."""
    if not f_lo < f_hi:
        raise ValueError(f"band must have f_lo < f_hi, got {f_lo:g} .. {f_hi:g} Hz")
    lo = _covered(f, f_lo, "band start")
    hi = _covered(f, f_hi, "band end")
    inside = (f > lo) & (f < hi)
    return np.concatenate(([_interp_db(f, g, lo)], g[inside], [_interp_db(f, g, hi)]))


def rel_db(f, h, ref_hz=10e3):
    """|h| in dB relative to |h| at ref_hz (array over f)."""
    f, h = _sweep(f, h)
    g = _db(h)
    ref = _covered(f, ref_hz, "ref_hz")
    return g - _interp_db(f, g, ref)


def edge_hz(f, h, ref_hz=10e3, drop_db=0.5):
    """Highest frequency at which |H|/|H(ref)| falls through -drop_db."""
    if not (np.isfinite(drop_db) and drop_db > 0):
        raise ValueError(f"drop_db must be positive, got {drop_db}")
    f, h = _sweep(f, h)
    g = rel_db(f, h, ref_hz)
    level = -drop_db
    below = g < level
    if not below[-1]:
        raise ValueError(
            f"sweep ends at {g[-1]:.3f} dB, above {level:g} dB at {f[-1]:g} Hz: "
            "the edge may lie beyond the sweep")

    # take the last crossing, interpolated in log f
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    if falls.size == 0:
        raise ValueError(f"|H| never falls through {level:g} dB within the sweep")
    i = falls[-1]
    x0, x1 = np.log(f[i]), np.log(f[i + 1])
    x = x0 + (level - g[i]) * (x1 - x0) / (g[i + 1] - g[i])
    return float(np.exp(x))


def ripple_db(f, h, f_lo=10e3, f_hi=0.9e6):
    """Max minus min of |H| in dB over [f_lo, f_hi]."""
    f, h = _sweep(f, h)
    band = _band_db(f, _db(h), f_lo, f_hi)
    return float(band.max() - band.min())


def atten_db(f, h, f_lo=2e6, f_hi=5e6, ref_hz=10e3):
    """Least attenuation over [f_lo, f_hi]: |H(ref)| / max |H| in dB."""
    f, h = _sweep(f, h)
    g = rel_db(f, h, ref_hz)
    return float(-_band_db(f, g, f_lo, f_hi).max())


def gain_at_db(f, h, f0, ref_hz=10e3):
    """|H(f0)| relative to |H(ref)| in dB."""
    f, h = _sweep(f, h)
    g = rel_db(f, h, ref_hz)
    return _interp_db(f, g, _covered(f, f0, "f0"))


def last_peak_db(f, h, ref_hz=10e3):
    """Relative dB of the highest passband peak (design review R7)."""
    f, h = _sweep(f, h)
    g = rel_db(f, h, ref_hz)

    # Search below the -3 dB point, not the -0.5 dB edge: once loss sags the
    # last peak under -0.5 dB the edge reading jumps down, and this peak must
    # still be the one reported.
    bound = edge_hz(f, h, ref_hz, drop_db=3.0)
    i = np.arange(1, f.size - 1)
    peaks = i[(g[i] > g[i - 1]) & (g[i] >= g[i + 1]) & (f[i] < bound)]
    if peaks.size == 0:
        raise ValueError("no passband peak (local maximum of |H|) below the -3 dB point")

    # refine by a parabola in log f through three samples
    k = peaks[-1]
    x = np.log(f[k - 1:k + 2])
    a, b, c = np.polyfit(x - x[1], g[k - 1:k + 2], 2)
    if a < 0:
        return float(c - b * b / (4.0 * a))
    return float(g[k])


def im3_dbc(t, v, f1=300e3, f2=330e3, grid_hz=30e3, periods=2):
    """IM3 in dBc of a coherent two-tone record of the differential output."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"record is not numeric: {exc}") from None
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"t and v must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 16:
        raise ValueError(f"record has {t.size} points, too short for an FFT")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds non-finite values (nan or inf)")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise ValueError("time must be non-decreasing (record is unsorted)")
    if not (f1 > 0 and f2 > 0 and f1 != f2 and grid_hz > 0 and periods >= 1):
        raise ValueError(f"bad tone plan: f1={f1}, f2={f2}, grid_hz={grid_hz}, periods={periods}")
    lo_tone, hi_tone = min(f1, f2), max(f1, f2)
    f_im_lo, f_im_hi = 2 * lo_tone - hi_tone, 2 * hi_tone - lo_tone
    if f_im_lo <= 0:
        raise ValueError(f"2 f1 - f2 = {f_im_lo:g} Hz is not a positive frequency")

    # drop repeated time points, keeping the last value
    keep = np.append(dt > 0, True)
    t, v = t[keep], v[keep]

    # window the last `periods` periods of grid_hz
    window = periods / grid_hz
    t_end = t[-1]
    t_start = t_end - window
    if t[0] > t_start + 1e-9 * window:
        raise ValueError(
            f"record spans {t_end - t[0]:.4g} s, shorter than the {window:.4g} s window "
            f"({periods} periods of {grid_hz:g} Hz)")

    # place the tones on FFT bins
    bins = []
    for name, ftone in (("f1", f1), ("f2", f2)):
        k = ftone * window
        if abs(k - round(k)) > 1e-6:
            raise ValueError(f"{name} = {ftone:g} Hz is not on an FFT bin of the {window:.4g} s window")
        bins.append(int(round(k)))
    k1, k2 = bins

    # resample the non-uniform record by a cubic spline
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    n = max(1024, 2 * ((t.size - first + 1) // 2))
    if f_im_hi * window >= n // 2:
        raise ValueError("IM3 product lies above the resampled grid's Nyquist frequency")
    tu = t_start + window * np.arange(n) / n
    vu = CubicSpline(t[first:], v[first:])(tu)

    # IM3 = max |V(2 f1 - f2)|, |V(2 f2 - f1)| over min |V(f1)|, |V(f2)|
    spec = np.abs(np.fft.rfft(vu)) * 2.0 / n
    tones = min(spec[k1], spec[k2])
    products = max(spec[2 * k1 - k2], spec[2 * k2 - k1])
    if tones == 0:
        raise ValueError("a tone is absent from the record")
    if products == 0:
        raise ValueError("IM3 products are exactly zero: the record carries no distortion or noise floor")
    return float(20.0 * np.log10(products / tones))


def _power_law_integral(fa, fb, sa, sb):
    """Integral of a power-law density between points (trapezoid at zeros)."""
    fa, fb, sa, sb = map(np.asarray, (fa, fb, sa, sb))
    out = 0.5 * (sa + sb) * (fb - fa)
    pos = (sa > 0) & (sb > 0)
    r = fb[pos] / fa[pos]
    # S(f) = sa (f/fa)^(k1 - 1): integral sa fa (r^k1 - 1)/k1, or sa fa ln r at k1 = 0
    k1 = np.log(sb[pos] / sa[pos]) / np.log(r) + 1.0
    flat = np.abs(k1) < 1e-9
    pl = np.where(flat, sa[pos] * fa[pos] * np.log(r),
                  sa[pos] * fa[pos] * (r ** k1 - 1.0) / np.where(flat, 1.0, k1))
    out[pos] = pl
    return out


def _density_at(f, s, x):
    """Power density at x: power law, or linear where it touches zero."""
    i = min(max(np.searchsorted(f, x) - 1, 0), f.size - 2)
    fa, fb, sa, sb = f[i], f[i + 1], s[i], s[i + 1]
    if sa > 0 and sb > 0:
        return float(sa * (x / fa) ** (np.log(sb / sa) / np.log(fb / fa)))
    return float(sa + (sb - sa) * (x - fa) / (fb - fa))


def integrated_noise_vrms(f, vn, f_lo=1e3, f_hi=1e6):
    """RMS noise over [f_lo, f_hi] from a density vn in V/sqrt(Hz)."""
    f, vn_c = _sweep(f, vn, "vn")
    if np.any(np.abs(vn_c.imag) > 0):
        raise ValueError("noise density must be real")
    vn = vn_c.real
    if np.any(vn < 0):
        raise ValueError("noise density must be >= 0")
    if not f_lo < f_hi:
        raise ValueError(f"band must have f_lo < f_hi, got {f_lo:g} .. {f_hi:g} Hz")
    lo = _covered(f, f_lo, "band start")
    hi = _covered(f, f_hi, "band end")

    # vn_rms = sqrt(integral of vn^2 df), vn^2 a power law between points
    # (exact for flat and 1/f stretches)
    s = vn * vn
    inside = (f > lo) & (f < hi)
    fb = np.concatenate(([lo], f[inside], [hi]))
    sb = np.concatenate(([_density_at(f, s, lo)], s[inside], [_density_at(f, s, hi)]))
    total = float(np.sum(_power_law_integral(fb[:-1], fb[1:], sb[:-1], sb[1:])))
    return float(np.sqrt(total))


def _pair(f, h_a, h_b, name_a, name_b):
    """Two responses on one sweep, neither exactly zero."""
    f, h_a = _sweep(f, h_a, name_a)
    _, h_b = _sweep(f, h_b, name_b)
    for name, h in ((name_a, h_a), (name_b, h_b)):
        if np.any(h == 0):
            raise ValueError(f"{name} is exactly zero at some point: the ratio is undefined")
    return f, h_a, h_b


def iq_mismatch(f, h_i, h_q, f_lo=10e3, f_hi=0.9e6):
    """Largest |20 log10 |H_I/H_Q|| and |angle(H_I/H_Q)| (deg) over [f_lo, f_hi]."""
    f, h_i, h_q = _pair(f, h_i, h_q, "h_i", "h_q")

    # gain: dB of the ratio, interpolated linearly in log f
    gain = _band_db(f, _db(h_i) - _db(h_q), f_lo, f_hi)

    # phase: the ratio's angle unwrapped along f, interpolated the same way,
    # then wrapped to (-180, 180]
    phase = np.degrees(np.unwrap(np.angle(h_i * np.conj(h_q))))
    phase = _band_db(f, phase, f_lo, f_hi)
    phase = 180.0 - np.mod(180.0 - phase, 360.0)
    return float(np.abs(gain).max()), float(np.abs(phase).max())


def crosstalk_db(f, h_from, h_into, f_at):
    """20 log10(|h_from(f_at)| / |h_into(f_at)|): positive when the leak is below."""
    f, h_from, h_into = _pair(f, h_from, h_into, "h_from", "h_into")
    x = _covered(f, f_at, "f_at")
    return _interp_db(f, _db(h_from) - _db(h_into), x)


def read_columns(path, ncols):
    """Numeric array (rows x ncols) from an ngspice wrdata file."""
    if not isinstance(ncols, (int, np.integer)) or ncols < 1:
        raise ValueError(f"ncols must be a positive integer, got {ncols!r}")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"wrdata file not found: {path}")
    rows = []
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        for lineno, line in enumerate(fh, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != ncols:
                raise ValueError(f"{path}:{lineno}: {len(tokens)} columns, expected {ncols}")
            try:
                row = [float(tok) for tok in tokens]
            except ValueError:
                bad = next(tok for tok in tokens if not _is_float(tok))
                raise ValueError(
                    f"{path}:{lineno}: non-numeric token {bad!r} "
                    "(a header from 'set wr_vecnames' is not accepted)") from None
            if not all(np.isfinite(row)):
                raise ValueError(f"{path}:{lineno}: non-finite value in {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: file holds no data")
    return np.array(rows, dtype=float)


def _is_float(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_ac(path):
    """(f, H) from an .ac wrdata file (columns f, re, im)."""
    a = read_columns(path, 3)
    f, h = a[:, 0], a[:, 1] + 1j * a[:, 2]
    try:
        return _sweep(f, h)
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from None
