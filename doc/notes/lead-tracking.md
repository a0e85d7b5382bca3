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

4. Redo the share on the extracted ota and cmfb. Their extraction reads a
   smaller lag at tt (0.49 deg against 0.62 on the schematic,
   benches/blocks/node_caps.sp with tools/spicerun.py --extracted), and the
   ladder regenerated from it at 0.80 drooped slow, -40 C, 3.6 V to -0.407 dB
   while fast, 105 C, 2.7 V read +0.227 dB (ripple 0.716 dB). The trim bench
   at slow and fast (signoff sim trim, --samples 0, extracted ota and cmfb)
   then ran at three shares:

   | LEAD_SHARE | last peak, slow, -40 C, 3.6 V | last peak, fast, 105 C, 2.7 V | ripple, fast, 105 C, 2.7 V |
   |---|---|---|---|
   | 0.80 | -0.407 dB | +0.227 dB | 0.716 dB |
   | 0.75 | -0.382 dB | +0.249 dB | 0.738 dB |
   | 0.65 | -0.327 dB | +0.295 dB | 0.783 dB |

   Each 0.05 of share moves both ends by about 0.024 dB in the same
   direction, so the spread between slow and fast (0.62 dB) does not shrink.
   It comes from the passives: rppd and cap_cmim at wcs raise the lead at
   slow while the cold ss ota lags least, and the opposite at fast. 0.65
   meets the fast peak and ripple targets and leaves slow, cold 0.027 dB
   under -0.3 dB.

Still missed: the last peak at slow, -40 C, 3.6 V, -0.327 dB against the
-0.3 dB target, on the extracted ota and cmfb. Closing it needs a
lead that follows the MOS corner rather than the passives'. The whole-run
figures are in the README.

Commit eb862e6 (the otas' bias copies at four times the area,
doc/notes/iq-gain-mismatch.md) lowered the ota's lag at 1 MHz from 0.49 to
0.40 deg, and the regenerated leads follow it at LEAD_SHARE 0.65: the last
peak at slow, -40 C, 3.6 V reads -0.426 dB (CI run of eb862e6), and
+0.231 dB at fast, 105 C, 2.7 V. LEAD_SHARE was not retuned; the target
stays missed in signoff/pending.
