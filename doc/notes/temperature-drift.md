# Edge drift over temperature with the 27 C code held

Seen: the stretch row edge_drift_temp_stretch (0.94 to 1.06 MHz at -40 and
105 C, 3.3 V) reads 0.9173 MHz at fast, 105 C and 1.0626 MHz at fast, -40 C
(trim bench, extracted ota and cmfb).

Cause: Gm = I_C2/(I_C1 R_eq) with R_eq = n R1 + 2 n U_T/I_C1. The pair's
share 2 n U_T/I_C1 is about 19 % of R_eq and PTAT (+3300 ppm/K), and rppd
adds +170 ppm/K on the rest, so R_eq rises hot and the edge falls.

## Attempts on the model
`python3 tools/drift.py` fits the Verilog-A model per corner and
temperature from the schematic ota and its variants, at the codes that the
trim chose (tt 13, slow 26, fast 2), 3.3 V, and reads the model's edge. The
drift against 27 C at -40 / 105 C:

| variant | tt | slow | fast | slow/tt, fast/tt at 27 C |
|---|---|---|---|---|
| product: R1 one rppd body | +5.43 / -6.64 % | +4.09 / -5.54 % | +6.94 / -7.83 % | 0.999, 0.993 |
| 1. rhigh15: 15 % of R1 in rhigh (-2300 ppm/K) | +3.20 / -4.61 % | +1.55 / -3.16 % | +5.05 / -6.24 % | 0.983, 1.012 |
| 2. range15: V_L 1.5 x (R1 and I_C2 1.5 x) | +4.23 / -5.38 % | +2.95 / -4.31 % | +5.60 / -6.54 % | 0.991, 1.001 |
| 3. rhigh25: R1 75 % rppd, 25 % rhigh at 27 C | +1.71 / -3.30 % | +0.02 / -1.60 % | +3.83 / -5.20 % | 0.972, 1.025 |

Attempts 1 and 2 miss at fast. rhigh25 meets 6 % on the model at every
corner, and widens the process spread, because rhigh's sheet moves 25 % over
the corners against rppd's 10 %.

## Attempt 3 on the transistors
rhigh25 was carried into a copy of the design: R1 as 106.5u of rppd in
series with 6.51u of rhigh (w = 1u), drawn in line in layout/ota.py, R_ref
of the gm_formula bench changed to match, `make ladder`, and F_DESIGN moved
from 1.047 to 1.041 MHz to re-centre the range. `signoff run
signoff/ota.toml` passed (DRC, LVS, both faults). One `signoff sim` a corner
on the extracted ota and cmfb gave:

| corner | code | 27 C | -40 C | 105 C | code 0 and 31 edges |
|---|---|---|---|---|---|
| tt | 13 | 0.9959 | 1.0121 | 0.9637 MHz | 0.7829 and 1.2584 MHz |
| slow | 29 | 0.9990 | 0.9963 | 0.9858 MHz | 0.6398 and 1.0211 MHz |
| fast | 1 | 1.0005 | 1.0397 | 0.9487 MHz | 0.9788 and 1.5829 MHz |

The stretch row was met at every corner. Ripple, attenuation, edge_held,
noise (213.2 uVrms at tt), im3 (-55.3 dBc at fast), model_edge and the
common-mode loop stayed met. It cost:

- the startup row at slow: the code-31 transient stopped with "Timestep too
  small" at node iref 6.42 us into the supply ramp, so the row went
  unmeasured, which fails it. This is the abort of
  doc/notes/mismatch-startup.md, now at a nominal corner;
- the trim's spare beyond 1.00 MHz, down from about 4.8 % to 2.1 % at each
  end;
- the last passband peak at fast, 105 C, 2.7 V, up from +0.295 to +0.353 dB;
- the layout fault's margin: R1's rppd body drawn 20 % short read
  gm_formula 1.012 at fast against its 1.00 limit.

The change was not taken into the product, because a binding row (startup)
failed with it. The stretch row stays printed as missed at 0.9173 MHz (fast,
105 C), and signoff/pending lists it with the three attempts.

On the whole extracted macro the row misses at tt as well as at fast: at tt
the held code 13 reads 0.9321 MHz at 105 C, 3.3 V (signoff sim of the trim
bench on the tree of commit f505944), as the model's -6.64 % at tt above
foretold.
