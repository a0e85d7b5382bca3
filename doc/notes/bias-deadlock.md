# A dead state in the first bias tree

Seen: while writing cells/bias.sp, before its first run: the PMOS master
branch (line pb) was cascoded by an NMOS whose gate was ncas, and ncas was
made from a PMOS copy of pb.

Cause: with no current in pb there is no ncas, and with no ncas the cascode
is off, so no current reaches pb: a stable state with the whole tree off, which
a DC operating point or a supply ramp can find.

Fix: the pb branch is a plain L = 4 um NMOS copy of the iref diode, with no
cascode; ncas and pcas follow from pb. The startup bench (from 0 V, codes 0,
16, 31) shows the macro starting.
