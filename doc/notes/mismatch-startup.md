# Startup runs void in 6 of 20 mismatch seeds

Seen: `make mismatch` (signoff sim startup --samples 20 at tt, extracted ota
and cmfb, tree of commit 18c816d). Seeds 1, 4, 8, 9, 17 and 19 stopped with
ngspice's "Timestep too small" at node iref, about 6.7 us into the 10 us
supply ramp, so signoff voided them. The other 14 seeds settle in 8.16 to
8.41 us. The nominal run settles in 8.26 us.

Cause: not found yet. iref is the 10 uA input that enters the cascode diode
MNC0 over MN0 in the bias cell. The abort comes while vdd is still rising.

Fix: none yet. The item is open in signoff/pending as mismatch_startup.

## Runs since (seed 1 to 19 at tt, extracted ota and cmfb, tools/spicerun.py)
Each void seed was rerun outside signoff with `tools/spicerun.py
benches/startup.sp --corner tt --mismatch --seed N --extracted`, which
reproduces the abort (seed 1: code 16 at 6.742 us, "trouble with node iref").

- A maximum step of 20 ns in place of 100 ns let seeds 1, 4, 8 and 19
  settle (8.19 to 8.26 us), and seed 17 still aborted at 6.65 us. It costs
  five times the run time. A maximum step of 50 ns let seeds 1 and 9 settle, and seeds 4, 8,
  17 and 19 still aborted, each at a different code than before.
- A 100 MOhm output resistance beside the reference source let seeds 1 and 8
  settle, and seeds 4, 17 and 19 still aborted.
- Trapezoidal integration aborted earlier (5.49 us), and gear with maxord=2
  at the same point as before.
- A probe of seed 4 up to the abort shows iref 0.45 V above vdd in the first
  microseconds. The bench's ideal current source has no compliance limit, so
  it pushes iref over the supply while the MNC0/MN0 stack has no room. At the
  abort (6.65 us, vdd 2.19 V) iref, nb, pb, pc2 and iu all move smoothly.

The abort moves between codes and seeds as the step control changes, so it
reads as a convergence failure rather than a state the circuit enters. The
same abort stopped the nominal slow corner's startup run once the ota's R1
took an rhigh share (doc/notes/temperature-drift.md). It is
not settled: the item stays open.
