# Gm 8 uS: M3/M4 in their linear region under a high cascode line

Seen: benches/blocks/ota_gm.sp at tt, code 16 (schematic), first run, with the
PMOS cascode line pcas at 1.40 V: Gm = 8.4 uS instead of about 25, and nearly
flat with the code. The tail sat at 2.497 V and M3's drain at 2.458 V.

Cause: the PMOS cascodes carry body effect (bulk at vdd, source about 1 V
below it), so V_SG of MC3 is about 1.06 V, not the 0.73 V of the gm/ID table;
pcas + V_SG put M3's drain 0.04 V under the tail, and a weak-inversion device
needs about 0.1 V. The translinear loop then no longer sets I3/I4.

Fix: pcas about 1.0 V at tt. bias makes it from a replica of the ota's level
shift (same density) and a 1u/2u PMOS diode (its first size, 1u/6u, gave
0.58 V, too low for the cascodes' own saturation at the output). M3's drain now
sits 0.33 V (tt), 0.29 V (slow), 0.37 V (fast) under the tail.
