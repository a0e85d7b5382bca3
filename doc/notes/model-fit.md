# The ota's Verilog-A model and its fit

model/ota_gmc.va gives the differential output current i = Gm v + g3 v^3
through one excess-phase pole, with go, cin and cout per side. The model
bench (benches/model.py) fits it at the run's corner and code 16 from block
runs of the extracted ota, biased by the real bias and dac cells. It then
sweeps the ladder of top/ladder.sp on eleven model otas, with the cmfbs and
the buffer as their fitted input capacitance, against the transistor macro.

## What each part is worth
Runs on the tt model ladder with one part removed at a time, in the first
`signoff sim signoff/lectrimladder.toml model --corner tt` on the extracted
cells:

| part removed | edge error against the transistors |
|---|---|
| none | +0.04 % |
| lag (tau = 0) | -24 % |
| every capacitance | +2.95 % |
| go | +0.15 % |
| g3 | none |

The lag is the part that matters. Every cap_cmim has a series lead that
cancels 0.65 of the ota's lag (doc/notes/excess-phase.md), so a model
without the lag over-corrects. The last passband peak then sags under
-0.5 dB and the edge reading drops by a fifth (design review R3 and R7).

## The buffer's input capacitance rises above the passband
Seen: fitting the buffer's input capacitance as Im(Y)/omega over 100 kHz to
4 MHz failed its residual test (0.26 of the response).

Cause: the follower's gain rolls off into its 2 pF load, so its bootstrapped
input capacitance grows from 6.9 fF at 100 kHz to 18 fF at 4 MHz. Its input
conductance is negative (-59 nS per side at 1 MHz) and grows as f^2.

Fix: the buffer's capacitance is fitted up to 1 MHz only. The negative
conductance and the cmfb's 0.2 to 1.2 nS of input conductance are left out
of the model, and move its edge by under 0.1 %.

## The model follows the ota's own slips
A fault in R1 (tests/faults/ota_r1_half.patch) moves the fitted Gm and the
model's edge exactly as it moves the transistors, because the model is
refitted from the faulty ota. model_edge therefore cannot catch it. The row
gm_formula in signoff/ota.toml catches it (`make fault-model` prints the
model's figures with and without the slip).
