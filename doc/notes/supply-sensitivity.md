# The edge moved 2.8 to 3.5 % from 2.7 to 3.6 V

Seen: the trim bench's supply-temperature grid of the first landing
(schematic) moved the held edge +2.8 % at tt, -40 C and +3.5 % at fast, 105 C
from 2.7 to 3.6 V. benches/blocks/opcheck.sp at tt showed I_C1 moving +1.3 %
and I_C2 +2.1 % over the same supply range.

Cause: two. The mirrors that give I_C1 (MN1) and the dac's unit current (MP1)
were not cascoded, so their output current followed V_DS, which follows vdd.
And vcm was 5/12 of vdd from an rhigh divider, so every integrating node moved
0.37 V with the supply, and with it the junction and gate capacitance that the
cells put on the node.

Fix: cells/bias.sp. MN1 gets a cascode MN1C (gate iref), MP1 gets MP1C (gate
pcas), and iref enters a cascode diode MNC0 over the master MN0, which now
drives the new pin nb. vcm comes from a replica: a pb copy sources 4.5 uA
into a diode-connected M1R over two rppd (71 kOhm, about 0.32 V), so vcm
sits a V_GS plus a fixed drop above vss and no longer follows vdd. vsu comes
from a second replica of the same kind, about 0.33 V under vcm.

Result (signoff sim trim, --samples 0, schematic):

| corner, temperature | edge from 2.7 to 3.6 V |
|---|---|
| tt, -40 C | 0.86 % |
| slow, -40 C | 1.03 % |
| slow, 105 C | 0.75 % |
| fast, -40 C | 0.84 % |
| fast, 105 C | 0.66 % |

I_C1 and I_C2 now move 0.1 % from 2.7 to 3.6 V (an operating-point run
of the bias cell at tt, schematic, whose deck was not kept). vcm reads 1.017 V at tt,
1.152 V at slow and 0.866 V at fast. The I_C1 sink keeps 0.32 V at tt,
0.34 V at slow and 0.30 V at fast.

On the extracted ota and cmfb (whole signoff run, LEAD_SHARE 0.65) slow,
-40 C still moved 1.03 %, the rest 0.67 to 0.88 %.

Second attempt, on the extracted cells. benches/blocks/node_caps.sp at slow,
2.7 and 3.6 V (tools/spicerun.py --extracted) showed that the nodes'
capacitance moves under 0.1 % while Gm moves 0.98 % at a held code, and
benches/ota_cell.sp showed the same rise in Gm over its formula with I_C1
and I_C2 held. The ota's translinear loop loses accuracy at 2.7 V, where its
output cascodes have the least room above vcm (gout 10.3 nS against 7.2 nS
at 3.6 V). vcm was lowered by shortening the replica's rppd pair from
2 x 136.5 um to 2 x 115 um (0.27 V instead of 0.32 V). Gm then moved 0.88 %
at the node bench, and the trim bench (extracted ota and cmfb) moved the
held edge 0.86 % at slow, -40 C, 0.57 % at slow, 105 C, 0.77 % at fast,
-40 C and 0.50 % at fast, 105 C. The I_C1 sink kept 0.27 to 0.29 V.
But the cmfb's own row failed in a clean-clone CI run: its held
common-mode error read 13.1 mV at fast (limit 10 mV). vsu had stayed put
while vcm fell, so the start-up legs conducted at the operating point.

Third attempt: as the second, with the vsu replica's rppd shortened from
128 um to 3 um so that vsu follows vcm down. The cmfb's error came back to
0.60 mV at tt, 0.89 mV at slow and 5.89 mV at fast (benches/cmfb_cell.sp
through tools/spicerun.py --extracted). In the next clean-clone CI run the
startup row failed: at slow, code 16, one integrating node was still
0.71 V off vcm 150 us after the supply ramp (codes 0 and 31 settled within
10 us). The lower vcm with the start-up threshold moved with it leaves a
state that the legs do not leave.

Both changes were reverted; the bias is as after the first attempt.

Still missed: the held edge moves 1.03 % from 2.7 to 3.6 V at slow, -40 C
against the 1 % target (0.67 to 0.88 % at the other corners and
temperatures; whole signoff run, extracted ota and cmfb). A lasting fix must
give the ota's output cascodes more room at 2.7 V without moving vcm, for
example a lower pcas, which changes the drawn ota and its layout.
