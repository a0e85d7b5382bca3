# Cheaper runs

Seen: the CI run of commit af1c192 (clean clone, ../shared beside it) took
147.6 core-minutes, of which trim took 69.4 over 44 runs and im3 35.9 over
3 (`python3 tools/bench_times.py`). A CI machine may have only 2 cores, so
the whole must stay under 180 core-minutes, and the second range, the I/Q
pair, the drawn macro and power-down would add about 150 at that cost
(design review R26).

## Where a run's time goes

`python3 tools/profile_runs.py trim` replays one nominal trim run at tt in
the bench's own session (extracted leaves) and prints ngspice's account
(`rusage time totiter`) after each step. `python3 tools/profile_runs.py im3
DECK` runs an im3 deck at tt with the account after each transient. The
two profiles of each bench ran side by side on the working tree that became
commits dc6d66c to da1ed18 (the Sparse profile with the solver line taken
out), the old im3 deck taken from commit 3adb265; the machine had four
ngspice runs going.

| step of a nominal trim run at tt | Sparse, bisection | | KLU, prediction | |
|---|---|---|---|---|
| | ngspice s | iterations | ngspice s | iterations |
| netlist load and parse | 1.3 | | 1.2 | |
| probe code 0 at 1.02 MHz | 8.4 | 890 | 4.9 | 903 |
| probe code 31 at 0.98 MHz | 9.1 | 1014 | 6.3 | 1026 |
| probes at 1 MHz (codes 15, 7, 11, 13, 12; then 12, 11) | 42.9 | 5265 | 11.0 | 1850 |
| walk probes (codes 12 and 13) | 13.6 | 2025 | 12.1 | 1953 |
| sweep at code 16 (untrimmed edge) | 10.1 | 1116 | 7.1 | 1018 |
| sweep at code 13 (the rows' figures) | 10.3 | 1016 | 6.7 | 1024 |
| measurements (Python) | 0.0 | | 0.0 | |
| whole run (wall) | 97.2 s | | 50.5 s | |
| a held point's own sweep: a deck of its own | 9.7 | 1016 | 5.8 | 1029 |

Every probe costs its operating point. The AC itself is 0.09 s for a probe's
three points and 1.7 s (Sparse) or 1.3 s (KLU) for the rows' 557-point sweep.
Each operating point takes about 1000 Newton iterations on 8501 equations
from scratch, through dynamic gmin stepping. With Sparse, 6.9 s of a 9.2 s
operating point went to loading the matrix (device evaluation and stamping)
and 1.6 s to factoring it; KLU took 5.7 s in all, with 1018 iterations in
place of 1116.

| step of an im3 run at tt | 100 us at 10 ns, Sparse | | 60 us at 20 ns, KLU | |
|---|---|---|---|---|
| | ngspice s | iterations | ngspice s | iterations |
| netlist load and parse | 1.3 | | 1.0 | |
| transient at code 16 (operating point and record) | 196.8 | 24943 | 58.6 | 8598 |
| transient at code 0 | 213.0 | 24996 | 61.2 | 8638 |
| transient at code 31 | 202.3 | 24403 | 57.8 | 8461 |
| post (Python FFTs) | 0.9 | | 0.7 | |
| whole run (wall) | 617.5 s | | 182.5 s | |

The transient takes one time point a step: 10008 points at 10 ns, 3008 at
20 ns, with 2.5 to 2.9 Newton iterations each, mostly device evaluation
(72 % of the transient with Sparse, 83 % with KLU, which factors about three
times faster). A transient's operating point is 6 to 10 s of it.

## What was changed, and what each saved

- **KLU** (`.options klu`) for every AC and transient of the macro: the
  trim's session and held-point decks, im3, func, startup, cmloop and
  supply. noise keeps Sparse, which KLU breaks. Each bench printed the same
  figures to six digits, and the trim's sweep at code 16 gave the same edge
  to 2e-7 and the same ripple and attenuation to 1e-5 dB. Measured
  alone on the same deck at tt: an operating point 9.3 to 5.7 s, im3's
  100 us transient 221 to 174 s, func 226 to 182 s, startup 218 to 175 s,
  cmloop 47 to 37 s and supply 45 to 37 s (tools/spicerun.py, extracted
  leaves).
- **The trim search from a prediction** (lectrimladder/trim.py). The
  bracket's two probes sweep 10 kHz to 2 MHz in 10 kHz steps, which holds
  both row ends as points, and so give where codes 0 and 31 read -1.5 dB,
  the bisection's level. Every code's level follows from the two as a power
  of I_C2 with the bow that the calibration table shows over the code
  (CURVATURE, 0.018 to 0.021 at tt, slow and fast). The search probes the
  foreseen code, steps by one code twice and then in doubling steps until
  the answer turns, and bisects what is left. While g rises with the code,
  this ends on the bisection's c*, and the walk is the same. At tt, slow and
  fast the nominal run started on c* or the code below it and took 5 or 6
  probes where the bisection took 8 or 9, with the same readings and codes.
  A start one code under c* costs nothing more and one code over it one
  probe more; two codes off costs 3 to 5 probes at 1 MHz and nine codes off
  up to 9, against the bisection's five. A prediction beyond code 0 or 31
  starts at that end (tests/test_trim.py). The bracket still
  fails loudly before any prediction is made. With KLU, a nominal run at tt
  went from 97 s to 51 s.
- **im3 records** of 60 us at a 20 ns step in place of 100 us at 10 ns. The
  tones and products lie on the 30 kHz grid, so one period (33.3 us) is a
  coherent window. On the old 100 us record at tt, code 16, a period ending
  at 40 us (from 6.7 us) read 0.30 dB high, one ending at 45 us read within
  0.001 dB of the full record, and every later one agreed. Code 0, whose edge
  is lowest, settles last: at slow its period ending at 50 us reads 0.053 dB
  from the one ending at 60 us. The post prints that difference for each
  code and refuses a record where it exceeds 0.2 dB. A 20 ns step read within
  0.001 dB of a 10 ns step on the same 60 us record at tt. An im3 run went
  from 618 s to 182 s.
- **make typical** runs each bench once at tt, 3.3 V and 27 C, in one
  `signoff sim` with one run folder a worker, and leaves the mismatch seeds
  and the held grid to `make test`.

## Tried and dropped

- Newton settings for the operating point, each on the same session at tt
  (Sparse, then KLU): `noopiter` saved the 101 iterations of the direct
  attempt only; `itl1=1000` let the direct attempt run 1000 iterations and
  still fail; `gminsteps=0` (source stepping) took 3776 and failed once;
  `gminfactor=3` took 955 and `gminfactor=100` 1129 where the default took
  1018; `gshunt=1e-12` took the same 1018 and moves the operating point;
  `optran` alone took 1887 and ended 0.8 mV off on n1p. None saved more than
  6 %, so the operating point keeps ngspice's defaults. A nodeset from the
  code next to the probed one had already fallen into gmin stepping
  (doc/notes/trim-session.md).
- A 40 ns step in im3: 38 s a code where 20 ns took 57 s, and code 0 at tt
  read 0.009 dB apart. Not taken, because the smallest products (code 31 at
  slow, near -95 dBc) sit closest to the simulator's floor, and the step
  was not tried there.
- func at a 50 ns step for its 100 kHz tone and 4 ns for its 3 MHz tone:
  90 s where KLU alone took 182 s, but the pass gain moved by 0.014 dB and the
  rejection by 0.05 dB. func keeps its steps.
- Letting a probe at 1 MHz run the rows' 557-point sweep, whose grid holds
  10 kHz and 1 MHz, so that it could stand in for the final sweep when the
  walk stops on c*: about 1.2 s more a probe to save one operating point
  (6 s) in about a third of the runs. Not built.

## The CI run after the change

CI in a clean clone of commit da1ed18 with ../shared beside it, an empty
HOME and 8 idle cores: 13 min 21 s and 79.4 core-minutes (user 78 min 24 s,
sys 59 s), SIGNOFF PASS on all six configurations. On commit af1c192 it took
24 min 59 s and 147.6. By bench (`python3 tools/bench_times.py`, core-minutes
before and after): trim 69.4 and 36.3, im3 35.9 and 11.1, func 12.6 and 9.9,
startup 11.6 and 8.7, cmloop 2.8 and 2.1, model 1.3 and 1.2, supply 0.8 and
0.7, noise 0.2 and 0.2. Every trim run took five probes (the 11 runs at
fast) or six (the other 33).

The figures of that run against those that the README and datasheet gave
from the CI run of commit af1c192 (extracted, all five leaves in both):

| figure | af1c192 | da1ed18 |
|---|---|---|
| edge after trim, fast, tt (code) | 0.9919 (2), 0.9981 (13) MHz | 0.9919 (2), 0.9981 (13) MHz |
| edge after trim, slow (code) | 0.9945 (26) MHz | 0.9945 (26) MHz |
| untrimmed edge, slow, tt, fast | 0.8733, 1.0445, 1.2689 MHz | 0.8733, 1.0445, 1.2689 MHz |
| edge held, least and greatest | 0.9098, 1.0630 MHz | 0.9098, 1.0630 MHz |
| edge held at 3.3 V (stretch), least | 0.9148 MHz | 0.9148 MHz |
| ripple, worst corner; worst of the grid | 0.757; 0.781 dB | 0.757; 0.781 dB |
| ripple over 20 seeds, worst (seed); codes | 0.607 dB (8); 12 to 15 | 0.607 dB (8); 12 to 15 |
| last passband peak, least and greatest | -0.327, +0.296 dB | -0.327, +0.296 dB |
| attenuation, least | 50.46 dB | 50.46 dB |
| IM3 tt, codes 0, 16, 31 | -56.92, -63.75, -73.93 dBc | -56.92, -63.75, -73.93 dBc |
| IM3 slow, codes 0, 16, 31 | -57.24, -66.71, -94.68 dBc | -57.23, -66.70, -95.01 dBc |
| IM3 fast, codes 0, 16, 31 | -56.44, -61.37, -67.31 dBc | -56.44, -61.37, -67.31 dBc |
| noise, tt | 210.6 uVrms | 210.6 uVrms |
| supply current, tt | 344.8 uA | 344.8 uA |
| model's edge error, tt, slow, fast | 0.039, 0.036, 0.077 % | 0.039, 0.036, 0.077 % |
| gain at 100 kHz, least, tt | -6.171, -6.138 dB | -6.171, -6.138 dB |
| rejection at 3 MHz, least, tt | 51.23, 53.64 dB | 51.23, 53.64 dB |
| common-mode phase margin, least | 84.0 deg | 84.04 deg |
| start-up, slowest | 11.06 us | 11.06 us |

The common-mode margins in this table are the bench's voltage-injection
readings of that time, which overstate the loops' own
(doc/notes/cmloop-injection.md).

Only code 31's IM3 at slow moved by more than 0.01 dB. Its products lie
near -95 dBc, 38 dB under the row's worst reading, where the integration's
own error counts; the row reads code 0.

## Still to fit

The CI run leaves about 100 core-minutes of the 180 for the second range,
the I/Q pair, the drawn macro, power-down and the near-edge row. The
planted cmfb fault reruns startup at three corners (about 6.5
core-minutes); aimed at cm_loop_stability (20 s a run) instead, the swapped
loop has no unity-gain crossing, so the run gives no figure at all, and the
fault stays on startup.
