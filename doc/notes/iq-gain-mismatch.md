# I/Q gain mismatch over 0.25 dB: the mirrors' copies into I_C2 and I_C1

Seen: `signoff sim signoff/lectrimladder.toml iq --corner tt --samples 20`
on the extracted leaves of commit db00670: |G_I - G_Q| from 10 kHz to half
the edge read 0.0194 to 0.2792 dB over the 20 seeds, seed 17 over the row's
0.25 dB. The phase row was met (0.548 deg at most). The same run on the
schematic (`--schematic`, build/att/base) read 0.0148 to 0.3496 dB, seeds 2
and 3 over, phase 0.626 deg at most. Most of the difference is the DC gain:
G_I - G_Q at 10 kHz had a sigma of 0.12 dB extracted and 0.166 dB on the
schematic (from each seed's iq_i.txt and iq_q.txt).

Cause: the otas' bias copies. Gm = I_C2 / (I_C1 R_eq) with
R_eq = n R1 + 2 n U_T / I_C1 (doc/notes/ota-sizing.md), so a copy's error in
I_C2 or I_C1 is an error in that ota's Gm, and the ladder's DC gain follows
g_in with sensitivity 1 and each of the other ten otas with 1/2. The masters
(the dac's MP, the bias's MN0) are shared by both ladders and cancel in
G_I - G_Q; each ota's own copies do not. With the kit's mismatch on one
class of device at a time (extracted, 10 seeds), the rms of G_I - G_Q was
0.100 dB from the tails MT (pc2, I_C2) alone, 0.084 dB from the sinks
MS1/MS2 (nb, I_C1) alone, 0.032 from R1 and 0.026 from M1-M6, against
0.091 dB with all of them. MT is 40u/2u and MS1/MS2 20u/4u: small for a
copy that sets a filter's gain directly.

Three resizes, each a family four times the area at the same W/L, so every
current is as before at nominal: the master and every copy of the gate line
lengthened together, widths scaled with them, fingers kept at their widths
(doc/notes/bias-mirror-fingers.md) by doubling ng. The dac's dump switches
MD0-MD4 have their gates on pc2 but copy nothing, and kept their sizes.

1. pc2 family, L 2u to 4u: the ota's MT 80u/4u (ng 8), the dac's MP
   40u/4u and MPN 20u/4u, the cmfb's MTA/MTB 20u/4u and MSU 40u/4u.
2. nb family, L 4u to 8u: the ota's MS1/MS2 40u/8u (ng 4), the bias's MN0
   66.67u/8u (six 11.11u fingers), MN1 30u/8u, MN2 13.33u/8u.
3. Both.

All runs on the schematic, from copies of commit db00670 with each change
(none of the three is committed): `signoff sim signoff/lectrimladder.toml
iq --corner tt --samples 20 --schematic`, `... trim func startup --corner tt
--samples 0 --at vdd=3.3 --at temp=27 --schematic` and `... startup
--corner slow --samples 0 --schematic`.

| figure (schematic) | base | 1: pc2 | 2: nb | 3: both |
|---|---|---|---|---|
| iq_gain_mismatch_db, 20 seeds | 0.0148..0.3496 | 0.0124..0.2518 | 0.0300..0.3382 | 0.0149..0.1978 |
| seeds over 0.25 dB (worst) | 2 (3) | 1 (2) | 1 (3) | 0 (3) |
| its sigma over the seeds | 0.0899 | 0.0650 | 0.0725 | 0.0477 |
| sigma of G_I - G_Q at 10 kHz | 0.166 | 0.116 | 0.144 | 0.088 |
| iq_phase_mismatch_deg, most | 0.626 | 0.548 | 0.660 | 0.437 |
| gain mismatch to 0.9 edge, most | 0.409 | 0.275 | 0.392 | 0.258 |
| pair's supply current, nominal | 634.7 uA | 634.6 uA | 637.1 uA | 637.0 uA |
| trim code, tt | 12 | 12 | 13 | 13 |
| edge_mhz trimmed (untrimmed) | 0.9996 (1.0638) | 0.9996 (1.0638) | 1.0072 (1.0544) | 1.0072 (1.0544) |
| ripple_db | 0.528 | 0.528 | 0.516 | 0.516 |
| last_peak_db | 0.165 | 0.165 | 0.085 | 0.085 |
| attenuation | 50.29 dB | 50.29 dB | 50.31 dB | 50.31 dB |
| pass_gain_db | -6.137 | -6.137 | -6.138 | -6.138 |
| stop_rejection_db | 53.59 | 53.59 | 53.46 | 53.46 |
| settle_us tt; slow | 8.38; 11.13 | 10.14; 13.14 | 8.66; 11.34 | 10.42; 13.39 |

The seeds are the same in every run, so the attempts move the same seeds
(seed 3: -0.346, -0.209, -0.325, -0.188 dB at 10 kHz). In quadrature the
sigmas give I_C2 about 0.14 dB and I_C1 about 0.10 dB of the schematic's
0.166 dB, and what is left after attempt 3 (0.088) is half of each plus
about 0.03 dB from R1 and the loop.

1 halves the I_C2 share and leaves the currents alone (I_C2 8.567 uA, MT
2.000 times MP, in a nominal op), but quadruples the gate capacitance on pc2
(22 tails and 10 cmfbs a pair): start-up 1.8 us slower at tt, 2.0 us at
slow, far inside 100 us. One seed stays over, by 0.002 dB.

2 halves the I_C1 share. The longer sinks copy MN0 closer: I_C1 5.971 uA
where it was 5.927 (0.593 of MN0's 10.076 uA against 0.588; the sinks sit
at V_DS 0.33 V, the master at 0.72 V), so Gm falls 0.7 %, the untrimmed
edge 0.9 %, and the trim takes code 13. The sinks keep their headroom at
tt (V_DS,sat 0.177 V against 0.176). The s1/s2 nodes carry twice the
sinks' drain diffusion; at tt the ripple fell and the phase mismatch did
not grow, but the last peak is read at another code and the slow and fast
trims were not run. One seed stays over.

3 meets the row on the schematic: 0.1978 dB at most, 0.052 dB of margin,
phase 0.437 deg. The start-up cost is that of 1. It is the best of the
three, and the only one with no seed over.

## What drawing 3 would take

- layout/bias.py: MN0 is drawn as three islands around MN1 and MN2 and
  refuses six fingers ("MN0 has 6 fingers; the array draws 3"); MN1 and
  MN2 are two fingers each now. A new array of the nb family, with the
  as/ad/ps/pd as drawn in cells/bias.sp.
- layout/ota.py and layout/cmfb.py draw the new sizes as they stand (run
  only for their size, nothing checked): the ota 219.00 x 18.69 um
  (4092 um2, was 2729; 3205 with 1 alone, 3615 with 2 alone), the cmfb
  60.08 x 48.52 um (2915 um2, was 1058, all of it from 1), the dac
  unchanged (8699 um2). About 48,600 um2 more for the pair (22 otas,
  10 cmfbs), about 24,000 for the single macro.
- Then DRC, LVS and extraction, and on the extracted view: the iq row at
  20 seeds, the trim at all corners and the held grid (ripple and last peak
  with the larger s1/s2 nodes: doc/notes/excess-phase.md), startup under
  mismatch, signoff/ota.toml's rows, the model's refit (I_C1 0.7 % higher),
  and the README's and datasheet's area tables.

The cheaper form of 3, run on the schematic from a copy of commit 72fc07f:
only the ota's MT (80u/4u) and MS1/MS2 (40u/8u) grow, and the masters (the
dac's MP and MPN, the bias's MN0, MN1, MN2) and the cmfb's tails keep L = 2u
and 4u. The iq row read 0.0152 to 0.203 dB over the 20 seeds, as 3 does, but
a copy at twice its master's length does not copy it at the same W/L: the
untrimmed edge at tt fell to 0.9565 MHz (1.0544 with 3), the trim took code
19, and at slow codes 0..31 no longer bracketed 0.98..1.02 MHz (code 31
-0.593 dB at 0.98 MHz). The trim's span cannot absorb that, so the cheaper
form was dropped (`signoff sim signoff/lectrimladder.toml iq --corner tt
--samples 20 --schematic` and `... trim --corner tt,slow,fast --samples 0
--at vdd=3.3 --at temp=27 --schematic`).

3 at slow and fast on the schematic, the same trim runs, brackets at both
ranges: rng = 0 codes 13, 26 and 2 at tt, slow and fast (edges 1.0072,
1.0049, 1.0002 MHz; untrimmed 1.0544, 0.8808, 1.2817), rng = 1 codes 13, 24
and 3 (0.5012, 0.4991, 0.4973 MHz).

## Drawn

3 is drawn as listed above, with one change in the bias: MN0's six fingers
lie in three two-finger islands around MN1 and MN2 (MN0 MN0, MN1 MN1, MN0
MN0, MN2 MN2, MN0 MN0), so a drain column lies between two fingers of MN0
itself; the bias is 138.21 x 40.76 um. The ota is 219.00 x 18.69 um and the
cmfb, with its start-up copy MSU and MPD moved beside the pairs so that the
longer tails do not set its width alone, 40.76 x 50.98 um (2078 um2; 60.08 x
48.52 um with the old rows); the dac keeps its outline. The block benches'
fixtures (the masters and loads in benches/*_cell.sp and benches/blocks/)
follow the families' new sizes: with the old 20u/2u master in
benches/blocks/ota_gm.sp and node_caps.sp, the ota read 6 % low.

The first signoff run of the drawn form, on the ladder of the old ota, met
every row (iq_gain_mismatch among them) but moved the untrimmed edge at tt
from 1.0445 to 1.0268 MHz, the trim's code at slow to 28, and the last
passband peak at slow, cold to -0.49 dB: the ota's loading and lag had
moved. `make ladder` on the drawn cells reads Gm 25.13 uS (25.30), a lag of
0.40 deg at 1 MHz (0.49; the s1/s2 nodes' larger diffusion), Cout 42.1 fF
(30.3; the longer cell's output tracks) and cmfb Cin 53.6 fF (49.0), and
regenerates top/ladder.sp: 55.7 pF of cap_cmim (56.4) and the leads'
tau 0.724 ns (0.888). Figures of the drawn form are in the README and the
datasheet, each naming its run.

What the drawn form costs (CI run of commit eb862e6, extracted, all five
leaves): iq_gain_mismatch 0.1585 dB at most, met; start-up at slow 13.34 us
(11.04 before; the pc2 gates are four times larger); the last passband peak
at slow, -40 C, 3.6 V -0.426 dB (-0.327 before), further outside the
margin_last_peak target, since the leads follow the smaller lag at the same
share (doc/notes/lead-tracking.md); and 33 core-minutes more in CI (154.5
for the benches), since the extraction gives one device a finger.
