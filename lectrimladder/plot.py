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
