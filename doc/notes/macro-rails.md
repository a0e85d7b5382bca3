# Supply rails over the 0.2 mV budget

Seen: the layout script's rail check (layout/lectrimladder.py, work tree of
2026-12-25) printed, for the macro, a vdd drop of 0.230 mV between the dac's
pc2 master and the farthest ota copy, and for the I/Q pair a vss drop of
0.431 mV between the bias's nb master and the Q core's sinks. The budget is
0.2 mV, 0.2 % of a copy's current.

Cause: the dac's vdd line reached the TopMetal2 bar through one Via4 stack
(9 Ohm for the Via4 alone, the kit's extraction table), which carried its
20 uA. In the I/Q pair the two cores' vss strips met only at the head, on
the 2.4 um bar over the bias's vss row, so the Q core's 300 uA crossed the
pair on that bar to the vss pin under the I core.

Fix: four stacks along the dac's vdd line under a taller vdd bar, and one
vss bar across the foot of both cores, under the cap blocks. The check now
prints 0.044 mV (vdd) and 0.039 mV (vss) for the macro, 0.114 and 0.106 mV
for the pair, and fails the build past 0.2 mV.
