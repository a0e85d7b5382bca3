#!/usr/bin/env python3
"""Datasheet plots."""
import argparse
import csv
import glob
import os
import re
import sys
from collections import defaultdict

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lectrimladder import measure  # noqa: E402
from lectrimladder.plot import (plot_ac_corners, plot_ac_ranges, plot_bars, plot_histograms, plot_lines,  # noqa: E402
                                plot_noise, plot_spectrum)
from lectrimladder.prototype import ideal_response  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "lectrimladder", "spec")
RUN_IQ = os.path.join(ROOT, "build", "signoff", "lectrimladder_iq", "spec")
DOC = os.path.join(ROOT, "doc")
# the trim point's run folder of each corner
TRIM_POINT = {"tt": "tt", "slow": "slow_temp_27_vdd_3.3", "fast": "fast_temp_27_vdd_3.3"}
# ota device roles, by schematic name
ROLES = [("M1/M2, input pair", r"xm[12]$"), ("R1, degeneration", r"xr1$"),
         ("MS1/MS2, I_C1 sinks", r"xms[12]$"), ("M5/M6, diodes", r"xm[56]$"),
         ("MLS, level shift", r"xmls$"), ("M3/M4, output pair", r"xm[34]$"), ("MT, tail", r"xmt$"),
         ("MC/MN, cascodes", r"xm[cn][34]$"), ("MF/MK, output sinks", r"xm[fk][12]$")]


def values(row, run=RUN):
    """{where: value} of one row of the signoff run's values.csv."""
    with open(os.path.join(run, "values.csv")) as f:
        out = {r["where"]: float(r["value"]) for r in csv.DictReader(f) if r["row"] == row}
    if not out:
        raise SystemExit(f"datasheet_plots: no row {row} in {run}/values.csv")
    return out


def printed(path, name):
    with open(path) as f:
        m = re.findall(rf"^{name} = (\S+)$", f.read(), re.M)
    if len(m) != 1:
        raise SystemExit(f"datasheet_plots: {path} prints {name} {len(m)} times")
    return float(m[0])


def ac_corners():
    """Chosen code's sweep at 3.3 V, 27 C of each corner against the ideal ladder."""
    sweeps = []
    for corner, folder in TRIM_POINT.items():
        run = os.path.join(RUN, "trim", folder)
        code = int(printed(os.path.join(run, "command.log"), "code"))
        files = sorted(glob.glob(os.path.join(run, f"session_{code:02d}.txt")))
        if not files:
            raise SystemExit(f"datasheet_plots: no sweep of code {code} in {run}")
        f, h = measure.read_ac(files[-1])
        sweeps.append((f"{corner}, code {code}: edge {measure.edge_hz(f, h)/1e6:.4f} MHz", f, h))
    fi = np.logspace(4, 7, 600)
    plot_ac_corners(os.path.join(DOC, "ac_corners.png"), sweeps, fi, ideal_response(fi),
                    title="After trim, 3.3 V, 27 C, extracted, whole macro (signoff run, trim bench)")


def trimmed_sweeps(bench):
    """[(label, f, h)]: each corner's chosen code swept at 3.3 V, 27 C by the trim bench's session."""
    sweeps = []
    for corner, folder in TRIM_POINT.items():
        run = os.path.join(RUN, bench, folder)
        code = int(printed(os.path.join(run, "command.log"), "code"))
        path = os.path.join(run, f"session_{code:02d}.txt")
        if not os.path.isfile(path):
            raise SystemExit(f"datasheet_plots: no sweep of code {code} in {run}")
        f, h = measure.read_ac(path)
        sweeps.append((f"{corner}, code {code}: {measure.edge_hz(f, h) / 1e6:.4f} MHz", f, h))
    return sweeps


def ac_ranges():
    """Both ranges after trim at 3.3 V, 27 C of each corner, against their ideal ladders."""
    fi = np.logspace(4, 7, 600)
    ranges = [(f0, trimmed_sweeps(bench), (fi, ideal_response(fi, f0)))
              for f0, bench in ((1.0e6, "trim"), (0.5e6, "trim_r1"))]
    plot_ac_ranges(os.path.join(DOC, "ac_ranges.png"), ranges,
                   title="After trim, rng = 0 (solid) and rng = 1 (dashed), 3.3 V, 27 C\n"
                         "extracted, whole macro (signoff run, trim and trim_r1 benches)")


def iq_seeds():
    """Histograms of the I/Q gain and phase mismatch over the 20 seeds."""
    gain, phase = values("iq_gain_mismatch", RUN_IQ), values("iq_phase_mismatch", RUN_IQ)
    plot_histograms(os.path.join(DOC, "iq_seeds.png"),
                    [(list(gain.values()), "|G_I - G_Q|, 10 kHz .. edge/2 (dB)", 0.25),
                     (list(phase.values()), "|phase_I - phase_Q|, 10 kHz .. edge/2 (deg)", 1.0)],
                    title=f"I/Q pair over {len(gain)} mismatch seeds, tt, code 13\n"
                          "extracted, whole pair (signoff run, iq bench)")


def ripple_seeds():
    v = values("ripple_mismatch")
    seeds = sorted(v, key=lambda w: int(w.split()[-1]))
    plot_bars(os.path.join(DOC, "ripple_seeds.png"), [w.replace("tt sample", "seed") for w in seeds],
              [v[w] for w in seeds], "ripple, 10 kHz .. 0.9 MHz (dB)", limit=1.0,
              title="Ripple after trim over 20 mismatch seeds, tt, extracted, whole macro (signoff run)")


def noise():
    d = measure.read_columns(os.path.join(RUN, "noise", "tt", "noise.txt"), 2)
    plot_noise(os.path.join(DOC, "noise_tt.png"), d[:, 0], d[:, 1])


def read_raw(path):
    """Vectors of an ASCII raw file of real vectors: {name: [arrays]} (names may repeat)."""
    with open(path) as f:
        text = f.read()
    try:
        head, data = text.split("Values:\n")
        count = int(re.search(r"^No. Points: (\d+)$", head, re.M).group(1))
        names = [l.split("\t")[2] for l in head.split("Variables:\n")[1].strip("\n").split("\n")]
        words = np.array(data.split(), dtype=float).reshape(count, len(names) + 1)
    except (ValueError, AttributeError, IndexError) as e:
        raise SystemExit(f"datasheet_plots: {path} is no ASCII raw file of real vectors: {e}")
    out = defaultdict(list)
    for k, name in enumerate(names):
        out[name].append(words[:, k + 1])
    return out


def noise_totals(folder):
    """Each device's output noise power over 1 kHz .. 1 MHz, and the total, from noise_parts.sp."""
    vectors = read_raw(os.path.join(folder, "parts.raw"))
    lnf = np.log(vectors["frequency"][0])

    # integrate S df = S f dln(f), which adds up over the devices
    def power(density):
        return float(np.trapezoid(density * np.exp(lnf), lnf))
    total = power(vectors["onoise_spectrum"][0])
    items = {name[len("onoise_"):]: v[0] for name, v in vectors.items()
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {k: power(v) for k, v in items.items() if not is_part(k, items)}
    if abs(sum(devices.values()) / total - 1) > 0.01:
        raise SystemExit(f"datasheet_plots: the devices of {folder} sum to {sum(devices.values()):.4g}, "
                         f"not the total {total:.4g}")
    return devices, total


def is_part(name, items):
    """A generator inside a device: the device's own name plus a suffix, such as _flicker."""
    last = name[name.rfind(".") + 1:]
    start = len(name) - len(last)
    return any(name[:start + i] in items for i, c in enumerate(last) if c == "_")


def noise_parts():
    """Output noise by block (extracted run) and by ota device role (schematic run)."""
    devices, total = noise_totals(os.path.join(ROOT, "build", "blocks", "noise_parts.tt"))
    groups = defaultdict(float)
    for name, p in devices.items():
        path = name.split(".")[1:-1]
        if "xladder" in path and len(path) > 2 and path[2].startswith("xg_"):
            groups["ota " + path[2][1:]] += p
        elif "xladder" in path and path[2].startswith("xcmfb"):
            groups["cmfbs (5)"] += p
        elif "xladder" in path:
            groups["lead resistors and cap_cmim"] += p
        elif len(path) > 1 and path[1] in ("xbias", "xdac"):
            groups["bias and dac"] += p
        elif len(path) > 1 and path[1] == "xbuffer":
            groups["buffer"] += p
        else:
            groups["source and fixture"] += p
    order = sorted(groups, key=groups.get, reverse=True)
    plot_bars(os.path.join(DOC, "noise_parts.png"), order, [100 * groups[g] / total for g in order],
              "share of the output noise power, 1 kHz .. 1 MHz (%)",
              title=f"Output noise by block, tt, code 16: {np.sqrt(total)*1e6:.1f} uVrms\n"
                    "extracted leaves (noise_parts, make plots)")

    # roles inside the eleven otas, from the schematic's device names
    devices, total = noise_totals(os.path.join(ROOT, "build", "blocks", "noise_parts.tt.schematic"))
    roles = defaultdict(float)
    for name, p in devices.items():
        path = name.split(".")[1:-1]
        if len(path) > 4 and path[3].startswith("xg_"):
            role = next((r for r, pat in ROLES if re.match(pat, path[4])), "other")
            roles[role] += p
    print("noise by ota device, tt, code 16, schematic (share of the output noise power):")
    for r, _ in ROLES + [("other", "")]:
        if r in roles:
            print(f"| {r} | {100 * roles[r] / total:.1f} % |")


def im3_spectrum():
    """Spectrum of the tt im3 record at code 16: its last 30 kHz period, as the post reads it."""
    d = measure.read_columns(os.path.join(RUN, "im3", "tt", "im3_c16.txt"), 2)
    t, v = d[:, 0], d[:, 1]
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    window = 1 / 30e3
    n = 4096
    tu = t[-1] - window + window * np.arange(n) / n
    spec = np.abs(np.fft.rfft(CubicSpline(t, v)(tu))) * 2 / n
    f = np.arange(spec.size) / window
    db = 20 * np.log10(np.maximum(spec, 1e-12))
    im3 = printed(os.path.join(RUN, "im3", "tt", "post.log"), "im3_c16_dbc")
    plot_spectrum(os.path.join(DOC, "im3_spectrum.png"), f, db,
                  marks=[(270e3, "IM3"), (360e3, "IM3")], f_max=1.2e6, floor_db=-160,
                  title=f"Two tones of 50 mV at 300 and 330 kHz, tt, code 16: IM3 {im3:.1f} dBc\n"
                        "extracted, whole macro (signoff run, im3 bench)")


def edge_temp():
    """Edge with the 27 C code held, against temperature, each corner."""
    held = values("edge_held") | values("edge_drift_temp_stretch")
    trimmed = values("edge_trimmed")
    series = []
    for k, corner in enumerate(("tt", "slow", "fast")):
        for vdd, fmt in (("3.3", "o-"), ("2.7", "v:"), ("3.6", "^:")):
            pts = [(t, held.get(f"{corner} temp={t} vdd={vdd}")) for t in (-40, 105)]
            if vdd == "3.3":
                pts.insert(1, (27, trimmed[f"{corner} temp=27 vdd=3.3"]))
            pts = [(t, e) for t, e in pts if e is not None]
            if len(pts) >= 2:
                series.append((f"{corner}, {vdd} V", [t for t, _ in pts], [e for _, e in pts], f"C{k}", fmt))
    plot_lines(os.path.join(DOC, "edge_temp.png"), series, "temperature (C)", "edge, -0.5 dB (MHz)",
               title="Edge with the 27 C code held (band: 6 % stretch row)\nextracted, whole macro (signoff run, trim bench)",
               band=(0.94, 1.06))


def main():
    ap = argparse.ArgumentParser(description="Draw the datasheet's plots from the last whole signoff run "
                                 "and the noise_parts runs of `make plots`.")
    ap.parse_args()
    for step in (ac_corners, ac_ranges, ripple_seeds, iq_seeds, noise, noise_parts, im3_spectrum, edge_temp):
        print(f"datasheet_plots: {step.__name__}", flush=True)
        step()
    print("datasheet_plots: wrote doc/ac_corners.png, ac_ranges.png, ripple_seeds.png, iq_seeds.png, noise_tt.png, noise_parts.png, "
          "im3_spectrum.png, edge_temp.png")


if __name__ == "__main__":
    main()
