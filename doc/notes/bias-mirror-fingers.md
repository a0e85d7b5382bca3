# Bias masters in narrow fingers: I_C1 6% high in the otas

Seen: `signoff sim signoff/ota.toml ota_cell --corner tt` after the bias
cell was first drawn (commit 9810966), with MN0, MN1 and MN2 as one array of
1.665u/4u fingers (20 : 9 : 4) and the PMOS family as one of 2.22u/2u fingers:
I_C1 = 6.30 uA where the schematic before gave 5.93 uA (5.85 uA in the
top-level opcheck), and the ota's Gm fell from 25.30 to 24.42 uS (-3.5%).

Cause: the narrow-width effect of the PSP models. At one V_GS an L=4u NMOS
finger 1.665u wide carries 0.285 A/m, one 10u wide 0.302 A/m (-5.6%); an L=2u
PMOS finger 2.22u wide carries 3.4% more than one 10u wide. MN0 in narrow
fingers sat at a higher V_GS than its 0.30 A/m needs, and the otas' I_C1 sinks
MS1/MS2, 10u fingers, copied it high. A mirror whose master and copies have
different finger widths carries such an error at every corner, each its own.

Fix: every master's fingers as wide as its copies', at the sizes and densities
of the schematic before: MN0 33.33u/4u in three 11.11u fingers (10 uA at
0.30 A/m cannot be a whole number of 10u fingers; 11.11u is 0.2% off a 10u
finger in current density), MN1 15u and MN2 6.67u in one finger each, and
MP0, MP1 and MPR 20u/2u in two 10u fingers, as the buffer tails' 16.67u
(0.25% apart), MP2 8.89u and MPU 6.67u in one. layout/bias.py draws each
array as a row of islands of one finger size: MN0's three fingers stand
around MN1 and MN2, and MP0's two fingers end the island of MP1 and MPR, with
MP2 and MPU beside it and dummies at both row ends. I_C1 is 5.93 uA at tt
again (Gm 25.30 uS); the bias cell's I_u reads 4.567, 4.539 and 4.583 uA at
tt, slow and fast on the extracted layout.
