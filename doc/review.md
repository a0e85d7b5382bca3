# Design review: the project's table

Each finding of the design review of the plan (R1 to R8), with the test or run
of this project that shows it cannot happen in the built design, or that it
still can (a listed miss). "Schematic" means the transistor netlists of
cells/ with junction areas and estimated wire loads; nothing here is from an
extracted layout or from the model, neither of which exists yet.

| # | finding | what shows it | status |
|---|---|---|---|
| R1 | caps twice too large | tools/gen_ladder.py sizes each node per side at g_k Gm/omega_p less the cells' measured capacitance (benches/blocks/node_caps.sp); benches/blocks/ac.sp at tt, code 16, against the ideal ladder (doc/ac_tt.png); the trim bench's edge at every corner in `signoff run` (row edge_trimmed) | shown on the schematic: untrimmed edge at tt 1.056 MHz (0.878 slow, 1.291 fast); trimmed 0.990 to 0.999 MHz at tt, slow and fast (README results) |
| R2 | trim misled by passband ripple | tests/test_trim.py: synthetic responses with the edge above and below target, a -0.5 dB valley at 1 MHz at the start code, no bracket (both ways), an edge that falls with the code, rounding to the nearer neighbour both ways; benches/trim.py bisects on each sweep's edge, at every corner in `signoff run` | shown (tests pass; the trim ends within 1.1 % of 1.00 MHz at every process corner, schematic) |
| R3 | model misses the capacitance taken out of the caps | the model and its bench are not built | open: in signoff/pending (model, lectrimladder:spec:model_edge) |
| R4 | the dac's reference had no source | bias gives iu (4.5 uA) and ncas to the dac; benches/blocks/opcheck.sp prints each of the eleven otas' I_C1 and I_C2 at codes 0, 16 and 31 after a transient (tt: I_C1 5.96 uA, I_C2 6.59 / 9.51 / 12.24 uA); benches/supply.sp | shown at tt (schematic); opcheck was not run at the other corners |
| R5 | sinks that don't follow the code | the otas' fixed sinks copy the dac's nc2, their controlled sinks the cmfb, whose tails copy the dac's pc2; benches/startup.sp settles at codes 0, 16 and 31 at every corner; benches/cmloop.sp at every corner; opcheck at codes 0 and 31 | shown (schematic) |
| R6 | the ladder can start dead | each cmfb has its start-up leg (MSP/MSN, cells/cmfb.sp), the fixed sink share is I_m/4 (a quarter of I_C2/2); benches/startup.sp from 0 V at codes 0, 16, 31 at every corner; the planted cmfb polarity fault (tests/faults/cmfb_sense_swapped.patch) leaves every node off and fails the row | shown (schematic); the fault is caught |
| R7 | loss moves the edge reading by 20 % | output conductance 6 nS per side at tt (node_caps): d under 0.001 at every node against the 0.004 budget; benches/trim.py prints last_peak_db at every corner and supply-temperature point | shown: after trim the last peak lies between -0.32 dB (slow, -40 C, 3.6 V) and +0.42 dB (fast, 105 C) at every corner and supply-temperature point of the last whole run (schematic), above the -0.5 dB where the edge reading jumps, though not above the -0.3 dB that R7 asks at slow and cold; the phase lead of the caps can droop it too (doc/notes/excess-phase.md), and so did the first start-up leg (doc/notes/startup-leg-loss.md) |
| R8 | run-time count | the whole of CI timed in a clean clone (README) | 357 s on 8 cores: `signoff run` spec 290 s (trim: 44 runs of 8 or 9 AC sweeps each), faults 21 s, the rest install and pytest |

Risks noted by the review, as they stand:
- the I_C1 sink's room at slow and cold: 0.34 V (benches/blocks/ota_gm.sp at
  slow, schematic) after vcm moved to 5/12 vdd (doc/notes/vcm-headroom.md);
- the 6 % temperature stretch row: see the README's results;
- the noise budget: .noise gives 207 uVrms at tt (schematic), inside 250.
