# Peaking, then drooping, at the edge: the ota's excess phase

## 1. +4 dB at 1 MHz in the first ladder
Seen: benches/blocks/ac.sp at tt, code 16 (schematic), first ladder: gain at
1 MHz -2.1 dB against the ideal's -6.5 dB, ripple 1.43 dB, edge read 1.10 MHz.
The response matched the ideal below 300 kHz.

Cause: the first ota (M1-M6 at L = 1 um) lagged 2.24 degrees at 1 MHz
(benches/blocks/node_caps.sp): poles at the diode nodes x1/x2 (about 1 pF of
M5/M3 gate) and at the cascode nodes. In an integrator Gm e^{-j phi}/(j w C) a
lag is a negative loss: each integrator gains Q, and the peaks near the edge
grow most.

Fix: phase lead: every cap_cmim gets an rppd in series, so that its node's
admittance is s C_t (1 - s tau) (tools/gen_ladder.py computes R from the
measured lag). After: ripple 0.555 dB, edge 1.030 MHz, same bench.

## 2. The lead does not follow the lag over the corners
Seen: the first whole signoff run (schematic): at fast (ff, 3.6 V, 105 C)
ripple 1.68 dB, last peak +1.27 dB; at slow the trim failed to bracket
1.00 MHz: code 31 read 0.81 MHz because its last peak sagged to -0.60 dB and
the highest -0.5 dB crossing jumped down (design review R7).

Cause: the lead is rppd x cap_cmim, which the res and cap corners move by
+-20 %; the lag follows the MOS corner, the temperature (weak-inversion gm
falls as T rises) and the code. 2.24 degrees of lag was far too much to cancel
to within the 0.3 to 0.4 degrees that ripple and R7 allow.

Fix: less lag, and less lead than lag. M3-M6 at L = 0.5 um (same W/L, a quarter
of the gate area): 1.02 degrees; PMOS cascodes 10u/0.5u: 0.82; M1/M2 24u/0.5u:
0.62 at tt (0.61 slow, 0.73 fast, benches/blocks/node_caps.sp). The lead
cancels 0.85 of the typical lag (LEAD_SHARE in tools/gen_ladder.py), because
too much lead droops the last peak (R7) while too little only adds ripple.
Trim runs after (benches/trim.py --standalone, schematic): tt ripple 0.50 dB,
fast 0.79 dB, slow 0.66 dB with last peak -0.38 dB. Cost: noise 199 to
208 uVrms (flicker of the shorter devices), benches/noise.sp, tt.
