# IM3 rises steeply near the edge

Seen: `make im3-record` on commit cb235ef (extracted, all five leaves), two
tones 30 kHz apart at 50 mV each, each corner at its own supply and
temperature and its trimmed code. IM3 holds at -62.8 (tt), -77.4 (slow) and
-57.5 dBc (fast) with the lower tone at 0.1 of the edge, rises 3 to 6 dB by
0.55 of it, and then climbs steeply: at 0.95 of the edge it reads -36.2,
-55.4 and -30.1 dBc, over the specification's -40 dBc at tt and fast. The
IM3 row itself sits at 300 and 330 kHz, 0.3 of the edge, and is met.

Cause: the otas' cubic term. The model, whose only nonlinearity is each
ota's g3 v^3 fitted from DC sweeps of the extracted ota, follows the
transistors within 0.2 to 1.9 dB at all 24 points, so the cmfbs, the buffer
and the bias add little. How the ladder's internal swings and its response
near the edge divide the rise was not traced.

Fix: none in this change. A larger linear range V_L = I_C1 R_eq lowers g3
relative to Gm, at a cost in noise or current, and no row is held near the
edge. The record stands in the datasheet and in design review R22.
