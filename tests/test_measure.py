"""Known-answer tests of the measurements, on synthetic responses and records."""

import numpy as np
import pytest
from scipy import optimize, signal

from lectrimladder.measure import (atten_db, crosstalk_db, edge_hz, gain_at_db,
                                   im3_dbc, integrated_noise_vrms, iq_mismatch,
                                   last_peak_db, read_ac, read_columns, rel_db,
                                   ripple_db)
from lectrimladder.prototype import ideal_response

F = np.logspace(4, 7, 3001)          # 10 kHz .. 10 MHz, 1000 points a decade


def bumps(f, spec):
    """Gain in dB: a sum of Gaussian bumps in log f, spec = [(f_center, height_db), ...]."""
    x = np.log10(f)
    return sum(a * np.exp(-((x - np.log10(fc)) / 0.03) ** 2) for fc, a in spec)


def from_db(g):
    return 10 ** (g / 20) + 0j


def elliptic_db(w, rp):
    z, p, k = signal.ellip(5, rp, 50.0, 1.0, analog=True, output="zpk")
    _, h = signal.freqs_zpk(z, p, k, np.atleast_1d(w))
    return 20 * np.log10(np.abs(h))


# edge

def test_edge_of_a_scaled_ideal():
    assert edge_hz(F, ideal_response(F, 0.93e6)) == pytest.approx(0.93e6, rel=1e-3)
    assert edge_hz(F, ideal_response(F, 1.17e6)) == pytest.approx(1.17e6, rel=1e-3)


def test_edge_is_the_last_crossing_not_the_first():
    """0.8 dB ripple: each valley falls through -0.5 dB; the edge is the highest crossing."""
    fe = 1e6
    h = np.array(10 ** (elliptic_db(F / fe, 0.8) / 20), dtype=complex)
    ref = elliptic_db(0.01, 0.8)[0]
    # the last passband peak is near 0.97, the 0.8 dB edge at 1.0: -0.5 dB lies between
    w = optimize.brentq(lambda x: elliptic_db(x, 0.8)[0] - ref + 0.5, 0.975, 1.0, xtol=1e-12)
    g = rel_db(F, h)
    assert np.count_nonzero((g[:-1] >= -0.5) & (g[1:] < -0.5)) >= 3
    assert edge_hz(F, h) == pytest.approx(w * fe, rel=1e-4)


def test_edge_drop_argument():
    h = ideal_response(F, 1e6)
    g = elliptic_db([0.01], 0.5)[0]
    w3 = optimize.brentq(lambda x: elliptic_db(x, 0.5)[0] - g + 3.0, 1.0, 1.4, xtol=1e-12)
    assert edge_hz(F, h, drop_db=3.0) == pytest.approx(w3 * 1e6, rel=1e-3)


def test_edge_raises_when_it_never_falls():
    with pytest.raises(ValueError, match="never falls|ends at"):
        edge_hz(F, np.ones_like(F) + 0j)
    f = np.logspace(4, np.log10(0.95e6), 500)      # stops inside the passband
    with pytest.raises(ValueError, match="beyond the sweep"):
        edge_hz(f, ideal_response(f, 1e6))


# ripple

def test_ripple_of_the_ideal():
    assert ripple_db(F, ideal_response(F, 1e6)) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("spec", [[(0.2e6, 0.3), (0.6e6, -0.7)], [(0.2e6, -0.7), (0.6e6, 0.3)]])
def test_ripple_is_max_minus_min_in_both_orders(spec):
    outside = [(1.5e6, 3.0), (2e6, -9.0)]    # out of band: ignored
    h = from_db(bumps(F, spec + outside))
    assert ripple_db(F, h) == pytest.approx(1.0, abs=1e-3)


# attenuation

def test_attenuation_of_the_ideal():
    # expected from scipy directly: the largest stopband lobe in 2..5 (rad/s after scaling)
    ref = elliptic_db([0.01], 0.5)[0]
    w = np.linspace(2.0, 5.0, 20001)
    top = elliptic_db(w, 0.5)
    i = np.argmax(top)
    res = optimize.minimize_scalar(lambda x: -elliptic_db(x, 0.5)[0],
                                   bounds=(w[max(i - 1, 0)], w[min(i + 1, w.size - 1)]),
                                   method="bounded")
    expected = ref + res.fun
    assert expected == pytest.approx(50.0, abs=0.1)
    assert atten_db(F, ideal_response(F, 1e6)) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("spec", [[(2.5e6, 15.0), (4e6, 8.0)], [(2.5e6, 8.0), (4e6, 15.0)]])
def test_attenuation_is_the_least_in_both_orders(spec):
    g = -60.0 + bumps(F, spec + [(1.5e6, 40.0), (7e6, 30.0)])   # 1.5, 7 MHz: out of band
    g[F < 1e6] = 0.0
    assert atten_db(F, from_db(g)) == pytest.approx(45.0, abs=1e-3)


def test_attenuation_counts_against_the_10khz_gain():
    g = np.where(F < 1e6, -6.0, -56.0)
    assert atten_db(F, from_db(g)) == pytest.approx(50.0, abs=1e-9)


# gain and last peak

def test_gain_at_the_edge_and_beyond():
    h = ideal_response(F, 1e6)
    assert gain_at_db(F, h, 1e6) == pytest.approx(-0.5, abs=2e-3)
    assert gain_at_db(F, h * 0.5, 1e6) == pytest.approx(-0.5, abs=2e-3)
    ref = elliptic_db([0.01], 0.5)[0]
    assert gain_at_db(F, h, 1.2e6) == pytest.approx(elliptic_db([1.2], 0.5)[0] - ref, abs=0.02)


def test_last_peak_of_the_ideal_is_at_0db():
    assert last_peak_db(F, ideal_response(F, 1e6)) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("a,b", [(0.2, 0.05), (0.05, 0.2)])
def test_last_peak_is_the_last_not_the_largest(a, b):
    x = np.log10(F / 1e6)
    g = -0.3 + bumps(F, [(0.4e6, a), (0.8e6, b)]) - np.where(x > 0, 200.0 * x ** 2, 0.0)
    assert last_peak_db(F, from_db(g)) == pytest.approx(b, abs=2e-3)   # relative to -0.3 at 10 kHz


# IM3

def two_tone(a1, a2, b, c, span=200e-6, seed=1):
    """Non-uniform time grid, steps 5..40 ns; a spurious 270 kHz tone before the window."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-9, 40e-9, int(span / 20e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= span]
    t = np.append(t, span)
    w = 2 * np.pi * t
    v = (a1 * np.cos(w * 300e3) + a2 * np.cos(w * 330e3 + 0.3)
         + b * np.cos(w * 270e3 + 1.1) + c * np.cos(w * 360e3 - 0.4) + 0.02)
    v = v + np.where(t < span - 2 / 30e3 - 2e-6, 0.05 * np.cos(w * 270e3), 0.0)
    return t, v


@pytest.mark.parametrize("a1,a2", [(0.10, 0.08), (0.08, 0.10)])
@pytest.mark.parametrize("b,c", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_im3_known_answer_all_orders(a1, a2, b, c):
    t, v = two_tone(a1, a2, b, c)
    expected = 20 * np.log10(max(b, c) / min(a1, a2))
    assert im3_dbc(t, v) == pytest.approx(expected, abs=0.02)


def test_im3_record_too_short():
    t, v = two_tone(0.1, 0.1, 1e-4, 1e-4, span=50e-6)
    with pytest.raises(ValueError, match="shorter"):
        im3_dbc(t, v)


def test_im3_tones_off_bin():
    t, v = two_tone(0.1, 0.1, 1e-4, 1e-4)
    with pytest.raises(ValueError, match="bin"):
        im3_dbc(t, v, f1=305e3)


def test_im3_bad_records():
    t, v = two_tone(0.1, 0.1, 1e-4, 1e-4)
    with pytest.raises(ValueError, match="unsorted"):
        im3_dbc(t[::-1], v[::-1])
    with pytest.raises(ValueError, match="equal length"):
        im3_dbc(t, v[:-1])
    v_nan = v.copy()
    v_nan[-5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        im3_dbc(t, v_nan)
    with pytest.raises(ValueError):
        im3_dbc([], [])


# noise

FN = np.logspace(2, 7, 501)


def test_noise_flat_density():
    vn = np.full_like(FN, 100e-9)
    expected = np.sqrt(100e-9 ** 2 * (1e6 - 1e3))
    assert integrated_noise_vrms(FN, vn) == pytest.approx(expected, rel=1e-9)


def test_noise_one_over_f_density():
    k = (1e-6) ** 2                      # vn^2 = k / f: 1 uV/rtHz at 1 Hz
    vn = np.sqrt(k / FN)
    expected = np.sqrt(k * np.log(1e6 / 1e3))
    assert integrated_noise_vrms(FN, vn) == pytest.approx(expected, rel=1e-9)


def test_noise_band_matters():
    vn = np.where(FN < 1e6, 100e-9, 1e-6)      # loud above the band: ignored
    vn[np.argmax(FN >= 1e6)] = 100e-9
    expected = np.sqrt(100e-9 ** 2 * (1e6 - 1e3))
    assert integrated_noise_vrms(FN, vn) == pytest.approx(expected, rel=1e-3)


def test_noise_bad_inputs():
    with pytest.raises(ValueError, match="outside the sweep"):
        integrated_noise_vrms(np.logspace(3.5, 7, 100), np.full(100, 1e-8))
    with pytest.raises(ValueError, match=">= 0"):
        integrated_noise_vrms(FN, np.full_like(FN, -1e-8))
    with pytest.raises(ValueError, match="strictly increasing"):
        integrated_noise_vrms(FN[::-1], np.full_like(FN, 1e-8))


# sweep checks

def test_sweep_checks():
    h = ideal_response(F)
    with pytest.raises(ValueError, match="points"):
        edge_hz(F[:2], h[:2])
    with pytest.raises(ValueError, match="points but"):
        ripple_db(F, h[:-1])
    with pytest.raises(ValueError, match="non-finite"):
        ripple_db(F, np.where(F > 5e5, np.nan, h))
    with pytest.raises(ValueError, match="strictly increasing"):
        atten_db(F[::-1], h)
    with pytest.raises(ValueError, match="outside the sweep"):
        atten_db(F, h, f_hi=20e6)
    with pytest.raises(ValueError, match="outside the sweep"):
        rel_db(F[F > 20e3], h[F > 20e3])
    with pytest.raises(ValueError):
        ripple_db([], [])


# wrdata files

def write_ac(path, f, h):
    with open(path, "w") as fh:
        for fi, hi in zip(f, h):
            fh.write(f" {fi:.6e}  {hi.real:.6e}  {hi.imag:.6e} \n")


def test_read_ac_round_trip(tmp_path):
    p = tmp_path / "ac.txt"
    write_ac(p, F, ideal_response(F, 0.93e6))
    f, h = read_ac(p)
    assert f.shape == h.shape == F.shape
    assert np.iscomplexobj(h)
    assert edge_hz(f, h) == pytest.approx(0.93e6, rel=1e-3)
    assert read_columns(p, 3).shape == (F.size, 3)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_ac(tmp_path / "nothing.txt")


def test_read_empty_file(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("\n  \n")
    with pytest.raises(ValueError, match="no data"):
        read_ac(p)


def test_read_garbled_number(tmp_path):
    p = tmp_path / "garbled.txt"
    p.write_text(" 1.000000e+04 5.0e-01 0.0\n 1.100000e+04 4.99e-O1 0.0\n")
    with pytest.raises(ValueError, match="non-numeric"):
        read_ac(p)
    p.write_text(" 1.000000e+04 5.0e-01 0.0\n 1.100000e+04 nan 0.0\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_ac(p)


def test_read_wrong_column_count(tmp_path):
    p = tmp_path / "cols.txt"
    p.write_text(" 1.0e+04 5.0e-01\n 1.1e+04 5.0e-01\n")
    with pytest.raises(ValueError, match="columns"):
        read_ac(p)
    p.write_text(" 1.0e+04 5.0e-01 0 1.0e+04 2.0\n")
    with pytest.raises(ValueError, match="columns"):
        read_columns(p, 4)


def test_read_ac_unsorted_sweep(tmp_path):
    p = tmp_path / "unsorted.txt"
    write_ac(p, F[::-1], ideal_response(F[::-1]))
    with pytest.raises(ValueError, match="strictly increasing"):
        read_ac(p)


# datasheet plots (smoke)

def test_plots_write_small_pngs(tmp_path):
    import struct

    from lectrimladder.plot import plot_ac, plot_noise
    h = ideal_response(F, 0.98e6)
    pa = plot_ac(tmp_path / "ac.png", F, h, F, ideal_response(F), title="code 16, tt")
    pn = plot_noise(tmp_path / "noise.png", FN, np.sqrt(1e-14 + 1e-12 / FN))
    for p in (pa, pn):
        head = open(p, "rb").read(24)
        assert head[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", head[16:24]) == (640, 400)
    with pytest.raises(ValueError):
        plot_ac(tmp_path / "x.png", F, h, F, None)


def test_range_and_histogram_plots_write_small_pngs(tmp_path):
    import struct

    from lectrimladder.plot import plot_ac_ranges, plot_histograms
    ranges = [(f0, [("tt", F, ideal_response(F, 0.99 * f0))], (F, ideal_response(F, f0))) for f0 in (1e6, 0.5e6)]
    pa = plot_ac_ranges(tmp_path / "ranges.png", ranges, title="both ranges")
    ph = plot_histograms(tmp_path / "hist.png", [([0.1, 0.2, 0.05], "gain (dB)", 0.25),
                                                 ([0.3, 0.5], "phase (deg)", 1.0)])
    for p in (pa, ph):
        head = open(p, "rb").read(24)
        assert head[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", head[16:24]) == (640, 400)
    with pytest.raises(ValueError):
        plot_histograms(tmp_path / "x.png", [([0.1, float("nan")], "gain (dB)", 0.25)])


# I/Q pair

def iq_pair(g_db, phi_deg, f=F, f_edge=1e6):
    """(H_I, H_Q): the ideal response and it times 10^(g/20) exp(j phi)."""
    h_i = ideal_response(f, f_edge)
    return h_i, h_i * 10 ** (g_db / 20) * np.exp(1j * np.radians(phi_deg))


@pytest.mark.parametrize("a,phi", [(0.3, 2.0), (-0.2, -5.0), (0.1, 179.0), (-0.1, -179.0)])
def test_iq_mismatch_of_a_constant_ratio_in_both_orders(a, phi):
    h_i, h_q = iq_pair(a, phi)
    assert iq_mismatch(F, h_i, h_q, f_hi=0.5e6) == pytest.approx((abs(a), abs(phi)), abs=1e-9)
    assert iq_mismatch(F, h_q, h_i, f_hi=0.5e6) == pytest.approx((abs(a), abs(phi)), abs=1e-9)


@pytest.mark.parametrize("a,phi", [(0.25, 3.0), (-0.25, -3.0)])
def test_iq_mismatch_peaks_inside_the_band(a, phi):
    out = [(0.7e6, 2.0)]                       # above f_hi = 0.5 MHz: ignored
    h_i, h_q = iq_pair(bumps(F, [(0.3e6, a)] + out), bumps(F, [(0.2e6, phi)] + out))
    # the peaks lie between grid points: sampled within 1e-5 of their height
    assert iq_mismatch(F, h_i, h_q, f_hi=0.5e6) == pytest.approx((abs(a), abs(phi)), abs=1e-4)
    assert iq_mismatch(F, h_q, h_i, f_hi=0.5e6) == pytest.approx((abs(a), abs(phi)), abs=1e-4)


def test_iq_mismatch_peak_just_past_the_band_counts_only_to_its_end():
    f_hi = 0.5e6                               # between grid points
    spec = [(1.02 * f_hi, 1.0)]
    h_i, h_q = iq_pair(bumps(F, spec), -4.0 * bumps(F, spec))
    at_end = bumps(np.array([f_hi]), spec)[0]
    assert at_end == pytest.approx(0.92, abs=0.01)
    assert iq_mismatch(F, h_i, h_q, f_hi=f_hi) == pytest.approx((at_end, 4.0 * at_end), abs=1e-3)
    assert iq_mismatch(F, h_q, h_i, f_hi=f_hi) == pytest.approx((at_end, 4.0 * at_end), abs=1e-3)


def test_iq_mismatch_of_identical_responses_is_zero():
    h = ideal_response(F)
    assert iq_mismatch(F, h, h.copy()) == (0.0, 0.0)


def test_iq_mismatch_bad_inputs():
    h_i, h_q = iq_pair(0.1, 1.0)
    with pytest.raises(ValueError, match="points but"):
        iq_mismatch(F, h_i, h_q[:-1])
    with pytest.raises(ValueError, match="non-finite"):
        iq_mismatch(F, h_i, np.where(F > 1e5, np.nan, h_q))
    with pytest.raises(ValueError, match="outside the sweep"):
        iq_mismatch(F[F > 20e3], h_i[F > 20e3], h_q[F > 20e3])
    with pytest.raises(ValueError, match="strictly increasing"):
        iq_mismatch(F[::-1], h_i, h_q)
    with pytest.raises(ValueError, match="exactly zero"):
        iq_mismatch(F, h_i, np.where(F > 2e6, 0, h_q))
    with pytest.raises(ValueError, match="f_lo < f_hi"):
        iq_mismatch(F, h_i, h_q, f_lo=0.5e6, f_hi=0.5e6)


def test_crosstalk_known_answer():
    h_i = ideal_response(F)
    leak_db = -60.0 - 10.0 * np.log10(F / 1e5)     # -67.0 dB at 0.5 MHz
    h_x = h_i * 10 ** (leak_db / 20) * np.exp(0.7j)
    expected = 60.0 + 10.0 * np.log10(5.0)
    assert crosstalk_db(F, h_i, h_x, 0.5e6) == pytest.approx(expected, abs=1e-9)
    assert crosstalk_db(F, h_x, h_i, 0.5e6) == pytest.approx(-expected, abs=1e-9)
    with pytest.raises(ValueError, match="outside the sweep"):
        crosstalk_db(F, h_i, h_x, 20e6)
    with pytest.raises(ValueError, match="exactly zero"):
        crosstalk_db(F, h_i, 0 * h_x, 0.5e6)


# iq bench post

IQ_SWEEP = np.logspace(4, np.log10(6e6), int(round(200 * np.log10(6e6 / 1e4))) + 1)   # ac dec 200 1e4 6e6


def iq_run(run):
    """A run folder of the ideal pair: Q off by 0.1 (f/1 MHz)^2 dB and -2 f/1 MHz deg, leak -70 dB."""
    x = IQ_SWEEP / 1e6
    h_i, h_q = iq_pair(0.1 * x ** 2, -2.0 * x, f=IQ_SWEEP)
    write_ac(run / "iq_i.txt", IQ_SWEEP, h_i)
    write_ac(run / "iq_x.txt", IQ_SWEEP, h_i * 10 ** (-70 / 20))
    write_ac(run / "iq_q.txt", IQ_SWEEP, h_q)


def iq_post(run):
    import os
    import subprocess
    import sys
    post = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "iq_post.py")
    return subprocess.run([sys.executable, post], env=dict(os.environ, SIGNOFF_DIR=str(run)),
                          capture_output=True, text=True)


def test_iq_post_of_the_ideal_pair(tmp_path):
    iq_run(tmp_path)
    p = iq_post(tmp_path)
    assert p.returncode == 0, p.stderr
    got = dict(line.split(" = ") for line in p.stdout.splitlines())
    expected = {"iq_edge_mhz": 1.0,
                "iq_gain_mismatch_db": 0.025, "iq_phase_mismatch_deg": 1.0,
                "iq_gain_mismatch_09_db": 0.081, "iq_phase_mismatch_09_deg": 1.8,
                "iq_crosstalk_db": 70.0}
    assert list(got) == list(expected)
    for name, x in expected.items():
        assert float(got[name]) == pytest.approx(x, abs=2e-3), name


def _missing(run):
    (run / "iq_x.txt").unlink()


def _garbled(run):
    lines = (run / "iq_q.txt").read_text().splitlines(keepends=True)
    lines[300] = lines[300].replace("e", "x", 1)
    (run / "iq_q.txt").write_text("".join(lines))


def _off_grid(run):
    write_ac(run / "iq_q.txt", IQ_SWEEP * 1.001, ideal_response(IQ_SWEEP * 1.001))


@pytest.mark.parametrize("spoil,reason", [(_missing, "not found"), (_garbled, ":301: non-numeric"),
                                          (_off_grid, "not on the frequency grid")])
def test_iq_post_refuses_a_spoilt_run(tmp_path, spoil, reason):
    iq_run(tmp_path)
    spoil(tmp_path)
    p = iq_post(tmp_path)
    assert p.returncode != 0
    assert p.stdout == ""
    assert p.stderr.startswith("iq_post: ") and reason in p.stderr
