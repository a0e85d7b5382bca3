# Gm 13 % low: the pair's body effect multiplies the degeneration resistor

Seen: benches/blocks/ota_gm.sp at tt, code 16 (schematic), with R1 = 45 kOhm
(172 squares): Gm = 21.7 uS against the 25.4 uS that I_C2/(I_C1 (R1 + 2/gm1))
gives. The loop itself was right: (I3 - I4)/(I5 - I6) read 0.746 against
I_C2/(2 I_C1) = 0.755.

Cause: M1/M2 have their bulk on vss (the substrate; the kit's sg13_hv NMOS has
no isolated well), and their sources move with the signal. Their current
depends on V_GS and V_BS, so the source-side conductance is gm + gmb = n gm, and
R_eq = 2/gm + n R1, not 2/gm + R1 (n about 1.23 here). The bench read
R_eq = 68.8 kOhm from the pair's current difference against R1's 44.1 kOhm.

Fix: R1 = (60 k - 2/gm)/n = 36.9 kOhm, 142 squares of rppd at w = 1 um. Gm then
reads 25.1 uS at code 16 (18.8 at code 0, 30.3 at code 31), same bench.
