# The trim could not reach 1.00 MHz at slow

Seen: first whole signoff run (schematic): at slow (ss, wcs rppd and
cap_cmim) the production trim stopped with "codes 0..31 do not bracket
1.0000 MHz: edges span 0.6273 .. 0.7824 MHz"; at fast it ended on code 2.

Cause: two. Code 31's last peak sagged under -0.5 dB, so its edge read low
(doc/notes/excess-phase.md, part 2). And the code moves the edge only from
0.75 to 1.21 of code 16's (doc/notes/tuning-range.md), while the process moves
the untrimmed edge from 0.83 (slow) to 1.22 (fast) of typical: with the ladder
designed for 1.00 MHz at code 16 the range barely covered slow.

Fix: after the lead fix, the ladder's caps are designed for 1.02 MHz at tt,
code 16 (F_DESIGN in tools/gen_ladder.py), which puts code 31 at slow and
code 0 at fast both beyond 1.00 MHz: 1.053 and 0.968 MHz (benches/trim.py
--standalone slow and fast, schematic). The margins, 5 % and 3 %, are thin;
a wider Gm range (M3-M6 deeper in weak inversion) is the lasting cure.
