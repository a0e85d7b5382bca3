# TopVia1 reaching past the Metal5 of the supply stacks

Seen: a check of the kit's rule TV1.c (Metal5 encloses TopVia1 by 0.1 um),
written so that the whole via must lie inside Metal5, found 91 TopVia1 in
lectrimladder and 169 in lectrimladder_iq reaching past their Metal5, on the
drawn macros of commit 27e0c22. signoff's DRC, with the kit's KLayout deck,
passed both macros.

Cause: the vdd and vss stacks (layout/lectrimladder.py, stack) drew their
Metal5 0.2 um past the end Via4s, and the end TopVia1s sat on those Via4s,
0.21 um wide each side: 0.01 um of the via lay beyond the Metal5. A stack of
one Via4 drew Metal5 0.40 um wide under a 0.42 um TopVia1, past on both
sides. The deck's TV1.c (`enclosed`, euclidian) measures a via's edges that
lie inside Metal5, and passes a via that reaches past it: klayout's
enclosed_check at 0.1 um reports nothing for a 0.42 um via on a 0.40 um
Metal5 bar. V1.c, Vn.c and TV2.c are written the same way.

Fix: the stack's Metal5 stands 0.31 um past the end Via4s, 0.1 um round
each TopVia1, as it already did across the row. layout/kit.py's write now
reads each cell back and fails the build, removing the GDS, if any cut
(Via1 to TopVia2) does not lie whole inside both metals it joins;
tests/test_layout_cuts.py runs that check on small drawn stacks. With the
fix, every TopVia1 of both macros lies inside Metal5 by at least 0.1 um and
inside TopMetal1 by at least 0.42 um (TV1.d), read from the built GDS with
the klayout module, and signoff/lectrimladder_layout.toml ends SIGNOFF
PASS, with pn_wiring 0.2674 % (extracted; its run on the work tree of
commit ad53b2f and the CI run of that commit).
