# The production trim at range 1 (0.500 MHz)

At rng = 1 the trim runs as at rng = 0 with f0 = 0.500 MHz in place of
1.00 MHz: bracket probes of code 0 at 1.02 f0 (0.51 MHz) and code 31 at
0.98 f0 (0.49 MHz) against -0.5 dB, the search for c* on g(f0) >= -1.5 dB,
the walk at f0 / sqrt(step), the reference at 10 kHz, and design review R15's
rule for code 31 (`lectrimladder/trim.py`, `target_hz`; `benches/trim.py
--range 1`). The bracket's sweeps keep their 10 kHz grid to 2 MHz, which
holds 0.49 and 0.51 MHz as points 48 and 50. The figures take the bands of f0:
ripple over 10 kHz to 0.9 f0, attenuation over 2 f0 to 5 f0, and the gain at
f0 (gain_f0_db) beside the gain at 1 MHz.

## Code 31's bracket probe at 0.49 MHz lies in its own passband valley
Seen: `tests/test_trim.py`, a part at range 1 whose code 31 has its edge at
1.154 f0 (0.577 MHz). Its probe at 0.49 MHz, 0.849 of that edge, lies in its
last passband valley and reads -0.497 dB on the ideal prototype and
-0.577 dB with the last peak drooped to -0.3 dB. A bracket that decided on
that reading alone would refuse the drooped part, though c* is code 18 and
the trim ends on code 20, whose edge is 0.5026 MHz.

Cause: as at range 0 (`doc/notes/trim-probes.md`): the valley sits near
-0.5 dB by design, and a little droop pulls it under. The form of the trim
is the same at both ranges, so the same part, scaled, fails the same way.

Fix: none beyond R15's rule, which holds at f0 = 0.5 MHz: the reading at
code 31 decides only when no lower code meets g >= T. The known-answer tests
hold the part trimmed into the row, with and without the predicted start,
and a part whose codes do not reach 0.49 MHz (code 31 at 0.485 MHz, or the
codes left at range 0's edges) refused with "do not bracket 0.49..0.51 MHz".

## The reference is 0.02 f0 at range 1
The 10 kHz reference lies at 0.02 f0 in place of 0.01 f0, where the
prototype reads 3 mdB lower, so every reading at range 1 lies a few mdB
above the same part's reading at range 0 scaled to 1 MHz. The tests hold
the two trims to the same codes and probes; the readings agree within 10 mdB.
