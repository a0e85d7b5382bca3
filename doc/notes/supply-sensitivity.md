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

I_C1 and I_C2 now move 0.1 % from 2.7 to 3.6 V (build/me/op.sp, an
operating-point deck of the bias cell at tt). vcm reads 1.017 V at tt,
1.152 V at slow and 0.866 V at fast. The I_C1 sink keeps 0.32 V at tt,
0.34 V at slow and 0.30 V at fast.

Still missed: slow, -40 C moves 1.03 %, against the 1 % target. The rest of
the movement is the output conductance of the ota's cascodes, which this fix
leaves as it was. The figures on the extracted core are in the README.
