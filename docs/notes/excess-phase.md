# +4 dB peak at 1 MHz: the ota's excess phase raises every integrator's Q

Seen: benches/blocks/ac.sp at tt, code 16 (schematic), first ladder: gain at
1 MHz -2.1 dB against the ideal's -6.5 dB, ripple 1.43 dB, edge read 1.10 MHz.
The response matched the ideal below 300 kHz.

Cause: the ota's Gm lags by 2.24 degrees at 1 MHz (benches/blocks/node_caps.sp:
poles at the diode nodes x1/x2, about 1 pF of M5/M3 gate, and at the cascode
nodes). In an integrator Gm e^{-j phi}/(j w C) a lag is a negative loss: each
of the five integrators gains Q, and the peaks near the edge grow most.

Fix: phase lead. Every cap_cmim gets an rppd in series so that its node's
admittance is s C_t (1 - s tau), tau = phi/omega_p = 6.2 ns (tools/gen_ladder.py
computes R from the measured phase: 0.3 to 9 kOhm). After: ripple 0.555 dB,
edge 1.030 MHz untrimmed, last peak -0.13 dB, same bench. The lag follows the
MOS corner and the resistors follow the rppd corner; the corner runs show what
is left.
