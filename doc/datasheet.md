# lectrimladder datasheet

lectrimladder is a fully differential, fifth-order elliptic gm-C low-pass
filter for the zero-IF baseband of a sub-GHz IoT receiver on IHP SG13G2. Its
passband edge is 1.00 MHz after a production trim, its passband ripple is
nominally 0.5 dB, and its stopband lies 50 dB down from 1.48 times the edge.
The filter runs from 2.7 to 3.6 V over -40 to 105 C and draws 346 uA at
3.3 V. A static pin, rng, selects a second range with a 0.500 MHz edge after
trim (257 uA). The I/Q pair lectrimladder_iq (top/iq.sp) holds two filter
cores on one bias and one dac, so one code and one rng set both channels;
it draws 637 uA.

Eleven identical translinear-loop transconductors and cap_cmim pairs realise
the equal-terminated LC ladder, so the DC gain is -6 dB. Each transconductor
is a weak-inversion pair with an rppd between its sources and a PMOS output
pair in one translinear loop, so Gm = I_C2/(I_C1 R_eq) (Lo and Hung, "A Wide
Tuning Range Gm-C Continuous-Time Analog Filter", Section II). A 5-bit dac
on static pins sets I_C2 from 36/52 to 67/52 of its code-16 value (0.69 to
1.29), which moves the edge over about 0.78 to 1.26 MHz at typical. A PMOS source follower drives the
next stage.

The macro has no logic: the trim code sits on static pins, so no digital
flow (OpenROAD or other) is part of it.

## Where the figures come from

Every figure names its run and its view:

- **signoff run**: `signoff run signoff/lectrimladder.toml` (and
  signoff/lectrimladder_iq.toml for the pair) inside the CI run of commit 9aece98
  in the README, on the whole drawn macro, extracted flat by Magic
  (capacitance only): every leaf, the caps, their leads and the wiring
  between them. Every row is met, and the verdict is SIGNOFF PASS. Figures
  of earlier commits, named where used, are of the extracted leaves with an
  estimate of the wiring between them.
- **signoff sim of commit f505944**: `signoff sim
  signoff/lectrimladder.toml BENCH --corner C` on the tree of commit
  f505944, on the same extracted macro. It gives the common-mode loops'
  margins, which that commit corrected (doc/notes/cmloop-injection.md), and
  the held edge at tt, 105 C.
- **model**: the Verilog-A ota (model/ota_gmc.va), fitted per corner and
  code from block runs of the extracted ota (`make model-records`).
- **schematic**: block runs on the cells' schematics, named where used.

The corners are tt (tt, 3.3 V, 27 C), slow (ss, 2.7 V, -40 C, rppd, rsil and
cap_cmim at wcs) and fast (ff, 3.6 V, 105 C, passives at bcs). In the tables,
typ is tt, and min and max run over the three corners.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | signal input, common mode at vcm |
| outp, outn | out | filtered output, one V_SG above the last node; each side drives up to 2 pF |
| vcm | out | input common-mode level, 1.02 V at tt (1.15 V at slow, 0.87 V at fast); high impedance, so buffer it before you load it |
| iref | in | reference current of 10 uA, pushed in from vdd by a PMOS mirror (the input stack needs about 1.6 V) |
| d4..d0 | in | trim code at vdd or vss levels, d4 the MSB; static |
| rng | in | range at vdd or vss level, static: vss gives the 1.00 MHz range, vdd the 0.500 MHz range; a gate only. Trim again after a change of range: each range has its own code |
| vdd | supply | 2.7 to 3.6 V |
| vss | supply | ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 2.7 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 105 | C |
| reference current iref | | 10 | | uA |
| source resistance, each input side | | 1 | | kOhm |
| load, each output side | | 2 | | pF |
| input tone, each, differential peak (IM3 row) | | 50 | | mV |

## Electrical characteristics

Code trimmed at 3.3 V, 27 C unless the conditions say code 16. Source
1 kOhm per side, load 2 pF per side.

| parameter | conditions | min | typ | max | limit | unit | run, view |
|---|---|---|---|---|---|---|---|
| passband edge (-0.5 dB) after trim | 3.3 V, 27 C, each process corner | 0.9952 | 0.9957 | 1.0042 | 0.98 to 1.02 | MHz | signoff run, trim bench, extracted |
| passband edge, trimmed code held | 2.7 and 3.6 V, -40 and 105 C | 0.9229 | | 1.0729 | 0.88 to 1.12 | MHz | signoff run, trim bench, extracted |
| passband edge, trimmed code held | 3.3 V, -40 and 105 C | 0.9283 | | 1.0696 | 0.94 to 1.06 (stretch, missed) | MHz | signoff run, trim bench, extracted |
| untrimmed edge | code 16, 3.3 V, 27 C | 0.8756 | 1.0419 | 1.2571 | | MHz | signoff run, trim bench, extracted |
| passband ripple, 10 kHz to 0.9 MHz | after trim, corner's own supply and temperature | 0.553 | 0.553 | 0.707 | at most 1.0 | dB | signoff run, trim bench, extracted |
| passband ripple, 20 mismatch seeds | tt, after trim | 0.517 | | 0.599 | at most 1.0 | dB | signoff run, trim bench, extracted |
| attenuation, 2.0 to 5.0 MHz | after trim | 50.32 | 50.44 | 50.58 | at least 40 | dB | signoff run, trim bench, extracted |
| gain at 100 kHz | code 16, transient | -6.170 | -6.138 | -6.123 | -7 to -5 | dB | signoff run, func bench, extracted |
| rejection at 3 MHz | code 16, transient | 51.09 | 53.59 | 58.67 | at least 40 | dB | signoff run, func bench, extracted |
| IM3, 300 and 330 kHz, 50 mV each | worst of codes 0, 16, 31 | -57.37 | -57.01 | -56.53 | at most -40 (stretch -46) | dBc | signoff run, im3 bench, extracted |
| output noise, 1 kHz to 1 MHz | tt, code 16, .noise | | 210.7 | | at most 300 | uVrms | signoff run, noise bench, extracted |
| supply current | tt, 3.3 V, code 16, with iref | | 346.0 | | at most 480 | uA | signoff run, supply bench, extracted |
| common-mode loop phase margin | least of five loops, both injections | 63.36 | 63.75 | 64.63 | at least 45 | deg | signoff sim of commit f505944, cmloop bench, extracted |
| start-up, 10 us supply ramp | codes 0, 16, 31, nodes within 20 mV of vcm | 7.75 | 9.97 | 13.17 | at most 100 | us | signoff run, startup bench, extracted |
| model's edge against the transistors | code 16 | 0.275 | 0.275 | 0.383 | at most 3 | % | signoff run, model bench, model and extracted |

IM3 by code at codes 0, 16 and 31 (signoff run): tt -57.01, -63.83 and
-73.90 dBc, slow -57.37, -66.69 and -91.94 dBc, fast -56.53, -61.47 and
-67.23 dBc.

![AC response after trim at the three corners](ac_corners.png)

The AC response after trim at 3.3 V, 27 C, against the ideal ladder (scipy's
elliptic prototype with a 1.00 MHz edge). Each curve is the trim bench's
sweep of the chosen code (signoff run, extracted).

![Ripple over the mismatch seeds](ripple_seeds.png)

## Second range (rng = vdd)

At rng = vdd the bias cell hands the dac k = 0.42 of its unit current
(MP1's cascode is split 8.5u to 11.5u, and MSB dumps the larger share), so
every ota's I_C2 and every cmfb tail scale by k while I_C1, and with it the
linear range V_L = I_C1 R_eq, stay. The edge follows I_C2 to the power 0.80
over that step; k is set so that code 16's edge halves at tt (1.0445 to
0.5240 MHz in the signoff run of commit db00670, doc/notes/range-k.md;
1.0419 to 0.5235 MHz in the signoff run). The bias cell reads k as 0.4224 (tt),
0.4205 (slow) and 0.4238 (fast) on its extracted layout (signoff run of
signoff/bias.toml, bias cell bench). The
trim runs as at rng = 0 with f0 = 0.500 MHz: probes at 0.51, 0.49 and
0.500 MHz, the walk at f0 over the root of the step, reference at 10 kHz.
Rows of the project's own, at the corners and conditions of the table above:

| parameter | conditions | min | typ | max | limit | unit | run, view |
|---|---|---|---|---|---|---|---|
| passband edge (-0.5 dB) after trim | 3.3 V, 27 C, each process corner | 0.4980 | 0.4980 | 0.5012 | 0.490 to 0.510 | MHz | signoff run, trim_r1 bench, extracted |
| passband edge, trimmed code held | 2.7 and 3.6 V, -40 and 105 C | 0.4496 | | 0.5528 | 0.44 to 0.56 | MHz | make outside-ci on the tree of commit 9aece98, trim_r1 bench, extracted |
| untrimmed edge | code 16, 3.3 V, 27 C | 0.4426 | 0.5235 | 0.6286 | | MHz | signoff run, trim_r1 bench, extracted |
| passband ripple, 10 kHz to 0.45 MHz | after trim, corner's own supply and temperature | 0.504 | 0.504 | 0.702 | at most 1.0 | dB | signoff run, trim_r1 bench, extracted |
| attenuation, 1.0 to 2.5 MHz | after trim | 49.94 | 50.07 | 50.23 | at least 40 | dB | signoff run, trim_r1 bench, extracted |
| gain at 50 kHz | code 16, transient | -6.174 | -6.149 | -6.135 | -7 to -5 | dB | signoff run, func_r1 bench, extracted |
| rejection at 1.5 MHz | code 16, transient | 51.23 | 53.36 | 56.95 | at least 40 | dB | signoff run, func_r1 bench, extracted |
| IM3, 150 and 165 kHz, 50 mV each | code 16 | -52.99 | -52.86 | -52.85 | at most -40 | dBc | signoff run, im3_r1 bench, extracted |
| IM3, 150 and 165 kHz, 50 mV each | worst of codes 0, 16, 31 | -50.85 | -50.00 | -48.99 | at most -40 | dBc | make outside-ci on the tree of commit 9aece98, im3_r1_ends bench, extracted |
| output noise, 1 kHz to 0.5 MHz | tt, code 16, .noise | | 183.4 | | at most 300 | uVrms | signoff run, noise_r1 bench, extracted |
| supply current | tt, 3.3 V, code 16, with iref | | 256.6 | | at most 480 | uA | signoff run, supply_r1 bench, extracted |
| common-mode loop phase margin | least of five loops, both injections | 62.97 | 64.84 | 65.59 | at least 45 | deg | signoff sim of commit f505944, cmloop_r1 bench, extracted |
| start-up, 10 us supply ramp | codes 0, 16, 31, nodes within 20 mV of vcm | 10.54 | 13.37 | 20.15 | at most 100 | us | signoff run, startup_r1 bench, extracted |
| model's edge against the transistors | code 16, model fitted at rng = 1 | 0.105 | 0.105 | 0.118 | at most 3 | % | signoff run, model_r1 bench, model and extracted |

Min and max run over tt, slow and fast (and, for the held edge, over the
supply and temperature grid at each). The trim at rng = 1 took codes 13
(tt), 24 (slow) and 4 (fast) in 5 probes; at 3.3 V and 27 C code 31 at
slow and code 0 at fast lay 8.7 and 7.9 % beyond 0.500 MHz in the signoff
run of commit db00670, more spare than at rng = 0. The last passband peak
after trim runs from -0.130 to +0.235 dB over the corners and
the supply and temperature grid (`make outside-ci`). IM3 at code 16
(signoff run): tt -52.86, slow -52.85, fast -52.99 dBc. Start-up, the
transient gain and rejection and IM3 at code 16 at rng = 1 run in `make
outside-ci` since commit ca33e6b, for CI's budget; their figures above are
the signoff run's. By code at codes 0,
16 and 31 (`make outside-ci`): tt -50.00, -52.86 and -54.97 dBc, slow -48.99,
-52.85 and -55.42 dBc, fast -50.85, -52.99 and -54.73 dBc; it lies about
7 dB above rng = 0's at the same fraction of the edge.

![AC response of both ranges after trim](ac_ranges.png)

The AC response of both ranges after trim at 3.3 V, 27 C, against the ideal
ladders with 1.00 and 0.500 MHz edges; on the right the passbands against
f/f0 (signoff run, trim and trim_r1 benches, extracted).

## Changing the pins while running

Under a 50 kHz tone, rng goes from vss to vdd and back, then the code from 0
to 31, each pin through 10 kOhm from a 10 ns edge, 120 us apart (modechange
bench). No integrating node's common mode leaves 20 mV of vcm after any
change. The tone is read over windows of one period (20 us) stepped by
0.5 us, so its settling reads at least the window's own length: 21.0 us at
tt and slow and 21.5 us at fast after rng rises, 20.5 us after it falls,
and 0 after the code change, whose passband gain moves by under 1 %; the
row holds it under 100 us at every corner (signoff run, extracted; the
bench runs in `make outside-ci` since, for CI's budget). The
tone's phase at 50 kHz is -12.9 deg at rng = 0 and -26.1 deg at rng = 1
(tt), as the doubled group delay gives.

## I/Q pair (lectrimladder_iq)

Two ladders, each with its own buffer and five cmfbs, on one bias and one
dac. Errors of iref, the bias mirrors and the dac are common to I and Q; the
ladders' own mismatch is not. The iq bench runs the pair at code 13, rng =
0, 1 kOhm per side and 2 pF per output side: an AC sweep with the input on I
(I's response, and Q's output for the crosstalk), then one with the input
on Q. Measurements: lectrimladder/measure.py, iq_mismatch and crosstalk_db.

| parameter | conditions | min | typ | max | limit | unit | run, view |
|---|---|---|---|---|---|---|---|
| gain mismatch \|G_I - G_Q\|, 10 kHz to edge/2 | 20 mismatch seeds, tt | 0.008 | | 0.1234 | at most 0.25 | dB | signoff run, iq bench, extracted |
| phase mismatch, 10 kHz to edge/2 | 20 mismatch seeds, tt | 0.012 | | 0.208 | at most 1.0 | deg | signoff run, iq bench, extracted |
| gain mismatch, 10 kHz to 0.9 edge | 20 mismatch seeds, tt | 0.024 | | 0.151 | | dB | signoff run, iq bench, extracted |
| phase mismatch, 10 kHz to 0.9 edge | 20 mismatch seeds, tt | 0.022 | | 0.966 | | deg | signoff run, iq bench, extracted |
| crosstalk, Q output below I output at 0.5 MHz, input on I | nominal, each corner | 101.75 | 102.75 | 103.15 | at least 60 | dB | signoff run, iq bench, extracted |
| edge of I at code 13 | nominal, each corner | 0.8683 | 0.9957 | 1.1215 | | MHz | signoff run, iq bench, extracted |
| supply current of the pair | nominal, each corner's supply; operating point | 627.6 | 637.1 | 647.0 | | uA | signoff run, iq bench, extracted |

The gain mismatch is mostly the DC gain, set by each ota's own copies of
pc2 (MT, its I_C2) and of nb (MS1/MS2, its I_C1): the masters are shared by
I and Q and cancel, the copies do not. Both families, masters and copies,
have four times the area of commit db00670's at the same W/L (MT 80u/4u,
MS1/MS2 40u/8u), which took the worst seed from 0.2792 to 0.1585 dB on
the extracted leaves (doc/notes/iq-gain-mismatch.md); the drawn pair reads
0.1234 dB. The crosstalk is what the drawn pair's asymmetry leaves: a
differential signal in I puts no differential signal on the shared lines,
rails and substrate. It read 124.38 dB at least on the extracted leaves
with estimated wiring (commit eb862e6), and 101.75 dB on the drawn pair.

![I/Q mismatch over the seeds](iq_seeds.png)

## Trimming the edge

At code 16 the edge lies 16 % under typical at slow and 21 % over it at
fast, so every part must be trimmed once, at 3.3 V and 27 C. The code then holds the edge within 12 % over the whole supply and
temperature range.

### Production trim

Your tester measures the gain at one frequency against 10 kHz, with two
tones or two AC points, at a given code. The trim (lectrimladder/trim.py)
runs in three steps:

1. **Bracket.** Probe code 0 at 1.02 MHz: it must read under -0.5 dB, so its
   edge lies under 1.02 MHz. Probe code 31 at 0.98 MHz: a reading of
   -0.5 dB or more means its edge is 0.98 MHz or more. If code 0 fails, the
   part cannot be trimmed. Each of these two probes is taken from a sweep
   from 10 kHz to 2 MHz in 10 kHz steps, which also gives the frequency at
   which that code reads -1.5 dB.
2. **Search** for c*, the lowest code whose gain at 1.00 MHz meets
   g >= -1.5 dB. The threshold lies below the deepest passband valley of a
   part that meets the ripple row, so a valley at 1 MHz cannot mislead the
   search. From the -1.5 dB points of codes 0 and 31, the trim foresees
   every code's, as a power of I_C2 with the bow of the calibration table
   below, and starts at the code foreseen. It probes there, steps by one
   code twice and then in doubling steps until the reading turns, and
   bisects the rest. With the start on c* or the code below it, this takes
   two probes. If code 31's reading in step 1 was under -0.5 dB, the part
   fails only where c* is 31: where a lower code passes, code 31's edge is
   above 0.98 MHz and its reading was one of its passband valleys.
3. **Walk up** from c*: probe code c at f_mid = 1.00 MHz / sqrt(s), where
   s = (I_C2(c+1)/I_C2(c))^0.77 is the edge's step to the next code, and step
   to c + 1 while the probe reads under -0.5 dB. The walk takes two probes at
   most and stops at code 31.

A tester that cannot afford the bracket's sweeps can bisect the whole range
in step 2 instead (five probes, nine in all at most). Both reach the same c*
and code while the gain at 1 MHz rises with the code. The foreseen start
takes seven probes in all at most when it lies within a code of c*.

The trim ends within half a step (0.6 to 1.1 %) of 1.00 MHz. A part whose
last passband peak droops by 0.3 dB or more at high codes can end one code
under the nearest, still inside 2 %.

The trim in the signoff run (trim bench, extracted). Probes are code,
frequency and reading:

| corner | foreseen start | probes | c* | code | edge after trim |
|---|---|---|---|---|---|
| tt | 12 | 0 at 1.02: -28.14; 31 at 0.98: -0.385; 12: -1.297; 11: -2.361; 12 at 0.9921: -0.912; 13 at 0.9923: -0.401 dB | 12 | 13 | 0.9957 MHz |
| slow | 24 | 0 at 1.02: -76.32; 31 at 0.98: -0.523; 24: -1.361; 23: -2.064; 24 at 0.9937: -1.083; 25 at 0.9938: -0.697 dB | 24 | 26 | 0.9952 MHz |
| fast | 2 | 0 at 1.02: -7.384; 31 at 0.98: -0.002; 2: -1.316; 1: -2.961; 2 at 0.9900: -0.769; 3 at 0.9903: -0.095 dB | 2 | 3 | 1.0042 MHz |

Probes without a frequency are at 1.00 MHz. The bracket's sweeps put the
-1.5 dB points of codes 0 and 31 at 0.8005 and 1.2903 MHz (tt), 0.6770 and
1.0873 MHz (slow), and 0.9602 and 1.5538 MHz (fast). The 20 mismatch seeds
at tt ended on codes 12 to 15, each in six probes. At slow code 31 reads
-0.523 dB at 0.98 MHz, in its own last passband valley; as R15's rule
has it, that reading decides nothing while a lower code meets the target.

### Calibration table

The edge at every code at 3.3 V, 27 C (model, fitted at each code on the
extracted leaves, each node side with the drawn wiring that top/ladder.sp
was sized for; `make model-records` on the tree of commit 9aece98,
generated by tools/model_records.py). The model's edge agrees with the
transistors' within 0.4 % at code 16, and it picks the same codes as the
trim above.

| code | tt | slow | fast | | code | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.7844 | 0.6619 | 0.9435 | | 16 | 1.0450 | 0.8785 | 1.2611 |
| 1 | 0.8018 | 0.6763 | 0.9646 | | 17 | 1.0603 | 0.8910 | 1.2804 |
| 2 | 0.8191 | 0.6906 | 0.9855 | | 18 | 1.0758 | 0.9037 | 1.2985 |
| 3 | 0.8364 | 0.7049 | 1.0065 | | 19 | 1.0909 | 0.9166 | 1.3166 |
| 4 | 0.8530 | 0.7193 | 1.0270 | | 20 | 1.1055 | 0.9286 | 1.3349 |
| 5 | 0.8695 | 0.7328 | 1.0470 | | 21 | 1.1201 | 0.9406 | 1.3533 |
| 6 | 0.8865 | 0.7467 | 1.0674 | | 22 | 1.1348 | 0.9526 | 1.3718 |
| 7 | 0.9027 | 0.7605 | 1.0875 | | 23 | 1.1495 | 0.9646 | 1.3895 |
| 8 | 0.9191 | 0.7739 | 1.1072 | | 24 | 1.1642 | 0.9766 | 1.4071 |
| 9 | 0.9353 | 0.7875 | 1.1274 | | 25 | 1.1788 | 0.9885 | 1.4247 |
| 10 | 0.9513 | 0.8007 | 1.1465 | | 26 | 1.1932 | 1.0003 | 1.4422 |
| 11 | 0.9672 | 0.8139 | 1.1663 | | 27 | 1.2076 | 1.0120 | 1.4596 |
| 12 | 0.9833 | 0.8273 | 1.1853 | | 28 | 1.2218 | 1.0236 | 1.4770 |
| 13 | 0.9986 | 0.8400 | 1.2045 | | 29 | 1.2358 | 1.0351 | 1.4943 |
| 14 | 1.0144 | 0.8531 | 1.2239 | | 30 | 1.2497 | 1.0466 | 1.5115 |
| 15 | 1.0300 | 0.8661 | 1.2423 | | 31 | 1.2635 | 1.0580 | 1.5286 |

The untrimmed spread at code 16 is 0.879 to 1.261 MHz at 3.3 V, 27 C (-15.9 %
to +20.7 % about typical), and 0.909 to 1.181 MHz with each corner at its
own supply and temperature (model). The edge moves with I_C2 to the power
0.754 to 0.776, so a step is 2.2 % at code 0 and 1.1 % at code 31. Codes 0
and 31 reach 5.65 % beyond 1.00 MHz at fast and 5.80 % at slow.

![Edge against code](edge_code.png)

### Temperature

![Edge against temperature with the code held](edge_temp.png)

The edge falls with temperature by about 0.1 %/K, because the input pair's
2 n U_T/I_C1 is a fifth of R_eq and rises with T, and rppd adds 170 ppm/K. It
stays inside the 12 % row everywhere and misses the 6 % stretch row at tt
and at fast: at tt, 0.9321 MHz at 105 C, 3.3 V with code 13 held (signoff
sim of commit f505944, trim bench, extracted), and at fast 1.0696 MHz at
-40 C and 0.9283 MHz at 105 C, 3.3 V (signoff run).
doc/notes/temperature-drift.md records the attempts.

## Noise

![Output noise density](noise_tt.png)

![Output noise by block](noise_parts.png)

The output noise is 210.7 uVrms from 1 kHz to 1 MHz at tt, code 16 (signoff
run, noise bench, extracted). The otas that drive the inductor nodes n2 and
n4 (g_12, g_32, g_34, g_54) contribute 13 % each, the rest 6 to 7 % each,
and the buffer 1 % (`make plots` on commit eb862e6, noise_parts, extracted
leaves; the flat macro's devices carry no block names to group by, so that
split was not redrawn). Inside the otas
the noise comes from (same bench on the schematic, share of the output noise
power):

| devices | share |
|---|---|
| M3/M4, output pair | 36.5 % |
| M5/M6, diodes | 26.8 % |
| MF/MK, output sinks | 17.7 % |
| R1, degeneration | 7.2 % |
| MS1/MS2, I_C1 sinks | 6.6 % |
| M1/M2, input pair | 3.9 % |

The tail, the level shift and the cascodes add only common-mode noise.

## Linearity

![IM3 spectrum](im3_spectrum.png)

The two-tone record of the im3 bench at tt, code 16 (signoff run,
extracted), with the products at 270 and 360 kHz.

![IM3 against tone frequency, transistors and model](im3_record.png)

IM3 against the lower tone, from 0.1 to 0.95 of each corner's trimmed edge,
on the transistors (extracted, all five leaves) and on the model at the same
points, each corner at its own supply and temperature and at the code that
the trim chose (`make im3-record` on commit cb235ef, tools/im3_record.py):

| lower tone / edge | 0.10 | 0.25 | 0.40 | 0.55 | 0.70 | 0.80 | 0.90 | 0.95 |
|---|---|---|---|---|---|---|---|---|
| tt, code 13, transistors (dBc) | -62.75 | -62.39 | -61.98 | -58.86 | -55.19 | -52.78 | -43.19 | -36.24 |
| tt, model | -63.27 | -62.90 | -62.46 | -59.28 | -55.60 | -53.22 | -43.79 | -36.94 |
| slow, code 26, transistors | -77.36 | -76.94 | -76.27 | -73.02 | -69.46 | -68.15 | -59.13 | -55.35 |
| slow, model | -78.96 | -78.56 | -78.01 | -74.81 | -71.32 | -70.27 | -61.30 | -57.20 |
| fast, code 2, transistors | -57.47 | -57.15 | -56.64 | -52.81 | -49.83 | -48.12 | -33.18 | -30.14 |
| fast, model | -57.71 | -57.38 | -56.85 | -52.97 | -49.99 | -48.28 | -33.50 | -30.56 |

IM3 rises toward the edge at every corner, steeply once the upper tone
reaches 0.9 of it: at 0.9 and 0.95 of the edge it passes the specification's
-40 dBc at tt and fast. The IM3 row holds only at 300 and 330 kHz, 0.3 of
the edge, where it is met with 16 dB to spare. The model, whose only
nonlinearity is each ota's g3 v^3, follows the transistors within 0.2 to
1.9 dB at every point, so the rise comes from the otas' own cubic term as
the ladder carries the tones near its edge, not from the cmfbs, the buffer
or the bias. A larger linear range V_L = I_C1 R_eq would lower it, at a cost
in noise or current; that was not tried in this change (design review R22).

![IM3 against tone frequency, model](im3_freq.png)

On the model alone, at tt and code 16 (untrimmed), IM3 stays near -64.4 dBc
for tones up to 360 kHz and rises to -53.6 dBc for tones at 870 and 900 kHz
(`make model-records` on the tree of commit 9aece98).

![IM3 against tone amplitude](im3_amp.png)

IM3 rises 2.0 dB per dB of tone amplitude, from -92.3 dBc at 10 mV to
-52.3 dBc at 100 mV per tone (model, tt, code 16, `make model-records`). At
140 and 200 mV the input ota swings beyond the model's fitted range, so those
points are extrapolated. At the specification's 50 mV, the model reads
-57.3, -64.4 and -75.5 dBc at codes 0, 16 and 31 at tt (tree of commit
9aece98),
against -57.01, -63.83 and -73.90 dBc on the transistors (signoff run;
-57.02, -63.82 and -73.90 on commit eb862e6).

## Behavioural model

model/ota_gmc.va is a Verilog-A transconductor for OpenVAF: a differential
output current Gm v + g3 v^3 through one excess-phase pole, and go, cin and
cout per side. You can build the filter on it (lectrimladder/modelrun.py
shows how) for records too long for transistors. Parameters at code 16
(signoff run, model bench, fitted on the extracted ota):

| parameter | tt | slow | fast | unit |
|---|---|---|---|---|
| Gm | 25.16 | 24.16 | 25.57 | uS |
| g3 | -10.0 | -6.81 | -13.6 | uA/V^3 |
| go, per side | 6.29 | 10.25 | 5.46 | nS |
| cin, per side | 23.5 | 23.1 | 24.4 | fF |
| cout, per side | 42.0 | 42.6 | 41.9 | fF |
| excess-phase lag tau | 1.113 | 0.855 | 1.453 | ns |
| filter edge, model | 1.0447 | 0.9091 | 1.1809 | MHz |
| filter edge, transistors | 1.0419 | 0.9062 | 1.1764 | MHz |

The model's filter carries each node side's drawn wiring beyond its cells
(273 to 523 fF), taken in each run from that run's extracted macro
(lectrimladder/wiring.py); without it the model read the edge 6.3 % high
(doc/notes/model-wiring.md). The lag matters most: a model without it reads
the edge 24 % low, because each cap_cmim's series lead then over-corrects
(doc/notes/model-fit.md).

## Layout

The macro is drawn whole (layout/lectrimladder.py) from the five drawn
leaves: eleven otas in one column in the signal-flow graph's order, g_in at
the top, each node's cmfb beside its otas on the left, the cap_cmim arrays
on the right in node order, bias and dac at the head and the buffer at the
foot. It is DRC-clean in the kit's KLayout deck and LVS-matched in netgen
(signoff/lectrimladder_layout.toml, CI run of commit ad53b2f), every via
lies whole inside both metals it joins (the layout build's own check), and
the rows above are judged on its flat extraction.

| macro | size | area | LEF |
|---|---|---|---|
| lectrimladder | 528.24 x 395.22 um | 0.209 mm^2 | build/layout/lectrimladder.lef |
| lectrimladder_iq | 1062.48 x 395.22 um | 0.420 mm^2 | build/layout/lectrimladder_iq.lef |

`make layout` writes each macro's GDS and LEF (CLASS BLOCK, origin at the
lower left). Every signal pin is a 0.4 um Metal5 pin at the top or bottom
edge; vdd and vss are TopMetal2 pins, 28 x 4 um, at the top and bottom
edge. Inside the macro, Metal1 to Metal4 and TopMetal1 are obstructed
whole; Metal5 and TopMetal2 only where drawn, so a router may cross the
macro on TopMetal2 between the supply strips. Pin centres of lectrimladder,
in um from its lower left corner:

| pin | layer | x | y |
|---|---|---|---|
| vdd | TopMetal2 | 14.00 | 393.22 |
| iref | Metal5 | 119.89 | 394.82 |
| vcm | Metal5 | 125.17 | 394.82 |
| rng | Metal5 | 151.57 | 394.82 |
| inp | Metal5 | 155.30 | 394.82 |
| inn | Metal5 | 156.30 | 394.82 |
| d4 | Metal5 | 248.07 | 394.82 |
| d3 | Metal5 | 281.91 | 394.82 |
| d2 | Metal5 | 299.19 | 394.82 |
| d1 | Metal5 | 309.57 | 394.82 |
| d0 | Metal5 | 311.67 | 394.82 |
| outp | Metal5 | 145.31 | 0.40 |
| outn | Metal5 | 160.29 | 0.40 |
| vss | TopMetal2 | 214.00 | 2.00 |

The pair has the same pins with the prefixes i and q on the signals of each
core (iinp at x 155.30, qinp at x 907.18, qinn at x 906.18, ioutp 145.31,
ioutn 160.29, qoutp 917.17, qoutn 902.19), and its shared pins at x 454.22
(iref), 459.50 (vcm) and 582.40 to 646.00 (d4..d0); its LEF gives each.

The supply rails are TopMetal2 strips, vdd on the outer side and vss on the
inner, joined by bars at the foot and the head. The layout script computes
the drop between each mirror master's supply tap (the dac's pc2 master, the
bias's nb and pb masters) and every copy's, from the drawn widths, lengths
and vias (the kit's extraction table) and each leaf's current, and stops
the build over 0.2 mV. The drop is 0.044 mV on vdd and 0.039 mV on vss in
the macro, and 0.114 and 0.106 mV in the pair. signoff extracts capacitance
only, so no row simulates these drops.

Each node's two sides are wired as mirror images, between vss shields, so
that a common-mode signal does not become a differential one. The wiring
beyond the cells, weighed as the differential signal sees it, differs
between p and n by at most 0.27 % (n1; row pn_wiring, CI run of commit
ad53b2f, extracted). The
cap_cmim units are 20 um squares with one smaller square a side, sized for
the drawn wiring, which adds 273 to 523 fF a node side beyond the cells
(top/ladder.sp).

![lectrimladder layout](lectrimladder_layout.png)

![lectrimladder_iq layout](lectrimladder_iq_layout.png)

The leaves, each drawn with the kit's PCells, DRC-clean and LVS-matched in
its own configuration (the same CI run):

| cell | size | area |
|---|---|---|
| ota | 219.00 x 18.69 um | 4092 um^2 |
| cmfb | 40.76 x 50.98 um | 2078 um^2 |
| dac | 148.62 x 58.53 um | 8699 um^2 |
| bias | 138.21 x 40.76 um | 5633 um^2 |
| buffer | 29.10 x 36.27 um | 1055 um^2 |

![ota layout](ota_layout.png)

![cmfb layout](cmfb_layout.png)

![dac layout](dac_layout.png)

![bias layout](bias_layout.png)

![buffer layout](buffer_layout.png)
