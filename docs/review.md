# Design review: the project's table

Each finding of the design review of the plan (R1 to R8), with the test or run
of this project that shows it cannot happen in the built design, or that it
still can (a listed miss). "Schematic" means the transistor netlists of
cells/ with junction areas and estimated wire loads; nothing here is from an
extracted layout or from the model, neither of which exists yet.

| # | finding | what shows it | status |
|---|---|---|---|
| R1 | caps twice too large | tools/gen_ladder.py sizes each node per side at g_k Gm/omega_p less the cells' measured capacitance (benches/blocks/node_caps.sp); benches/blocks/ac.sp at tt, code 16, against the ideal ladder (docs/ac_tt.png); the trim bench's edge at every corner in `signoff run` (row edge_trimmed) | shown on the schematic: untrimmed edge at tt 1.055 MHz, trimmed 0.993 to 1.009 MHz at tt, slow and fast (README results) |
| R2 | trim misled by passband ripple | tests/test_trim.py: synthetic responses with the edge above and below target, a -0.5 dB valley at 1 MHz at the start code, no bracket (both ways), an edge that falls with the code, rounding to the nearer neighbour both ways; benches/trim.py bisects on each sweep's edge, at every corner in `signoff run` | shown (tests pass; trim ends within 0.8 % of 1.00 MHz at every process corner, schematic) |
| R3 | model misses the capacitance taken out of the caps | the model and its bench are not built | open: in signoff/pending (model, lectrimladder:spec:model_edge) |
| R4 | the dac's reference had no source | bias gives iu (4.5 uA) and ncas to the dac; benches/blocks/opcheck.sp prints each of the eleven otas' I_C1 and I_C2 at codes 0, 16 and 31 after a transient (tt: I_C1 5.96 uA, I_C2 6.59 / 9.51 / 12.24 uA); benches/supply.sp | shown at tt (schematic); the other corners are not run by opcheck |
| R5 | sinks that don't follow the code | the otas' fixed sinks copy the dac's nc2, their controlled sinks the cmfb, whose tails copy the dac's pc2; benches/startup.sp settles at codes 0, 16 and 31 at every corner; benches/cmloop.sp at every corner; opcheck at codes 0 and 31 | shown (schematic) |
| R6 | the ladder can start dead | each cmfb has its start-up leg (MSP/MSN, cells/cmfb.sp), the fixed sink share is I_m/4 (a quarter of I_C2/2); benches/startup.sp from 0 V at codes 0, 16, 31 at every corner; the planted cmfb polarity fault (tests/faults/cmfb_sense_swapped.patch) leaves every node off and fails the row | shown (schematic); the fault is caught |
| R7 | loss moves the edge reading by 20 % | output conductance 6 nS per side at tt (node_caps): d under 0.001 at every node against the 0.004 budget; benches/trim.py prints last_peak_db at every corner and supply-temperature point | shown; the phase lead of the caps can droop the last peak too (docs/notes/excess-phase.md): see last_peak_db at slow in the README |
| R8 | run-time count | `signoff run` whole, timed in the README | recorded in the README |

Risks noted by the review, as they stand:
- the I_C1 sink's room at slow and cold: 0.34 V (benches/blocks/ota_gm.sp at
  slow, schematic) after vcm moved to 5/12 vdd (docs/notes/vcm-headroom.md);
- the 6 % temperature stretch row: see the README's results;
- the noise budget: .noise gives 206 uVrms at tt (schematic), inside 250.
