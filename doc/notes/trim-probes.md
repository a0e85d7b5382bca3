# The production trim on tester probes

The trim (lectrimladder/trim.py) finds the code from probes of the gain at
one frequency against 10 kHz, as a tester measures it: two bracket probes,
five of bisection on g(1 MHz) >= -1.5 dB, and at most two of the walk at
f_mid = 1.00 MHz / sqrt(step). In benches/trim.py each run's probes share
one ngspice session, and each probe is three AC points with the
operating-point check (doc/notes/trim-session.md). Since commit dc6d66c the
bracket's probes are 10 kHz-step sweeps to 2 MHz, and the search for c*
starts from the code that they foresee in place of the full bisection
(doc/notes/run-costs.md).

## Code 31's bracket probe lies in its own passband valley at slow
Seen: `signoff sim signoff/lectrimladder.toml trim --corner slow`, which also
ran the 20 mismatch samples at slow (extracted ota and cmfb). Code 31 probed
at 0.98 MHz read -0.459 dB on the nominal part, and 6 of the 20 samples read
-0.50 to -0.59 dB, so the first form of the trim failed them for want of a
bracket. Full sweeps gave those samples' code 31 an edge of 1.071 MHz
(sample 4) and 1.076 MHz (sample 9), so the row was within reach.

Cause: at slow, code 31's edge is about 1.05 to 1.08 MHz, which puts
0.98 MHz at 0.91 to 0.93 of it, in its last passband valley. The valley sits
near -0.5 dB by design (0.5 dB ripple), and a little droop pulls it under.
The bracket's reading is exact only when it reads -0.5 dB or more.

Fix: the reading at code 31 decides only once the bisection is done. Where a
lower code meets g >= T, code 31's edge lies above 0.98 MHz and the reading
was a valley. Where none does, code 31's edge is near 0.98 MHz, the probe
lies on its skirt, and a reading under -0.5 dB fails the trim. No probe is
added (design review R15, `tests/test_trim.py`).

## The dac's steps are smaller than the plan's
The edge's sensitivity to I_C2 is 0.755 to 0.776 at the trim point over tt,
slow and fast (`make model-records`, model fitted on the extracted ota), not
the plan's 0.85, so the top codes step by 1.16 %. A part drooped by -0.3 dB
at high codes can then lie three steps above c*. The walk keeps its two
probes, so the trim stays within nine, and such a part ends one code under
the nearest, inside the row (the known-answer tests hold it there).

## A simulator note split a probe's line
Seen: fast mismatch sample 8 failed its probe because ngspice's "gmin
stepping" note on stderr was interleaved into `op_cm_error_sum_v`'s line.
Fix: the bench reads ngspice's stdout alone and keeps stderr apart.
