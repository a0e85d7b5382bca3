# The last passband peak left -0.3 to +0.3 dB

Seen: after trim, the last passband peak read +0.42 dB at fast, 105 C and
-0.30 dB at slow, -40 C, and ripple 0.894 dB at fast, 105 C (first landing,
trim bench grid, schematic). The targets are -0.3 to +0.3 dB and 0.8 dB.

Cause: each cap_cmim's series rppd gives a phase lead of R C omega, which
cancels most of the ota's excess phase. The lead followed rppd (about
+-20 % over the corners, 170 ppm/K), while the lag follows the ota's
weak-inversion gm and grows with temperature (0.55, 0.62 and 0.72 deg at
-40, 27 and 105 C in benches/blocks/node_caps.sp, nearly the same at every
process corner). Hot, the lag won and the peak rose; cold, the lead won and
the peak fell.

Attempts:

1. Split each lead resistor into rsil (3100 ppm/K) in series with rppd, rsil
   taking 0.58 of it at 27 C (RSIL_SHARE in tools/gen_ladder.py), so the
   lead grows with temperature about as fast as the lag.
2. Set the share of the lag that the lead cancels (LEAD_SHARE), trying 0.85,
   0.90, 0.81 and 0.80 in turn with the trim bench at slow and fast
   (signoff sim trim, --samples 0, schematic). More lead droops the slow,
   cold peak and less leaves the fast, hot peak high. The figures of the
   first three trials were not kept; 0.80 balanced the two ends best.
3. The ota's own lag was not reduced: the wider M3 to M6 that were tried for
   the range (doc/notes/range-recentring.md) raised it.

Result at LEAD_SHARE 0.80 (schematic): ripple at most 0.786 dB (fast, 105 C,
2.7 V), last peak from -0.315 dB (slow, -40 C, 3.6 V) to +0.298 dB (fast).
Still missed by 0.015 dB at slow and cold. The figures on the extracted core
are in the README.
