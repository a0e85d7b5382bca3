#!/usr/bin/env python3
"""IM3 against tone frequency, transistors and model."""
import argparse
import importlib.util
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from matplotlib.figure import Figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_records  # noqa: E402
import spicerun  # noqa: E402
from lectrimladder import drawn, measure, modelrun, wiring  # noqa: E402
from lectrimladder.plot import DPI, SIZE_IN  # noqa: E402
from lectrimladder.trim import trim_search  # noqa: E402

OUT = os.path.join(ROOT, "build", "im3_record")
PLOT = os.path.join(ROOT, "doc", "im3_record.png")
GENERATOR = "tools/im3_record.py (make im3-record)"
CORNERS = ("tt", "slow", "fast")
WORKERS = 6
# lower tone as a share of the trimmed edge, on the 30 kHz grid
SHARES = (0.1, 0.25, 0.4, 0.55, 0.7, 0.8, 0.9, 0.95)
# the shares at which the model is held against the transistors
COMPARED = (0.1, 0.55, 0.95)
SPACING_HZ, GRID_HZ, PERIODS = 30e3, 30e3, 2
AMPLITUDE_V = 0.05
COLUMNS = ("corner", "vdd", "temp", "code", "edge_mhz", "share", "f1_khz", "f2_khz",
           "im3_transistors_dbc", "im3_model_dbc")

# two tones through the rows' fixture, at the trimmed code
TRANSISTOR_DECK = """im3 record: two tones {f1_khz:.0f} and {f2_khz:.0f} kHz at code {code}
.include {header}
{cells}
{code_params}
.param rng=0
BSP sp mp v = {side:.6g}*(sin(2*pi*{f1:.0f}*time) + sin(2*pi*{f2:.0f}*time))
BSN sn mp v = {minus:.6g}*(sin(2*pi*{f1:.0f}*time) + sin(2*pi*{f2:.0f}*time))
{options}
.include {root}/benches/fixture.sp
.control
set num_threads=1
save outp outn
{tran}
let vo = v(outp) - v(outn)
wrdata {tag}.txt vo
.endc
.end
"""


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches", "trim.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def tone_hz(share, edge_hz):
    """The lower tone nearest share of the edge, on the 30 kHz grid."""
    return GRID_HZ * max(1, round(share * edge_hz / GRID_HZ))


def trimmed(folders, bench, headers, cells, corner):
    """The trim's code at 3.3 V, 27 C, and that code's edge at the corner's own point."""
    # the trim's decks take the macro from their cells: here the schematic top
    cells = cells + f".include {os.path.join(ROOT, drawn.SCHEMATIC)}\n"
    with folders.lend() as folder:
        session = bench.Session(folder, headers[(corner, "trim")], cells)
        try:
            code = trim_search(session.probe)["code"]
        finally:
            session.close()
        f, h = bench.sweep(folder, headers[(corner, "own")], cells, code)
    return code, measure.edge_hz(f, h)


def transistor_im3(folders, header, cells, code, f1, plan):
    options, tran = plan
    f2 = f1 + SPACING_HZ
    tag = "im3_record"
    deck = TRANSISTOR_DECK.format(f1_khz=f1 / 1e3, f2_khz=f2 / 1e3, code=code, header=header, cells=cells,
                                  code_params=modelrun.code_params(code), side=AMPLITUDE_V / 2,
                                  minus=-AMPLITUDE_V / 2, f1=f1, f2=f2, options=options, root=ROOT, tran=tran,
                                  tag=tag)
    with folders.lend() as folder:
        modelrun.run_deck(folder, tag, deck, outputs=[f"{tag}.txt"])
        d = measure.read_columns(os.path.join(folder, f"{tag}.txt"), 2)
    return measure.im3_dbc(d[:, 0], d[:, 1], f1=f1, f2=f2, grid_hz=GRID_HZ, periods=PERIODS)


def model_im3(folders, header, cells, point, code, tones, plan):
    with folders.lend() as folder:
        p = modelrun.ota_params(folder, header, cells, code)
        p["wiring"] = wiring.from_ladder()
    return [model_records.run_im3(folders, header, p, point, code, f1, AMPLITUDE_V, plan)[0]["im3_dbc"]
            for f1 in tones]


def write_inputs(cells_extracted):
    """Header files at each corner's own point and at the trim point."""
    headers = {}
    for corner in CORNERS:
        c = spicerun.CORNERS[corner]
        for kind, vdd, temp in (("own", c["vdd"], c["temp"]), ("trim", 3.3, 27)):
            path = os.path.join(OUT, f"header.{corner}.{kind}.sp")
            with open(path, "w") as f:
                f.write(spicerun.header(corner, vdd, temp, 1, False, extracted=cells_extracted, cells=False))
            headers[(corner, kind)] = path
    cells = "".join(f".include {cell}\n" for cell in spicerun.cell_files(cells_extracted))
    return headers, cells


def plot(rows, path):
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    ax = fig.add_subplot()
    colours = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    for corner in CORNERS:
        r = [row for row in rows if row["corner"] == corner]
        if not r:
            continue
        share = [row["share"] for row in r]
        ax.plot(share, [row["im3_transistors_dbc"] for row in r], "o-", color=colours[corner],
                label=f"{corner}, code {r[0]['code']}, transistors")
        ax.plot(share, [row["im3_model_dbc"] for row in r], "s--", color=colours[corner], mfc="none",
                label=f"{corner}, code {r[0]['code']}, model")
    ax.axhline(-40, color="k", lw=0.8)
    ax.axhline(-46, color="k", lw=0.8, ls=":")
    ax.set_xlabel("lower tone / trimmed edge")
    ax.set_ylabel("IM3 (dBc)")
    ax.set_title("IM3, two tones 30 kHz apart, 50 mV each (make im3-record, extracted leaves)", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    print(f"im3_record: wrote {os.path.relpath(path, ROOT)}", flush=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--schematic", action="store_true", help="cells' schematics in place of the extracted leaves")
    a = ap.parse_args()
    os.makedirs(OUT, exist_ok=True)
    headers, cells = write_inputs(not a.schematic)
    view = "schematic" if a.schematic else "extracted leaves"
    bench = load_trim_bench()
    folders = model_records.Folders(WORKERS, OUT)
    plan = model_records.im3_plan()
    start = time.time()
    print(f"im3_record: {view}, {WORKERS} workers in {os.path.relpath(OUT, ROOT)}", flush=True)

    # trim each corner
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(CORNERS, pool.map(lambda c: trimmed(folders, bench, headers, cells, c), CORNERS)))
    for corner, (code, edge) in found.items():
        print(f"im3_record: {corner} trimmed to code {code}, edge {edge / 1e6:.4f} MHz at its own point", flush=True)

    # two tones across the band, transistors and model
    jobs, model_jobs = [], []
    for corner in CORNERS:
        code, edge = found[corner]
        tones = [tone_hz(s, edge) for s in SHARES]
        jobs += [(corner, share, f1) for share, f1 in zip(SHARES, tones)]
        model_jobs.append((corner, tones))
    with ThreadPoolExecutor(WORKERS) as pool:
        transistors = {(c, s): pool.submit(transistor_im3, folders, headers[(c, "own")], cells, found[c][0], f1, plan)
                       for c, s, f1 in jobs}
        models = {c: pool.submit(model_im3, folders, headers[(c, "own")], cells, model_records.own_point(c),
                                 found[c][0], tones, plan) for c, tones in model_jobs}
        rows = []
        for corner, share, f1 in jobs:
            c = spicerun.CORNERS[corner]
            row = {"corner": corner, "vdd": c["vdd"], "temp": c["temp"], "code": found[corner][0],
                   "edge_mhz": found[corner][1] / 1e6, "share": share, "f1_khz": f1 / 1e3,
                   "f2_khz": (f1 + SPACING_HZ) / 1e3, "im3_transistors_dbc": transistors[(corner, share)].result(),
                   "im3_model_dbc": models[corner].result()[SHARES.index(share)]}
            rows.append(row)
            print(f"  {corner} {share:.2f} of the edge, {f1 / 1e3:.0f} kHz: transistors "
                  f"{row['im3_transistors_dbc']:.2f} dBc, model {row['im3_model_dbc']:.2f} dBc", flush=True)

    # table, comparison and plot
    notes = ("each corner at its own supply and temperature, at the code that the production trim chose at "
             "3.3 V, 27 C",
             "two tones 30 kHz apart, 50 mV differential peak each, through 1 kOhm per side")
    model_records.write_table(os.path.join(OUT, "im3_record.txt"), COLUMNS, rows, notes, generator=GENERATOR,
                              view=f"transistors ({view}) and the model fitted on them")
    print("im3_record: model against transistors")
    for row in rows:
        if row["share"] in COMPARED:
            print(f"  {row['corner']} at {row['share']:.2f} of the edge: model {row['im3_model_dbc']:.2f}, "
                  f"transistors {row['im3_transistors_dbc']:.2f} dBc, "
                  f"difference {row['im3_model_dbc'] - row['im3_transistors_dbc']:+.2f} dB")
    worst = max(rows, key=lambda r: r["im3_transistors_dbc"])
    print(f"im3_record: worst on the transistors {worst['im3_transistors_dbc']:.2f} dBc at {worst['corner']}, "
          f"{worst['share']:.2f} of the edge")
    if not all(np.isfinite([r["im3_transistors_dbc"] for r in rows] + [r["im3_model_dbc"] for r in rows])):
        raise SystemExit("im3_record: a figure is not finite")
    if not a.schematic:
        plot(rows, PLOT)
    print(f"im3_record: {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as e:
        sys.exit(f"im3_record: {e}")
