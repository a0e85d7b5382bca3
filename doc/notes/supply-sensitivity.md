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
and I_C2 held. The ota's translinear loop loses accuracy at 2.7 V, where the
output cascodes have the least room above vcm (gout 10.3 nS against 7.2 nS
at 3.6 V). vcm was lowered by shortening the replica's rppd pair from
2 x 136.5 um to 2 x 115 um, which drops 0.27 V instead of 0.32 V. Gm then moved
0.88 % at the node bench, and the I_C1 sink keeps 0.29 V at slow, 0.28 V at
tt and 0.27 V at fast, and vcm reads 0.957 V at tt, 1.087 V at slow and
0.810 V at fast (an operating point of benches/ota_cell.sp, schematic).

This second attempt failed the cmfb's own row. Its held common-mode error
read 13.1 mV at fast and 5.1 mV at tt (benches/cmfb_cell.sp, extracted cmfb,
limit 10 mV; a clean-clone CI run). The lower vcm left vsu only 0.27 V under
vcm, so the start-up legs conducted at the operating point.

Third attempt: the vsu replica's rppd was shortened from 128 um to 3 um, so
vsu follows vcm down and sits about 0.3 V under it again. The cmfb's error is
then 0.60 mV at tt, 0.89 mV at slow and 5.89 mV at fast (benches/cmfb_cell.sp
through tools/spicerun.py --extracted), close to the 0.30, 1.16 and 5.66 mV
it read before vcm moved.

| corner, temperature | edge from 2.7 to 3.6 V, trim bench, extracted ota and cmfb |
|---|---|
| slow, -40 C | 0.86 % |
| slow, 105 C | 0.57 % |
| fast, -40 C | 0.77 % |
| fast, 105 C | 0.50 % |

The target is met at every corner that the trim bench visits. The whole
run's figures, tt included, are in the README.
