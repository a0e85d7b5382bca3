# lectrimladder datasheet

lectrimladder is a fully differential, fifth-order elliptic gm-C low-pass
filter for the zero-IF baseband of a sub-GHz IoT receiver on IHP SG13G2. Its
passband edge is 1.00 MHz after a production trim, its passband ripple is
nominally 0.5 dB, and its stopband lies 50 dB down from 1.48 times the edge.
The filter runs from 2.7 to 3.6 V over -40 to 105 C and draws 344 uA at
3.3 V.

Eleven identical translinear-loop transconductors and cap_cmim pairs realise
the equal-terminated LC ladder, so the DC gain is -6 dB. Each transconductor
is a weak-inversion pair with an rppd between its sources and a PMOS output
pair in one translinear loop, so Gm = I_C2/(I_C1 R_eq) (Lo and Hung, "A Wide
Tuning Range Gm-C Continuous-Time Analog Filter", Section II). A 5-bit dac
on static pins sets I_C2 from 0.7 to 1.3 times nominal, which moves the edge
over about 0.79 to 1.27 MHz at typical. A PMOS source follower drives the
next stage.

The macro has no logic: the trim code sits on static pins, so no digital
flow (OpenROAD or other) is part of it.

## Where the figures come from

Every figure names its run and its view:

- **signoff run**: `signoff run signoff/lectrimladder.toml` on commit
  576b269, which ended SIGNOFF PASS. The ota and the cmfb are their
  extracted netlists (Magic, capacitance only) in all eleven and five
  positions. The dac, bias and buffer are schematics, with junction areas
  and estimated wire loads.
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
| iref | in | reference current of 10 uA, pushed in from vdd |
| d4..d0 | in | trim code at vdd or vss levels, d4 the MSB; static |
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
| passband edge (-0.5 dB) after trim | 3.3 V, 27 C, each process corner | 0.9946 | 1.0001 | 1.0001 | 0.98 to 1.02 | MHz | signoff run, trim bench, extracted |
| passband edge, trimmed code held | 2.7 and 3.6 V, -40 and 105 C | 0.913 | | 1.0656 | 0.88 to 1.12 | MHz | signoff run, trim bench, extracted |
| passband edge, trimmed code held | 3.3 V, -40 and 105 C | 0.9173 | | 1.0626 | 0.94 to 1.06 (stretch, missed) | MHz | signoff run, trim bench, extracted |
| untrimmed edge | code 16, 3.3 V, 27 C | 0.8755 | 1.0463 | 1.2708 | | MHz | signoff run, trim bench, extracted |
| passband ripple, 10 kHz to 0.9 MHz | after trim, corner's own supply and temperature | 0.527 | 0.527 | 0.767 | at most 1.0 | dB | signoff run, trim bench, extracted |
| passband ripple, 20 mismatch seeds | tt, after trim | 0.490 | | 0.622 | at most 1.0 | dB | signoff run, trim bench, extracted |
| attenuation, 2.0 to 5.0 MHz | after trim | 50.46 | 50.49 | 50.49 | at least 40 | dB | signoff run, trim bench, extracted |
| gain at 100 kHz | code 16, transient | -6.170 | -6.138 | -6.122 | -7 to -5 | dB | signoff run, func bench, extracted |
| rejection at 3 MHz | code 16, transient | 51.26 | 53.68 | 58.79 | at least 40 | dB | signoff run, func bench, extracted |
| IM3, 300 and 330 kHz, 50 mV each | worst of codes 0, 16, 31 | -57.43 | -56.95 | -56.40 | at most -40 (stretch -46) | dBc | signoff run, im3 bench, extracted |
| output noise, 1 kHz to 1 MHz | tt, code 16, .noise | | 209.7 | | at most 300 | uVrms | signoff run, noise bench, extracted |
| supply current | tt, 3.3 V, code 16, with iref | | 343.8 | | at most 480 | uA | signoff run, supply bench, extracted |
| common-mode loop phase margin | least of five loops | 83.88 | 84.34 | 87.89 | at least 45 | deg | signoff run, cmloop bench, extracted |
| start-up, 10 us supply ramp | codes 0, 16, 31, nodes within 20 mV of vcm | 6.33 | 8.26 | 9.78 | at most 100 | us | signoff run, startup bench, extracted |
| model's edge against the transistors | code 16 | 0.040 | 0.040 | 0.078 | at most 3 | % | signoff run, model bench, model and extracted |

IM3 by code at codes 0, 16 and 31 (signoff run): tt -56.95, -63.83 and
-74.28 dBc, slow -57.43, -67.03 and -96.62 dBc, fast -56.40, -61.33 and
-67.30 dBc. Under mismatch, 20 seeds at tt, the worst is -56.40 dBc (`make
mismatch`, commit 18c816d, same circuit).

![AC response after trim at the three corners](ac_corners.png)

The AC response after trim at 3.3 V, 27 C, against the ideal ladder (scipy's
elliptic prototype with a 1.00 MHz edge). Each curve is the trim bench's
sweep of the chosen code (signoff run, extracted).

![Ripple over the mismatch seeds](ripple_seeds.png)

## Trimming the edge

At code 16 the edge lies 16 % under typical at slow and 21 % over it at
fast, so every part must be trimmed once, at 3.3 V and 27 C. The code then holds the edge within 12 % over the whole supply and
temperature range.

### Production trim

Your tester measures the gain at one frequency against 10 kHz, with two
tones or two AC points, at a given code. The trim (lectrimladder/trim.py)
takes nine such probes at most:

1. **Bracket.** Probe code 0 at 1.02 MHz: it must read under -0.5 dB, so its
   edge lies under 1.02 MHz. Probe code 31 at 0.98 MHz: a reading of
   -0.5 dB or more means its edge is 0.98 MHz or more. If code 0 fails, the
   part cannot be trimmed.
2. **Bisect** on the gain at 1.00 MHz, g >= -1.5 dB, to c*, the lowest code
   that passes (five probes). The threshold lies below the deepest passband
   valley of a part that meets the ripple row, so a valley at 1 MHz cannot
   mislead the search. If code 31's reading in step 1 was under -0.5 dB,
   the part fails only where c* is 31: where a lower code passes, code 31's
   edge is above 0.98 MHz and its reading was one of its passband valleys.
3. **Walk up** from c*: probe code c at f_mid = 1.00 MHz / sqrt(s), where
   s = (I_C2(c+1)/I_C2(c))^0.77 is the edge's step to the next code, and step
   to c + 1 while the probe reads under -0.5 dB. The walk takes two probes at
   most and stops at code 31.

The trim ends within half a step (0.6 to 1.1 %) of 1.00 MHz. A part whose
last passband peak droops by 0.3 dB or more at high codes can end one code
under the nearest, still inside 2 %.

The trim in the signoff run (trim bench, extracted). Probes are code,
frequency and reading:

| corner | probes | c* | code | edge after trim |
|---|---|---|---|---|
| tt | 0 at 1.02: -27.76; 31 at 0.98: -0.358; 15: -0.048; 7: -9.251; 11: -2.141; 13: -0.475; 12: -1.115; 12 at 0.9921: -0.751; 13 at 0.9923: -0.280 dB | 12 | 13 | 1.0001 MHz |
| slow | 0 at 1.02: -75.33; 31 at 0.98: -0.459; 15: -13.80; 23: -2.248; 27: -0.382; 25: -0.931; 24: -1.479; 24 at 0.9937: -1.168; 25 at 0.9938: -0.725 dB | 24 | 26 | 0.9957 MHz |
| fast | 0 at 1.02: -6.318; 31 at 0.98: +0.017; 15: -0.386; 7: -0.142; 3: -0.028; 1: -2.125; 2: -0.737; 2 at 0.9901: -0.321 dB | 2 | 2 | 0.9946 MHz |

Probes without a frequency are at 1.00 MHz. At fast, code 15 read -0.386 dB
at 1 MHz from a passband valley, and the bisection still went down, as it
must. The 20 mismatch seeds at tt ended on codes 11 to 15.

### Calibration table

The edge at every code at 3.3 V, 27 C (model, fitted at each code on the
extracted ota and cmfb; `make model-records`, generated by
tools/model_records.py). The model's edge agrees with the transistors'
within 0.08 % at code 16, and it picks the same codes as the trim above.

| code | tt | slow | fast | | code | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.7867 | 0.6602 | 0.9522 | | 16 | 1.0468 | 0.8759 | 1.2711 |
| 1 | 0.8039 | 0.6746 | 0.9734 | | 17 | 1.0622 | 0.8880 | 1.2898 |
| 2 | 0.8210 | 0.6889 | 0.9946 | | 18 | 1.0777 | 0.9003 | 1.3088 |
| 3 | 0.8382 | 0.7033 | 1.0153 | | 19 | 1.0923 | 0.9127 | 1.3273 |
| 4 | 0.8554 | 0.7169 | 1.0356 | | 20 | 1.1070 | 0.9251 | 1.3453 |
| 5 | 0.8716 | 0.7307 | 1.0561 | | 21 | 1.1218 | 0.9376 | 1.3634 |
| 6 | 0.8883 | 0.7449 | 1.0769 | | 22 | 1.1366 | 0.9496 | 1.3816 |
| 7 | 0.9049 | 0.7579 | 1.0965 | | 23 | 1.1514 | 0.9614 | 1.3997 |
| 8 | 0.9209 | 0.7718 | 1.1168 | | 24 | 1.1661 | 0.9732 | 1.4178 |
| 9 | 0.9375 | 0.7848 | 1.1363 | | 25 | 1.1807 | 0.9850 | 1.4358 |
| 10 | 0.9531 | 0.7986 | 1.1563 | | 26 | 1.1951 | 0.9966 | 1.4537 |
| 11 | 0.9693 | 0.8112 | 1.1755 | | 27 | 1.2093 | 1.0083 | 1.4712 |
| 12 | 0.9849 | 0.8245 | 1.1954 | | 28 | 1.2234 | 1.0198 | 1.4886 |
| 13 | 1.0005 | 0.8374 | 1.2141 | | 29 | 1.2375 | 1.0314 | 1.5059 |
| 14 | 1.0166 | 0.8500 | 1.2334 | | 30 | 1.2515 | 1.0429 | 1.5232 |
| 15 | 1.0316 | 0.8629 | 1.2527 | | 31 | 1.2654 | 1.0543 | 1.5405 |

The untrimmed spread at code 16 is 0.876 to 1.271 MHz at 3.3 V, 27 C (-16.3 %
to +21.4 % about typical), and 0.909 to 1.187 MHz with each corner at its
own supply and temperature (model). The edge moves with I_C2 to the power
0.755 to 0.776, so a step is 2.2 % at code 0 and 1.2 % at code 31. Codes 0
and 31 reach 4.8 % beyond 1.00 MHz at fast and 5.3 % at slow.

![Edge against code](edge_code.png)

### Temperature

![Edge against temperature with the code held](edge_temp.png)

The edge falls with temperature by about 0.1 %/K, because the input pair's
2 n U_T/I_C1 is a fifth of R_eq and rises with T, and rppd adds 170 ppm/K. It
stays inside the 12 % row everywhere and misses the 6 % stretch row at fast
(0.917 MHz at 105 C); doc/notes/temperature-drift.md records the attempts.

## Noise

![Output noise density](noise_tt.png)

![Output noise by block](noise_parts.png)

The output noise is 209.7 uVrms from 1 kHz to 1 MHz at tt, code 16 (signoff
run, noise bench, extracted). The otas that drive the inductor nodes n2 and
n4 (g_12, g_32, g_34, g_54) contribute 13 % each, the rest 6 to 7 % each,
and the buffer 1 % (`make plots`, noise_parts, extracted). Inside the otas
the noise comes from (same bench on the schematic, share of the output noise
power):

| devices | share |
|---|---|
| M3/M4, output pair | 36.1 % |
| M5/M6, diodes | 26.7 % |
| MF/MK, output sinks | 17.5 % |
| MS1/MS2, I_C1 sinks | 7.4 % |
| R1, degeneration | 7.2 % |
| M1/M2, input pair | 4.0 % |

The tail, the level shift and the cascodes add only common-mode noise.

## Linearity

![IM3 spectrum](im3_spectrum.png)

The two-tone record of the im3 bench at tt, code 16 (signoff run,
extracted), with the products at 270 and 360 kHz.

![IM3 against tone frequency](im3_freq.png)

IM3 stays near -64.5 dBc for tones up to 360 kHz and rises to -53.7 dBc for
tones at 870 and 900 kHz, where the internal nodes swing most (model, tt,
code 16, 50 mV each; `make model-records`).

![IM3 against tone amplitude](im3_amp.png)

IM3 rises 2.0 dB per dB of tone amplitude, from -92.4 dBc at 10 mV to
-52.3 dBc at 100 mV per tone (model, tt, code 16). At 140 and 200 mV the
input ota swings beyond the model's fitted range, so those points are
extrapolated. At the specification's 50 mV, the model reads -57.2, -64.4
and -76.0 dBc at codes 0, 16 and 31 at tt, against -56.95, -63.83 and
-74.28 dBc on the transistors.

## Behavioural model

model/ota_gmc.va is a Verilog-A transconductor for OpenVAF: a differential
output current Gm v + g3 v^3 through one excess-phase pole, and go, cin and
cout per side. You can build the filter on it (lectrimladder/modelrun.py
shows how) for records too long for transistors. Parameters at code 16
(signoff run, model bench, fitted on the extracted ota):

| parameter | tt | slow | fast | unit |
|---|---|---|---|---|
| Gm | 25.46 | 24.50 | 25.81 | uS |
| g3 | -10.1 | -6.61 | -13.9 | uA/V^3 |
| go, per side | 6.28 | 10.20 | 5.45 | nS |
| cin, per side | 23.5 | 23.1 | 24.4 | fF |
| cout, per side | 30.3 | 30.8 | 30.2 | fF |
| excess-phase lag tau | 1.373 | 1.143 | 1.685 | ns |
| filter edge, model | 1.0468 | 0.9089 | 1.1872 | MHz |
| filter edge, transistors | 1.0463 | 0.9085 | 1.1863 | MHz |

The lag matters most: a model without it reads the edge 24 % low, because
each cap_cmim's series lead then over-corrects (doc/notes/model-fit.md).

## Layout

The ota (146.07 x 18.69 um, 2729 um^2) and the cmfb (21.80 x 48.52 um,
1058 um^2) are drawn with the kit's PCells, DRC-clean in KLayout and
LVS-matched in netgen (signoff run signoff/ota.toml and signoff/cmfb.toml).
The ladder's cap_cmim (56.6 pF in all), the dac, the bias and the buffer are
not drawn.

![ota layout](ota_layout.png)

![cmfb layout](cmfb_layout.png)
