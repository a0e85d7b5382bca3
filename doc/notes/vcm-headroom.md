# M1/M2 squeezed under the ota's PMOS stack at slow and cold

Seen: benches/blocks/ota_gm.sp at slow (ss, 2.7 V, -40 C, schematic), with vcm
at 0.5 vdd (1.365 V): the drain of M1 (x1) sat at 0.648 V and its source at
0.514 V, 0.13 V across a pair that needs about 4 U_T plus margin to stay
saturated; the I_C1 sink under it kept 0.51 V, far more than it needs.

Cause: x1 hangs from vdd through two PMOS gate-source drops (the level shift
MLS and the diode M5), 1.9 V at ss and -40 C, so its level is fixed by vdd and
the PMOS threshold, while the source follows vcm. A high vcm spends the room
on the sink instead of the pair.

Fix: vcm = 5/12 vdd (a string of twelve equal rhigh units in bias, tap 5;
vsu at tap 4). At slow: vcm 1.143 V, sink 0.337 V, pair 0.31 V; at fast (3.6 V):
vcm 1.49 V, pair 1.35 V; the outputs (also at vcm) gain room under the PMOS
cascodes. The architecture's "vcm window 1.3 to 1.5 V at 2.7 V" assumed a
shorter stack; this design's window is set by the run above.
