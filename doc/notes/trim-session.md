# The trim's own search in every run

Seen: once every run of the trim bench did its own search (design review
R20), the CI run of commit 20f2d43 (clean clone, ../shared beside it) took
41 min 32 s and 285 core-minutes, against 30 minutes and 180. The trim bench
alone took 196 of them over its 44 runs, 4.4 minutes a run
(tools/bench_times.py).

Cause: the operating point, not the netlist load. The search already ran in
one ngspice session, so the 2.7 s load came once a run. But every `op` and
every `ac` starts its operating point from scratch: 1116 Newton iterations
through dynamic gmin stepping on 8501 equations, about 10 s each, and each
probe ran both, the `op` for the common-mode check and the `ac` for the
gain. A nodeset of every node, internal ones included, taken from the
operating point of the code next to it, still fell into gmin stepping, as
did other gmin and iteration settings; a nodeset from the same code cut it
to 2 s.

Fix: the probe runs the `ac` alone with `.option keepopinfo`, and the
common-mode check reads the operating point that the `ac` keeps as the plot
before it. The code pins' sources are altered in place (`alter vbK dc=...`),
so no reset parses the netlist again. Only a nominal run at the trim point
sweeps code 16 for the untrimmed edge. A probe at tt now takes about 10 s
where the `op` and the `ac` together took 16.5 s (each timed alone in the
session, extracted leaves). The trim at tt, standalone on the extracted
leaves, chose the same code with the same probes and edge (0.9981 MHz) in
103 s.
