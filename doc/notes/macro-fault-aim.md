# The macro's planted slip went uncaught by the passband row

Seen: the planted layout slip tests/faults/macro_g34_crossed.patch (g_34's
output rows on the other side's n4 track) was first aimed at
function_pass_typical, because the same crossing in the schematic read
+4.3 dB at 100 kHz on the func bench at tt (tools/spicerun.py, schematic
leaves), far outside -7 to -5 dB. `signoff run signoff/lectrimladder.toml
--only faults` in the work tree (2026-12-25) found it uncaught: on the drawn
macro the func bench read -6.62 dB.

Cause: the crossing turns the n3-n4 resonator's loop positive. What a
transient then shows depends on how the loop starts and limits, so the tone's
gain is no dependable sign of the slip, on the schematic or on the drawn
macro.

Fix: the fault is aimed at the noise row, a small-signal analysis at the
operating point, which read 26815 uVrms at tt on the drawn macro (limit
300). The trim bench refused the same macro (an ngspice error on its second
probe), so no trim row could serve.
