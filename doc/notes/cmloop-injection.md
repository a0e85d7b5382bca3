# The common-mode loops' margin read about 20 deg high

Seen: the cmloop bench gave the least phase margin of the five loops as
82.54, 82.66 and 85.88 deg (slow, tt, fast) at rng = 0, and the documents
quoted those figures. The loops do not have that margin.

Cause: the bench opens loop k between cmc_k (the cmfb's output diode) and
the gates of node k's sinks, but it drove a voltage source there alone and
read T = -v(cmc_k)/v(co_k). With the driver's impedance Zs and the load's
Zl at the break, that reading is Tv = G + Zs/Zl, where the loop's own gain
is T = G Zl/(Zs + Zl). It is the loop gain only while Zs is far below Zl.
Near the loops' unity-gain frequencies (0.7 to 2.1 MHz) the diode's 1/gm is
not small beside the reactance of four to six 13.125u/4u gates and their
wiring, so Tv kept the phase near -90 deg that the gate pole takes away.
The bench had no known-answer case with a break of that kind, so nothing
caught it.

Fix: the bench now reads each loop twice at the same break, with the
voltage in VI_k and then with a current in II_k into the sinks' side, and
combines them as T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double
injection), which holds whatever the ratio Zs/Zl. tests/test_cmloop.py runs
the bench's own injection and measure on a two-pole loop of known gain
(tests/cases/cmloop/known_loop.sp) in two cases:

| case | Zs/Zl at unity | known margin | voltage injection alone | both injections |
|---|---|---|---|---|
| diode_into_gates | 0.45 | 63.64 deg | 87.92 deg | 63.64 deg |
| weak_driver | 1.4 | 33.95 deg | 84.75 deg | 33.96 deg |

The test first ran on the old bench (commit 2a4a0d9) and failed as listed.
The second case shows that the old bench would also have passed a loop with
far less than 45 deg.

On the whole extracted macro, code 16 (`signoff sim
signoff/lectrimladder.toml cmloop --corner tt` on the tree of commit
c7a6539 and then of f505944):

| loop | voltage injection alone | both injections |
|---|---|---|
| 1 | 84.79 deg | 63.77 deg, unity at 1.56 MHz |
| 2 | 84.28 deg | 68.43 deg, unity at 1.71 MHz |
| 3 | 90.03 deg | 82.89 deg, unity at 0.72 MHz |
| 4 | 82.66 deg | 63.75 deg, unity at 2.11 MHz |
| 5 | 89.00 deg | 77.81 deg, unity at 1.12 MHz |

Every loop still meets the 45 deg row. Loops 1 and 4 are the weakest: node
1 has the most sinks (six), and loop 4 the highest unity-gain frequency.

Cost: one more AC analysis a loop, and ngspice solves the operating point
again for each AC analysis, through gmin stepping (about 10 s at tt). The
tt run took 108 core-seconds of `signoff sim` against 74 before, and the CI
run of commit 3514797 spent 12.5 core-minutes on the six cmloop and
cmloop_r1 runs, where the CI run of commit 9aece98 spent 4.9.

Fix of the cost (commit 21e14c4): a first pass solves the operating point
once from benches/nodeset.sp and writes every node's voltage (ngspice's
wrnodev); the AC pass takes them as its nodeset, and each of its ten
analyses converges at once to the same point. The tt run took 34
core-seconds, and all six runs (cmloop and cmloop_r1 at tt, slow and fast)
read the same margins to the printed digits as on the tree of commit
f505944.
