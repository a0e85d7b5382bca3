#!/usr/bin/env python3
"""Model records: edge at every code, IM3 across the band."""
import argparse
import contextlib
import os
import queue
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter, NullFormatter
from scipy.interpolate import CubicSpline

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spicerun  # noqa: E402
from lectrimladder import measure, model, modelrun, wiring  # noqa: E402
from lectrimladder.plot import DPI, SIZE_IN  # noqa: E402
from lectrimladder.trim import LAST_CODE, ROW_HIGH_HZ, ROW_LOW_HZ, TARGET_HZ, dac_current  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "model", "records")
DOC = os.path.join(ROOT, "doc")
WORKERS = 4
GENERATOR = "tools/model_records.py (make model-records)"
VIEW = "model/ota_gmc.va fitted per corner and code on the extracted leaves"
SHORT_VIEW = "model fitted on the extracted leaves"

# trim point, and the code of the rows that run untrimmed
TRIM_VDD, TRIM_TEMP = 3.3, 27
CODE = 16

# two tones, as benches/im3.cir (the body of benches/im3.sp)
IM3_DECK = os.path.join(ROOT, "benches", "im3.cir")
SPACING_HZ = 30e3
GRID_HZ, PERIODS = 30e3, 2
AMPLITUDE_V = 0.05
F1_HZ = 300e3
# lower tone across the passband, on the 30 kHz grid
SWEEP_F1_HZ = tuple(60e3 + SPACING_HZ * k for k in range(28))
SWEEP_AMPLITUDE_V = (0.01, 0.02, 0.035, 0.05, 0.07, 0.1, 0.14, 0.2)
CROSS_CODES = (0, 16, 31)
# FFT floor: the off-grid bins up to here
FLOOR_MAX_HZ = 5e6
IM3_LIMIT_DBC, IM3_STRETCH_DBC = -40.0, -46.0

EDGE_COLUMNS = ("corner", "vdd", "temp", "code", "gm_us", "edge_mhz", "g3_ua_per_v3")
IM3_COLUMNS = ("corner", "vdd", "temp", "code", "f1_khz", "f2_khz", "amplitude_mv",
               "im3_dbc", "floor_dbc", "swing_mv")
TABLES = {
    "edge_code": (EDGE_COLUMNS, "edge (-0.5 dB against 10 kHz) at every code, each code's ota fitted on its own"),
    "im3_freq": (IM3_COLUMNS, "IM3 against the lower tone, tones 30 kHz apart through 1 kOhm per side"),
    "im3_amp": (IM3_COLUMNS, "IM3 against the differential peak of each tone, 300 and 330 kHz"),
    "im3_corners": (IM3_COLUMNS, "IM3 at 300 and 330 kHz, 50 mV each, codes 0, 16 and 31, each corner"),
}
TABLE_NOTES = (
    "swing_mv: largest differential input of any ota over the read window",
    "floor_dbc: largest off-grid FFT bin up to 5 MHz against the smaller tone",
)


# corners and supply points

def points():
    """(corner, vdd, temp): each corner at its own supply and temperature, then at the trim point."""
    out = []
    for corner in ("tt", "slow", "fast"):
        c = spicerun.CORNERS[corner]
        for p in ((corner, float(c["vdd"]), float(c["temp"])), (corner, TRIM_VDD, float(TRIM_TEMP))):
            if p not in out:
                out.append(p)
    return out


def point_name(corner, vdd, temp):
    return f"{corner}_{vdd:g}V_{temp:g}C"


def point_label(corner, vdd, temp):
    return f"{corner}, {vdd:g} V, {temp:g} C"


def own_point(corner):
    c = spicerun.CORNERS[corner]
    return (corner, float(c["vdd"]), float(c["temp"]))


# figures of the tables

def sensitivity(codes, edges_hz):
    """d ln(edge) / d ln(I_C2), least squares over the codes, with I_C2 from the trim's dac_current."""
    codes = np.asarray(codes)
    edges = np.asarray(edges_hz, dtype=float)
    if codes.ndim != 1 or edges.ndim != 1 or codes.size != edges.size:
        raise ValueError(f"codes and edges must be 1-D of equal length, got {codes.shape} and {edges.shape}")
    if codes.size < 3:
        raise ValueError(f"{codes.size} codes, at least 3 are needed")
    if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be integers")
    codes = codes.astype(int)
    if np.any(codes < 0) or np.any(codes > LAST_CODE):
        raise ValueError(f"codes must lie in 0 .. {LAST_CODE}")
    if np.unique(codes).size != codes.size:
        raise ValueError("a code is repeated")
    if not (np.all(np.isfinite(edges)) and np.all(edges > 0)):
        raise ValueError("edges must be positive and finite")
    x = np.log([dac_current(c) for c in codes])
    slope, _ = np.polyfit(x, np.log(edges), 1)
    return float(slope)


def nearest_code(codes, edges_hz, target_hz=TARGET_HZ):
    """(code, edge) of the code whose edge lies nearest target_hz."""
    codes = np.asarray(codes)
    edges = np.asarray(edges_hz, dtype=float)
    if codes.ndim != 1 or codes.size != edges.size or codes.size == 0:
        raise ValueError("codes and edges must be 1-D, non-empty, of equal length")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges must be finite")
    k = int(np.argmin(np.abs(edges - target_hz)))
    return int(codes[k]), float(edges[k])


def slope_db_per_db(amplitudes_v, im3_dbc):
    """Slope of IM3 (dBc) against 20 log10 of the tone amplitude, least squares."""
    a = np.asarray(amplitudes_v, dtype=float)
    y = np.asarray(im3_dbc, dtype=float)
    if a.ndim != 1 or a.size != y.size or a.size < 2:
        raise ValueError("amplitudes and IM3 must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(a)) and np.all(a > 0) and np.all(np.isfinite(y))):
        raise ValueError("amplitudes must be positive and finite, IM3 finite")
    if np.unique(a).size < 2:
        raise ValueError("at least two distinct amplitudes are needed")
    slope, _ = np.polyfit(20.0 * np.log10(a), y, 1)
    return float(slope)


def window_spectrum(t, v, grid_hz=GRID_HZ, periods=PERIODS):
    """(f, |V|) of the last `periods` periods of grid_hz, resampled as measure.im3_dbc does."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 16:
        raise ValueError(f"t and v must be 1-D of equal length, 16 points or more, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds non-finite values (nan or inf)")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must be non-decreasing (record is unsorted)")
    if not (grid_hz > 0 and isinstance(periods, (int, np.integer)) and periods >= 1):
        raise ValueError(f"bad window: grid_hz={grid_hz}, periods={periods!r}")

    # take the window, keeping the last of repeated time points
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    window = periods / grid_hz
    t_start = t[-1] - window
    if t[0] > t_start + 1e-9 * window:
        raise ValueError(f"record spans {t[-1] - t[0]:.4g} s, shorter than the {window:.4g} s window")

    # resample by a cubic spline
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    n = max(1024, 2 * ((t.size - first + 1) // 2))
    tu = t_start + window * np.arange(n) / n
    spec = np.abs(np.fft.rfft(CubicSpline(t[first:], v[first:])(tu))) * 2.0 / n
    return np.arange(spec.size) / window, spec


def floor_dbc(t, v, f1, f2, grid_hz=GRID_HZ, periods=PERIODS, f_max=FLOOR_MAX_HZ):
    """Largest FFT bin off the grid_hz grid up to f_max, in dBc of the smaller tone.

    The tones and every product of theirs lie on the grid, so what lies between
    is what the record has not settled and the solver's error.
    """
    if not (isinstance(periods, (int, np.integer)) and periods >= 2):
        raise ValueError(f"periods must be an integer of 2 or more for bins off the grid, got {periods!r}")
    f, spec = window_spectrum(t, v, grid_hz, periods)
    window = periods / grid_hz
    bins = []
    for name, tone in (("f1", f1), ("f2", f2)):
        k = tone * window
        if not (tone > 0 and abs(k - round(k)) <= 1e-6 and round(k) % periods == 0):
            raise ValueError(f"{name} = {tone:g} Hz is not on the {grid_hz:g} Hz grid")
        if round(k) >= spec.size:
            raise ValueError(f"{name} = {tone:g} Hz lies above the resampled record's Nyquist frequency")
        bins.append(int(round(k)))
    k = np.arange(spec.size)
    off = (k % periods != 0) & (f <= f_max)
    tones = min(spec[bins[0]], spec[bins[1]])
    if tones == 0:
        raise ValueError("a tone is absent from the record")
    floor = spec[off].max()
    if floor == 0:
        raise ValueError("the record is exactly zero off the grid")
    return float(20.0 * np.log10(floor / tones))


# tables

def write_table(path, columns, rows, notes=(), generator=GENERATOR, view=VIEW):
    """CSV with '#' lines naming its generator and view, then the columns."""
    with open(path, "w") as f:
        f.write(f"# GENERATED by {generator}; do not edit\n")
        f.write(f"# view: {view} (build/extracted/*.spice)\n")
        for note in notes:
            f.write(f"# {note}\n")
        f.write(",".join(columns) + "\n")
        for row in rows:
            f.write(",".join(_cell(row[c]) for c in columns) + "\n")


def _cell(x):
    if isinstance(x, str):
        return x
    if isinstance(x, (int, np.integer)):
        return str(int(x))
    return f"{x:.6g}"


def read_table(path, columns):
    """Rows of a table from write_table: corner as text, every other column a finite number."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"table not found: {path}")
    with open(path) as f:
        lines = [(n, l.strip()) for n, l in enumerate(f, start=1) if l.strip() and not l.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no header line")
    header = tuple(lines[0][1].split(","))
    if header != tuple(columns):
        raise ValueError(f"{path}: columns {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for n, line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(columns):
            raise ValueError(f"{path}:{n}: {len(cells)} fields, expected {len(columns)}")
        row = {}
        for name, cell in zip(columns, cells):
            if name == "corner":
                if cell not in spicerun.CORNERS:
                    raise ValueError(f"{path}:{n}: unknown corner {cell!r}")
                row[name] = cell
                continue
            try:
                row[name] = float(cell)
            except ValueError:
                raise ValueError(f"{path}:{n}: {name} is not a number: {cell!r}") from None
            if not np.isfinite(row[name]):
                raise ValueError(f"{path}:{n}: {name} is not finite: {cell!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: the table holds no rows")
    return rows


def select(rows, corner, vdd, temp, **match):
    """Rows of one corner and supply point (and other column values), in table order."""
    def same(row):
        return (row["corner"] == corner and abs(row["vdd"] - vdd) < 1e-9 and abs(row["temp"] - temp) < 1e-9
                and all(abs(row[k] - v) < 1e-9 for k, v in match.items()))
    return [r for r in rows if same(r)]


# runs

class Folders:
    """Run folders under root, one a worker, each lent to one run at a time."""

    def __init__(self, count, root=RECORDS):
        self.free = queue.Queue()
        for k in range(count):
            folder = os.path.join(root, f"worker{k}")
            os.makedirs(folder, exist_ok=True)
            spicerun.write_spiceinit(folder)
            self.free.put(folder)

    @contextlib.contextmanager
    def lend(self):
        folder = self.free.get()
        try:
            yield folder
        finally:
            self.free.put(folder)


def write_inputs():
    """Headers of every point and the cells' include lines (extracted leaves)."""
    headers = {}
    for corner, vdd, temp in points():
        path = os.path.join(RECORDS, f"header.{point_name(corner, vdd, temp)}.sp")
        with open(path, "w") as f:
            f.write(spicerun.header(corner, vdd, temp, 1, False, extracted=True, cells=False))
        headers[(corner, vdd, temp)] = path
    cells = "".join(f".include {cell}\n" for cell in spicerun.cell_files(True))
    return headers, cells


def im3_plan():
    """The .options line of benches/im3.cir and its tran at rng = 0 (s = 1), which the model's records copy."""
    with open(IM3_DECK) as f:
        text = f.read()
    options = re.search(r"^\.options\s.*$", text, re.M)
    step = re.search(r"^let tstep = (\S+)\*s\s*$", text, re.M)
    stop = re.search(r"^let tstop = (\S+)\*s\s*$", text, re.M)
    if not (options and step and stop):
        raise SystemExit(f"model_records: no .options line or tstep and tstop in {IM3_DECK}")
    # the bench reads one period of the grid after its settling; the records read PERIODS
    step, stop = float(step.group(1)), float(stop.group(1))
    stop += (PERIODS - 1) / GRID_HZ
    return options.group(0), f"tran {step:g} {stop:.6g} 0 {step:g}"


def two_tone_source(f1, f2, amplitude, options):
    """Two tones of `amplitude` differential peak each, 1 kOhm per side, about the model's reference."""
    side = amplitude / 2
    tones = f"(sin(2*pi*{f1:.0f}*time) + sin(2*pi*{f2:.0f}*time))"
    return (f"BSP sp 0 v = {side:.6g}*{tones}\n"
            f"BSN sn 0 v = {-side:.6g}*{tones}\n"
            "RSP sp inp 1k\nRSN sn inn 1k\n" + options)


# every ota input: the source side, the ladder's inner nodes and its output
SWING_NODES = {"in": "in", "n1": "n1", "n2": "n2", "n3": "n3", "n4": "n4", "n5": "n5"}


def im3_control(tran, tag):
    saves = " ".join(f"{node}p {node}n" for node in SWING_NODES.values())
    lets = "\n".join(f"let d_{name} = v({node}p) - v({node}n)" for name, node in SWING_NODES.items())
    return (f"set wr_singlescale\nsave {saves}\n{tran}\n{lets}\n"
            f"wrdata {tag}.txt d_n5 " + " ".join(f"d_{name}" for name in SWING_NODES if name != "n5"))


def run_edge(folders, header, cells, code):
    with folders.lend() as folder:
        p = modelrun.ota_params(folder, header, cells, code)
        p["wiring"] = wiring.from_ladder()
        f, h = modelrun.model_sweep(folder, header, p)
    return p, measure.edge_hz(f, h)


def run_im3(folders, header, p, point, code, f1, amplitude, plan):
    options, tran = plan
    f2 = f1 + SPACING_HZ
    tag = "im3"
    deck = modelrun.model_ladder_deck(
        header, p, im3_control(tran, tag), title=f"two tones {f1 / 1e3:.0f} and {f2 / 1e3:.0f} kHz",
        source=two_tone_source(f1, f2, amplitude, options))
    with folders.lend() as folder:
        start = time.time()
        modelrun.run_deck(folder, tag, deck, outputs=[f"{tag}.txt"])
        seconds = time.time() - start
        d = measure.read_columns(os.path.join(folder, f"{tag}.txt"), 1 + len(SWING_NODES))
    t, vo = d[:, 0], d[:, 1]
    window = t >= t[-1] - PERIODS / GRID_HZ
    corner, vdd, temp = point
    row = {
        "corner": corner, "vdd": vdd, "temp": temp, "code": code,
        "f1_khz": f1 / 1e3, "f2_khz": f2 / 1e3, "amplitude_mv": amplitude * 1e3,
        "im3_dbc": measure.im3_dbc(t, vo, f1=f1, f2=f2, grid_hz=GRID_HZ, periods=PERIODS),
        "floor_dbc": floor_dbc(t, vo, f1, f2),
        "swing_mv": float(np.abs(d[window, 1:]).max()) * 1e3,
    }
    return row, seconds


def simulate(tables):
    """Run every record on WORKERS folders, write the tables."""
    if not os.path.isfile(modelrun.OSDI):
        raise SystemExit(f"model_records: {modelrun.OSDI} is not built (make model)")
    os.makedirs(RECORDS, exist_ok=True)
    headers, cells = write_inputs()
    folders = Folders(WORKERS)
    plan = im3_plan()
    print(f"model_records: {SHORT_VIEW}, {WORKERS} workers in {os.path.relpath(RECORDS, ROOT)}", flush=True)
    print(f"model_records: two-tone record as benches/im3.sp: '{plan[0]}', '{plan[1]}'", flush=True)

    # fit every code at every point, sweep the filter on it
    jobs = [(pt, code) for pt in points() for code in range(LAST_CODE + 1)]
    params, edge_rows = {}, []
    start = time.time()
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(run_edge, folders, headers[pt], cells, code): (pt, code) for pt, code in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            pt, code = futures[future]
            try:
                p, edge = future.result()
            except (RuntimeError, ValueError, OSError) as e:
                raise SystemExit(f"model_records: {point_label(*pt)}, code {code}: {e}")
            params[(pt, code)] = p
            edge_rows.append({"corner": pt[0], "vdd": pt[1], "temp": pt[2], "code": code,
                              "gm_us": p["gm"] * 1e6, "edge_mhz": edge / 1e6, "g3_ua_per_v3": p["g3"] * 1e6})
            print(f"  [{done}/{len(jobs)}] edge {point_label(*pt)}, code {code}: {edge / 1e6:.4f} MHz", flush=True)
    edge_rows.sort(key=lambda r: (jobs.index(((r["corner"], r["vdd"], r["temp"]), r["code"]))))
    edge_seconds = time.time() - start
    write_table(tables["edge_code"], EDGE_COLUMNS, edge_rows, (TABLES["edge_code"][1],))

    # two-tone records
    tt = own_point("tt")
    im3_jobs = [("im3_freq", tt, CODE, f1, AMPLITUDE_V) for f1 in SWEEP_F1_HZ]
    im3_jobs += [("im3_amp", tt, CODE, F1_HZ, a) for a in SWEEP_AMPLITUDE_V]
    im3_jobs += [("im3_corners", own_point(c), code, F1_HZ, AMPLITUDE_V)
                 for c in ("tt", "slow", "fast") for code in CROSS_CODES]
    # the same record with g3 = 0: what the passives and the solver leave
    silent = dict(params[(tt, CODE)], g3=0.0)
    im3_rows = {name: [] for name in ("im3_freq", "im3_amp", "im3_corners")}
    seconds = []
    start = time.time()
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(run_im3, folders, headers[pt], params[(pt, code)], pt, code, f1, a, plan):
                   (name, pt, code, f1, a) for name, pt, code, f1, a in im3_jobs}
        futures[pool.submit(run_im3, folders, headers[tt], silent, tt, CODE, F1_HZ, AMPLITUDE_V, plan)] = \
            ("silent", tt, CODE, F1_HZ, AMPLITUDE_V)
        for done, future in enumerate(as_completed(futures), start=1):
            name, pt, code, f1, a = futures[future]
            try:
                row, s = future.result()
            except (RuntimeError, ValueError, OSError) as e:
                raise SystemExit(f"model_records: {name} {point_label(*pt)}, code {code}, "
                                 f"{f1 / 1e3:.0f} kHz, {a * 1e3:g} mV: {e}")
            seconds.append(s)
            if name == "silent":
                silent_row = row
            else:
                im3_rows[name].append(row)
            print(f"  [{done}/{len(futures)}] {name} {point_label(*pt)}, code {code}, {f1 / 1e3:.0f} kHz, "
                  f"{a * 1e3:g} mV: IM3 {row['im3_dbc']:.2f} dBc, floor {row['floor_dbc']:.0f} dBc, "
                  f"{s:.1f} s", flush=True)
    im3_seconds = time.time() - start
    order = {"im3_freq": "f1_khz", "im3_amp": "amplitude_mv", "im3_corners": "code"}
    for name, rows in im3_rows.items():
        rows.sort(key=lambda r: ([c for c, _, _ in points()].index(r["corner"]), r[order[name]]))
        write_table(tables[name], IM3_COLUMNS, rows, (TABLES[name][1],) + TABLE_NOTES)
    return {"edge_s": edge_seconds, "im3_s": im3_seconds, "tran_s": seconds, "silent": silent_row}


# summary

def summarize(tables, timing=None):
    """Summary lines from the tables."""
    edges = read_table(tables["edge_code"], EDGE_COLUMNS)
    lines = [f"Model records, {SHORT_VIEW}", f"GENERATED by {GENERATOR}", ""]

    # edge at every code, trim point
    trim = [(c, TRIM_VDD, float(TRIM_TEMP)) for c in ("tt", "slow", "fast")]
    by_point = {}
    for pt in points():
        rows = select(edges, *pt)
        if [int(r["code"]) for r in rows] != list(range(LAST_CODE + 1)):
            raise ValueError(f"{tables['edge_code']}: {point_label(*pt)} does not hold codes 0 .. {LAST_CODE} in order")
        by_point[pt] = np.array([r["edge_mhz"] for r in rows]) * 1e6, np.array([r["gm_us"] for r in rows])
    codes = np.arange(LAST_CODE + 1)
    lines.append(f"Edge (MHz) at every code, trim point {TRIM_VDD:g} V, {TRIM_TEMP} C:")
    lines.append("| code | " + " | ".join(c for c, _, _ in trim) + " |")
    lines.append("|---|" + "---|" * len(trim))
    for code in codes:
        lines.append(f"| {code} | " + " | ".join(f"{by_point[pt][0][code] / 1e6:.4f}" for pt in trim) + " |")
    lines.append("")

    # untrimmed spread, ends, nearest code, step and sensitivity
    own = [own_point(c) for c in ("tt", "slow", "fast")]
    lines.append("| corner | vdd | temp | code 16 | code 0 | code 31 | largest step | nearest 1.00 MHz | "
                 "d ln edge / d ln I_C2 (codes 0-15, 16-31) | d ln edge / d ln Gm |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    figures = {}
    for pt in own + trim[1:]:
        e, gm = by_point[pt]
        s = sensitivity(codes, e)
        s_low, s_high = sensitivity(codes[:16], e[:16]), sensitivity(codes[16:], e[16:])
        s_gm = float(np.polyfit(np.log(gm), np.log(e), 1)[0])
        step = 100 * float(np.max(e[1:] / e[:-1] - 1))
        c_near, e_near = nearest_code(codes, e)
        figures[pt] = {"s": s, "near": c_near}
        lines.append(f"| {pt[0]} | {pt[1]:g} | {pt[2]:g} | {e[CODE] / 1e6:.4f} | {e[0] / 1e6:.4f} | "
                     f"{e[-1] / 1e6:.4f} | {step:.2f} % | {c_near} ({e_near / 1e6:.4f}, "
                     f"{100 * (e_near / TARGET_HZ - 1):+.2f} %) | {s:.3f} ({s_low:.3f}, {s_high:.3f}) | {s_gm:.3f} |")
        if np.any(np.diff(e) <= 0):
            lines.append(f"  {point_label(*pt)}: the edge does not rise at every step of the code")
    lines.append("")
    tt_edge = by_point[own[0]][0][CODE]
    spread = [by_point[pt][0][CODE] for pt in own]
    lines.append(f"Untrimmed spread, code {CODE}, each corner at its own supply and temperature: "
                 f"{min(spread) / 1e6:.4f} .. {max(spread) / 1e6:.4f} MHz, "
                 f"{100 * (min(spread) / tt_edge - 1):+.1f} % .. {100 * (max(spread) / tt_edge - 1):+.1f} % about tt")
    spread = [by_point[pt][0][CODE] for pt in trim]
    lines.append(f"Untrimmed spread, code {CODE}, at the trim point: {min(spread) / 1e6:.4f} .. "
                 f"{max(spread) / 1e6:.4f} MHz, {100 * (min(spread) / tt_edge - 1):+.1f} % .. "
                 f"{100 * (max(spread) / tt_edge - 1):+.1f} % about tt")
    s_trim = [figures[pt]["s"] for pt in trim]
    lines.append("Sensitivity d ln(edge) / d ln(I_C2) at the trim point, I_C2 as (36 + code)/52, fitted over "
                 "codes 0 .. 31: " + ", ".join(f"{pt[0]} {figures[pt]['s']:.3f}" for pt in trim)
                 + f"; mean {np.mean(s_trim):.3f}")
    for pt in trim[1:]:
        c_near = figures[pt]["near"]
        held = own_point(pt[0])
        e_held = by_point[held][0][c_near]
        lines.append(f"{pt[0]}: code {c_near} held at {held[1]:g} V, {held[2]:g} C reads {e_held / 1e6:.4f} MHz "
                     f"({100 * (e_held / TARGET_HZ - 1):+.1f} %)")
    lines.append("")

    # IM3 against tone frequency
    freq = read_table(tables["im3_freq"], IM3_COLUMNS)
    amp = read_table(tables["im3_amp"], IM3_COLUMNS)
    cross = read_table(tables["im3_corners"], IM3_COLUMNS)
    lines.append(f"IM3 against tone frequency, tt, code {CODE}, {AMPLITUDE_V * 1e3:g} mV each, tones 30 kHz apart:")
    lines.append("| f1 (kHz) | f2 (kHz) | IM3 (dBc) | floor (dBc) | largest ota input (mV) |")
    lines.append("|---|---|---|---|---|")
    for r in freq:
        lines.append(f"| {r['f1_khz']:.0f} | {r['f2_khz']:.0f} | {r['im3_dbc']:.2f} | {r['floor_dbc']:.0f} | "
                     f"{r['swing_mv']:.0f} |")
    worst = max(freq, key=lambda r: r["im3_dbc"])
    lines.append(f"Worst: {worst['im3_dbc']:.2f} dBc at {worst['f1_khz']:.0f} and {worst['f2_khz']:.0f} kHz "
                 f"(limit {IM3_LIMIT_DBC:g}, stretch {IM3_STRETCH_DBC:g} dBc)")
    lines.append("")

    # IM3 against tone amplitude
    fit_range_mv = model.GM_FIT_RANGE_V * 1e3
    lines.append(f"IM3 against tone amplitude, tt, code {CODE}, 300 and 330 kHz:")
    lines.append("| amplitude (mV) | IM3 (dBc) | floor (dBc) | largest ota input (mV) |")
    lines.append("|---|---|---|---|")
    for r in amp:
        mark = "" if r["swing_mv"] <= fit_range_mv else " (past the fit's range)"
        lines.append(f"| {r['amplitude_mv']:g} | {r['im3_dbc']:.2f} | {r['floor_dbc']:.0f} | "
                     f"{r['swing_mv']:.0f}{mark} |")
    a = np.array([r["amplitude_mv"] for r in amp]) / 1e3
    y = np.array([r["im3_dbc"] for r in amp])
    inside = np.array([r["swing_mv"] <= fit_range_mv for r in amp])
    lines.append(f"Slope: {slope_db_per_db(a, y):.3f} dB/dB over {a.min() * 1e3:g} .. {a.max() * 1e3:g} mV")
    if np.count_nonzero(inside) >= 2:
        lines.append(f"Slope where every ota input stays within the Gm fit's +-{fit_range_mv:g} mV: "
                     f"{slope_db_per_db(a[inside], y[inside]):.3f} dB/dB "
                     f"({a[inside].min() * 1e3:g} .. {a[inside].max() * 1e3:g} mV)")
    lines.append("")

    # cross-check against the transistor im3 bench
    lines.append(f"IM3 at 300 and 330 kHz, {AMPLITUDE_V * 1e3:g} mV each, each corner at its own supply and "
                 "temperature (the transistor im3 bench's points):")
    lines.append("| corner | vdd | temp | " + " | ".join(f"code {c}" for c in CROSS_CODES) + " | worst |")
    lines.append("|---|---|---|" + "---|" * (len(CROSS_CODES) + 1))
    for pt in own:
        rows = {int(r["code"]): r["im3_dbc"] for r in select(cross, *pt)}
        if sorted(rows) != sorted(CROSS_CODES):
            raise ValueError(f"{tables['im3_corners']}: {point_label(*pt)} does not hold codes {CROSS_CODES}")
        lines.append(f"| {pt[0]} | {pt[1]:g} | {pt[2]:g} | " + " | ".join(f"{rows[c]:.2f}" for c in CROSS_CODES)
                     + f" | {max(rows.values()):.2f} |")
    lines.append("")

    # FFT floor and run time
    every = freq + amp + cross
    floor = max(r["floor_dbc"] for r in every)
    margin = min(r["im3_dbc"] - r["floor_dbc"] for r in every)
    lines.append(f"FFT floor (largest off-grid bin up to {FLOOR_MAX_HZ / 1e6:g} MHz): at most {floor:.0f} dBc; "
                 f"the products lie at least {margin:.0f} dB above it")
    if timing:
        silent = timing["silent"]
        t = np.array(timing["tran_s"])
        lines.append(f"Same record with g3 = 0 (tt, code {CODE}, 300 and 330 kHz, 50 mV): IM3 "
                     f"{silent['im3_dbc']:.1f} dBc, the passives' and the solver's share")
        lines.append(f"Run time on {WORKERS} workers: edge fits and sweeps {timing['edge_s']:.0f} s; two-tone "
                     f"records {timing['im3_s']:.0f} s ({t.size} records of 100 us, {t.mean():.1f} s each, "
                     f"longest {t.max():.1f} s)")
    return lines


# plots

def _figure():
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    return fig, fig.add_subplot(1, 1, 1)


def plot_edge_code(path, edges):
    fig, ax = _figure()
    ax.axhspan(ROW_LOW_HZ / 1e6, ROW_HIGH_HZ / 1e6, color="0.85", label="0.98 .. 1.02 MHz")
    for k, corner in enumerate(("slow", "tt", "fast")):
        rows = select(edges, corner, TRIM_VDD, float(TRIM_TEMP))
        if not rows:
            raise ValueError(f"no edges of {corner} at the trim point")
        ax.plot([r["code"] for r in rows], [r["edge_mhz"] for r in rows], "o-", ms=3, lw=1.2,
                color=f"C{k}", label=corner)
    ax.set_xlim(0, LAST_CODE)
    ax.set_xlabel("trim code")
    ax.set_ylabel("edge, -0.5 dB (MHz)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(f"Edge against code, {SHORT_VIEW}\ntt, slow and fast at {TRIM_VDD:g} V, {TRIM_TEMP} C",
                 fontsize=10)
    fig.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.87)
    fig.savefig(path, dpi=DPI, metadata={"Description": f"GENERATED by {GENERATOR}, {VIEW}"})


def _im3_lines(ax):
    ax.axhline(IM3_LIMIT_DBC, color="C3", lw=1.0, ls="--", label=f"limit {IM3_LIMIT_DBC:g} dBc")
    ax.axhline(IM3_STRETCH_DBC, color="C1", lw=1.0, ls=":", label=f"stretch {IM3_STRETCH_DBC:g} dBc")


def plot_im3_freq(path, rows):
    fig, ax = _figure()
    ax.plot([r["f1_khz"] for r in rows], [r["im3_dbc"] for r in rows], "o-", ms=3, lw=1.2, color="C0",
            label="IM3, larger product")
    _im3_lines(ax)
    ax.set_xlabel("lower tone (kHz), upper tone 30 kHz above")
    ax.set_ylabel("IM3 (dBc)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower right", fontsize=8)
    ax.set_title(f"IM3 against tone frequency, {SHORT_VIEW}\ntt, code {CODE}, "
                 f"{AMPLITUDE_V * 1e3:g} mV differential peak each", fontsize=10)
    fig.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.87)
    fig.savefig(path, dpi=DPI, metadata={"Description": f"GENERATED by {GENERATOR}, {VIEW}"})


def plot_im3_amp(path, rows):
    fig, ax = _figure()
    a = np.array([r["amplitude_mv"] for r in rows])
    y = np.array([r["im3_dbc"] for r in rows])
    ax.semilogx(a, y, "-", lw=1.2, color="C0")
    inside = np.array([r["swing_mv"] <= model.GM_FIT_RANGE_V * 1e3 for r in rows])
    ax.semilogx(a[inside], y[inside], "o", ms=4, color="C0", label="IM3, larger product")
    if not inside.all():
        ax.semilogx(a[~inside], y[~inside], "o", ms=4, mfc="white", color="C0",
                    label=f"an ota input past the fit's {model.GM_FIT_RANGE_V * 1e3:g} mV")
    at = int(np.argmin(np.abs(a - AMPLITUDE_V * 1e3)))
    ax.semilogx(a, y[at] + 40 * np.log10(a / a[at]), color="0.5", lw=0.8, ls="--", label="2 dB/dB")
    _im3_lines(ax)
    ax.set_xticks(a)
    ax.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.xaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("differential peak of each tone (mV)")
    ax.set_ylabel("IM3 (dBc)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower right", fontsize=8)
    ax.set_title(f"IM3 against tone amplitude, {SHORT_VIEW}\ntt, code {CODE}, 300 and 330 kHz", fontsize=10)
    fig.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.87)
    fig.savefig(path, dpi=DPI, metadata={"Description": f"GENERATED by {GENERATOR}, {VIEW}"})


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from-tables", action="store_true",
                    help="print the summary and draw the plots from the tables already written")
    a = ap.parse_args()
    tables = {name: os.path.join(RECORDS, f"{name}.csv") for name in TABLES}

    # simulate, or take the tables already written
    start = time.time()
    timing = None
    try:
        if not a.from_tables:
            timing = simulate(tables)

        # summarize and plot from the tables
        lines = summarize(tables, timing)
        if timing:
            lines.append(f"Total {time.time() - start:.0f} s")
        plots = {"edge_code": plot_edge_code, "im3_freq": plot_im3_freq, "im3_amp": plot_im3_amp}
        for name, plot in plots.items():
            plot(os.path.join(DOC, f"{name}.png"), read_table(tables[name], TABLES[name][0]))
    except (ValueError, OSError) as e:
        sys.exit(f"model_records: {e}")
    # keep the summary of a whole run, with its timing
    print("\n".join(lines))
    wrote = ["doc/edge_code.png", "doc/im3_freq.png", "doc/im3_amp.png"]
    if timing:
        summary = os.path.join(RECORDS, "summary.md")
        with open(summary, "w") as f:
            f.write("\n".join(lines) + "\n")
        wrote = [os.path.relpath(p, ROOT) for p in list(tables.values()) + [summary]] + wrote
    print(f"model_records: wrote {', '.join(wrote)}", flush=True)


if __name__ == "__main__":
    main()
