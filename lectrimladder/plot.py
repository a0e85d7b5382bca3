"""Datasheet curves."""

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter

from .measure import _sweep, integrated_noise_vrms

# 640 x 400 px PNGs on the Agg canvas, no pyplot state
SIZE_IN = (6.4, 4.0)
DPI = 100


def _gain_db(h):
    mag = np.abs(h)
    if np.any(mag == 0):
        raise ValueError("|H| is exactly zero at some point: cannot plot dB")
    return 20.0 * np.log10(mag)


def plot_ac(path_png, f, h, f_ideal=None, h_ideal=None, title=""):
    """Gain in dB against log f, with a zoom on the passband."""
    f, h = _sweep(f, h)
    curves = [(f, _gain_db(h), "simulated", "C0", "-")]
    if (f_ideal is None) != (h_ideal is None):
        raise ValueError("give both f_ideal and h_ideal, or neither")
    if f_ideal is not None:
        fi, hi = _sweep(f_ideal, h_ideal, "h_ideal")
        curves.append((fi, _gain_db(hi), "ideal ladder", "C1", "--"))

    # lay out the full span and a passband zoom
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    grid = fig.add_gridspec(1, 2, width_ratios=(3, 2), wspace=0.35)
    ax = fig.add_subplot(grid[0])
    zoom = fig.add_subplot(grid[1])
    for x, g, label, color, style in curves:
        ax.semilogx(x, g, style, color=color, lw=1.2, label=label)
        zoom.semilogx(x, g, style, color=color, lw=1.2)

    # set up the full span, 10 kHz .. 10 MHz
    ax.set_xlim(10e3, 10e6)
    ax.set_ylim(-90, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)

    # zoom on the passband ripple
    zoom.set_xlim(10e3, 1.2e6)
    zoom.set_ylim(-8, -5)
    zoom.set_xlabel("frequency (Hz)")
    zoom.set_title("passband", fontsize=9)
    zoom.grid(True, which="both", lw=0.3)
    if title:
        fig.suptitle(title, fontsize=10)
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.13, top=0.88 if title else 0.93)
    fig.savefig(path_png, dpi=DPI)
    return path_png


def plot_noise(path_png, f, vn):
    """Output noise density against log f, with its 1 kHz .. 1 MHz integral."""
    f, vn_c = _sweep(f, vn, "vn")
    vn = np.abs(vn_c)
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    ax = fig.add_subplot(1, 1, 1)
    ax.loglog(f, vn * 1e9, color="C0", lw=1.2)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/\u221aHz)")
    ax.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    ax.grid(True, which="both", lw=0.3)

    # give the integrated noise in the title where the sweep covers the band
    if f[0] <= 1e3 and f[-1] >= 1e6:
        vrms = integrated_noise_vrms(f, vn, 1e3, 1e6)
        ax.set_title(f"differential output noise, {vrms * 1e6:.1f} uVrms (1 kHz .. 1 MHz)", fontsize=10)
    else:
        ax.set_title("differential output noise", fontsize=10)
    fig.subplots_adjust(left=0.13, right=0.97, bottom=0.13, top=0.9)
    fig.savefig(path_png, dpi=DPI)
    return path_png


def _figure(title):
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    ax = fig.add_subplot(1, 1, 1)
    ax.grid(True, which="both", lw=0.3)
    if title:
        ax.set_title(title, fontsize=10)
    return fig, ax


def plot_ac_corners(path_png, sweeps, f_ideal, h_ideal, title=""):
    """Gain of several sweeps [(label, f, h)] against the ideal ladder, with a passband zoom."""
    fi, hi = _sweep(f_ideal, h_ideal, "h_ideal")
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    grid = fig.add_gridspec(1, 2, width_ratios=(3, 2), wspace=0.35)
    ax = fig.add_subplot(grid[0])
    zoom = fig.add_subplot(grid[1])

    # curves, each relative to its own 10 kHz gain as the rows read them
    for i, (label, f, h) in enumerate(sweeps):
        f, h = _sweep(f, h)
        g = _gain_db(h)
        g = g - np.interp(np.log(10e3), np.log(f), g)
        ax.semilogx(f, g, color=f"C{i}", lw=1.1, label=label)
        zoom.semilogx(f, g, color=f"C{i}", lw=1.1)
    g = _gain_db(hi)
    g = g - np.interp(np.log(10e3), np.log(fi), g)
    ax.semilogx(fi, g, "--", color="k", lw=1.0, label="ideal ladder")
    zoom.semilogx(fi, g, "--", color="k", lw=1.0)

    return _finish_ac(fig, ax, zoom, path_png, title, (100e3, 1.2e6), "frequency (Hz)", 7, 0.88)


def _finish_ac(fig, ax, zoom, path_png, title, zoom_x, zoom_label, legend_size, top):
    """Full span 10 kHz .. 10 MHz and a passband zoom with the -0.5 dB line, then save."""
    ax.set_xlim(10e3, 10e6)
    ax.set_ylim(-80, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain against 10 kHz (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=legend_size)
    zoom.set_xlim(*zoom_x)
    zoom.set_ylim(-2.0, 0.8)
    zoom.axhline(-0.5, color="0.5", lw=0.8)
    zoom.set_xlabel(zoom_label)
    zoom.set_title("passband", fontsize=9)
    zoom.grid(True, which="both", lw=0.3)
    if title:
        fig.suptitle(title, fontsize=10)
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.13, top=top if title else 0.93)
    fig.savefig(path_png, dpi=DPI)
    return path_png


def plot_bars(path_png, labels, values, xlabel, title="", limit=None):
    """Horizontal bars, one a label, with an optional limit line."""
    if len(labels) != len(values) or not labels:
        raise ValueError("need as many values as labels, and at least one")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("bar values must be finite")
    fig, ax = _figure(title)
    y = np.arange(len(labels))[::-1]
    ax.barh(y, values, color="C0", height=0.7)
    ax.set_yticks(y)
    ax.set_yticklabels(labels, fontsize=7)
    ax.set_xlabel(xlabel)
    if limit is not None:
        ax.axvline(limit, color="C3", lw=1.0)
    fig.subplots_adjust(left=0.3, right=0.97, bottom=0.13, top=0.86)
    fig.savefig(path_png, dpi=DPI)
    return path_png


def plot_lines(path_png, series, xlabel, ylabel, title="", logx=False, band=None):
    """XY curves [(label, x, y[, color, format])], with an optional shaded band (lo, hi) of the limits."""
    fig, ax = _figure(title)
    for i, (label, x, y, *style) in enumerate(series):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if x.shape != y.shape or x.size == 0 or not np.all(np.isfinite(y)):
            raise ValueError(f"curve {label!r}: x and y must be finite and of one length")
        color, fmt = style if style else (f"C{i}", "o-")
        (ax.semilogx if logx else ax.plot)(x, y, fmt, color=color, ms=3, lw=1.1, label=label)
    if band is not None:
        ax.axhspan(band[0], band[1], color="0.9", zorder=0)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=8)
    fig.subplots_adjust(left=0.12, right=0.97, bottom=0.13, top=0.86)
    fig.savefig(path_png, dpi=DPI)
    return path_png


def plot_spectrum(path_png, f, mag_db, marks=(), title="", f_max=None, floor_db=None):
    """Amplitude spectrum in dB against linear f as lines from floor_db, with the named bins marked."""
    f, mag_db = np.asarray(f, dtype=float), np.asarray(mag_db, dtype=float)
    if f.shape != mag_db.shape or f.size < 2:
        raise ValueError("f and the spectrum must be of one length, at least two points")
    fig, ax = _figure(title)
    floor = floor_db if floor_db is not None else float(np.min(mag_db))
    ax.vlines(f / 1e3, floor, np.maximum(mag_db, floor), color="C0", lw=1.2)
    for x, label in marks:
        k = int(np.argmin(abs(f - x)))
        ax.annotate(label, (f[k] / 1e3, mag_db[k]), textcoords="offset points", xytext=(0, 4),
                    ha="center", fontsize=7)
    ax.set_ylim(floor, float(np.max(mag_db)) + 12)
    if f_max is not None:
        ax.set_xlim(0, f_max / 1e3)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("amplitude (dBV)")
    fig.subplots_adjust(left=0.12, right=0.97, bottom=0.13, top=0.86)
    fig.savefig(path_png, dpi=DPI)
    return path_png


def plot_ac_ranges(path_png, ranges, title=""):
    """Both ranges' sweeps: ranges = [(f0, [(label, f, h)], (f_ideal, h_ideal))].

    Left, the gain against f; right, the passband against f / f0, where the
    ranges fall on one another.
    """
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    grid = fig.add_gridspec(1, 2, width_ratios=(3, 2), wspace=0.35)
    ax = fig.add_subplot(grid[0])
    zoom = fig.add_subplot(grid[1])
    for r, (f0, sweeps, (fi, hi)) in enumerate(ranges):
        style = ("-", "--", ":")[r % 3]
        curves = [(label, *_sweep(f, h), f"C{i}", style, 1.1) for i, (label, f, h) in enumerate(sweeps)]
        curves.append((f"ideal, {f0 / 1e6:.2f} MHz", *_sweep(fi, hi, "h_ideal"), "k", style, 0.8))
        for label, f, h, color, style_, lw in curves:
            g = _gain_db(h)
            g = g - np.interp(np.log(10e3), np.log(f), g)
            ax.semilogx(f, g, style_, color=color, lw=lw, label=label)
            zoom.plot(f / f0, g, style_, color=color, lw=lw)

    return _finish_ac(fig, ax, zoom, path_png, title, (0.0, 1.15), "frequency / f0", 6, 0.84)


def plot_histograms(path_png, panels, title=""):
    """Side-by-side histograms: panels = [(values, xlabel, limit or None)], one bin edge a limit."""
    if not panels:
        raise ValueError("need at least one panel")
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    for k, (values, xlabel, limit) in enumerate(panels):
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"panel {xlabel!r}: values must be finite, at least one")
        ax = fig.add_subplot(1, len(panels), k + 1)
        top = max(float(values.max()), limit or 0.0) * 1.1
        ax.hist(values, bins=np.linspace(0.0, top, 12), color="C0", edgecolor="white")
        if limit is not None:
            ax.axvline(limit, color="C3", lw=1.0)
        ax.set_xlabel(xlabel, fontsize=8)
        ax.set_ylabel("seeds" if k == 0 else "")
        ax.grid(True, lw=0.3)
    if title:
        fig.suptitle(title, fontsize=10)
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.14, top=0.86 if title else 0.93, wspace=0.3)
    fig.savefig(path_png, dpi=DPI)
    return path_png
