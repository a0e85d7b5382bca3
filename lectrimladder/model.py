"""Fit of the ota's Verilog-A model (model/ota_gmc.va)."""

import numpy as np

MIN_POINTS = 5
# Gm and g3: the odd fit's range of the differential input (V). It is 0.55 of
# V_L, past the largest swing at any internal node (x = 0.3 of V_L at 330 kHz).
GM_FIT_RANGE_V = 0.2
# largest RMS residual of a fit, against the RMS of what it fits
MAX_RESIDUAL = {"gm": 1e-3, "go": 0.01, "capacitance": 0.05, "lag": 0.01}

# Every fit raises ValueError, with the reason, on an input that it cannot
# fit, so that no parameter is reported that was not measured.


def _vectors(x, y, xname, yname, kind=float):
    """Check a sampled curve: 1-D, equal lengths, enough points, finite, x increasing."""
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=kind)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{xname} or {yname} is not numeric: {exc}") from None
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{xname} and {yname} must be 1-D, got shapes {x.shape} and {y.shape}")
    if x.size != y.size:
        raise ValueError(f"{xname} has {x.size} points but {yname} has {y.size}")
    if x.size < MIN_POINTS:
        raise ValueError(f"{x.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{xname} or {yname} holds non-finite values (nan or inf)")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{xname} must be strictly increasing (unsorted or repeated points)")
    return x, y


def _least_squares(basis, y, what):
    """Coefficients of y = basis @ c, and the RMS residual against the RMS of y."""
    c, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError(f"{what}: the points do not determine the fit (rank {rank} of {basis.shape[1]})")
    scale = np.sqrt(np.mean(y * y))
    if scale == 0:
        raise ValueError(f"{what}: the response is zero everywhere")
    residual = float(np.sqrt(np.mean((y - basis @ c) ** 2)) / scale)
    if residual > MAX_RESIDUAL[what]:
        raise ValueError(f"{what}: residual {residual:.3g} of the response, more than {MAX_RESIDUAL[what]:g}: "
                         "the curve does not have the fitted form")
    return c


def _odd_sweep(v, i, v_max, what):
    """Points of a DC sweep within |v| <= v_max, which must reach both ends."""
    v, i = _vectors(v, i, "v", "i")
    if not (np.isfinite(v_max) and v_max > 0):
        raise ValueError(f"{what}: the fit range must be positive, got {v_max}")
    tol = 1e-9 * v_max
    if v[0] > -v_max + tol or v[-1] < v_max - tol:
        raise ValueError(f"{what}: the sweep {v[0]:g} .. {v[-1]:g} V does not cover +-{v_max:g} V")
    inside = np.abs(v) <= v_max + tol
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"{what}: {np.count_nonzero(inside)} points within +-{v_max:g} V, "
                         f"at least {MIN_POINTS} are needed")
    return v[inside], i[inside]


def fit_gm(v, iod, v_max=GM_FIT_RANGE_V):
    """Gm, g3 (and g5) of iod = Gm v + g3 v^3 + g5 v^5 over |v| <= v_max.

    v is the differential input, iod = I_D3 - I_D4 the differential output
    current into the held outputs.
    """
    v, iod = _odd_sweep(v, iod, v_max, "gm")
    basis = np.column_stack([v, v ** 3, v ** 5])
    gm, g3, g5 = _least_squares(basis, iod, "gm")
    return {"gm": float(gm), "g3": float(g3), "g5": float(g5)}


def fit_go(vod, iod, v_max=None):
    """Output conductance per side from iod = -go vod + k vod^3.

    vod is the differential output voltage (each side vod/2 about vcm) and iod
    the differential current out of the outputs: each side sinks go vod/2.
    """
    vod, iod = _vectors(vod, iod, "vod", "iod")
    if v_max is None:
        v_max = min(-vod[0], vod[-1])
    vod, iod = _odd_sweep(vod, iod, v_max, "go")
    basis = np.column_stack([vod, vod ** 3])
    slope, _ = _least_squares(basis, iod, "go")
    return float(-slope)


def fit_capacitance(f, y, f_max=None):
    """C from Im(Y) = omega C, least squares over the sweep up to f_max.

    y is the admittance of one side: the AC current into it over its AC voltage.
    """
    f, y = _vectors(f, y, "f", "y", complex)
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    if f_max is not None:
        keep = f <= f_max * (1 + 1e-6)
        if np.count_nonzero(keep) < MIN_POINTS:
            raise ValueError(f"{np.count_nonzero(keep)} points up to {f_max:g} Hz, at least {MIN_POINTS} are needed")
        f, y = f[keep], y[keep]
    w = 2 * np.pi * f
    (c,) = _least_squares(w[:, None], y.imag, "capacitance")
    return float(c)


def fit_lag(f, gm):
    """Gm0 and tau of Gm(j omega) = Gm0 / (1 + j omega tau).

    Gm0/Gm(j omega) = 1 + j omega tau, so Re(1/Gm) gives 1/Gm0 and tau is the
    least-squares slope of Im(Gm0/Gm(j omega)) against omega.
    """
    f, gm = _vectors(f, gm, "f", "gm", complex)
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(gm == 0):
        raise ValueError("Gm is exactly zero at some point")
    w = 2 * np.pi * f
    z = 1.0 / gm
    gm0 = 1.0 / float(np.mean(z.real))

    # one pole leaves Re(Gm0/Gm) at 1; a second pole in the band does not
    spread = float(np.sqrt(np.mean((gm0 * z.real - 1.0) ** 2)))
    if spread > MAX_RESIDUAL["lag"]:
        raise ValueError(f"lag: Re(Gm0/Gm) strays {spread:.3g} from 1, more than {MAX_RESIDUAL['lag']:g}: "
                         "Gm has more than one pole in the band")
    (tau,) = _least_squares(w[:, None], (gm0 * z).imag, "lag")
    return {"gm0": gm0, "tau": float(tau)}


# parameters of model/ota_gmc.va, and the figure names the model bench prints
PARAMETERS = ("gm", "g3", "tau", "go", "cout", "cin")


def model_card(name, p):
    """.model card of model/ota_gmc.va with the fitted parameters."""
    missing = [k for k in PARAMETERS if k not in p]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    bad = [k for k in PARAMETERS if not np.isfinite(p[k])]
    if bad:
        raise ValueError(f"model parameters not finite: {', '.join(bad)}")
    return f".model {name} ota_gmc " + " ".join(f"{k}={p[k]:.6e}" for k in PARAMETERS)
