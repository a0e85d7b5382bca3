# The range switch's first k left the edge at 0.477 of range 0's

Seen: with MP1's cascode split 8u to 12u (k = 0.40 by width; the bias cell
bench read I_u 1.816 against 4.567 uA, 0.3976, schematic, tt), code 16's edge
at tt, 3.3 V, 27 C read 1.0445 MHz at rng = 0 and 0.4981 MHz at rng = 1, a
ratio of 0.477 against the 0.500 that plan section 9.3 sets (AC sweeps of
the macro in the rows' fixture, extracted leaves, lectrimladder/modelrun.py's
transistor_sweep at both ranges).

Cause: the edge follows I_C2 to the power 0.755 to 0.776 at range 0's
currents, and the plan took about 0.77 for the step down as well. Over the
step from 1 to 0.40 of I_C2 the exponent is 0.80: the output pair sits
deeper in weak inversion at the lower current, where Gm follows I_C2 more
closely.

Fix: k = 0.5^(1 / 0.80) against the first cut's ratio, 0.422 by current, so
MP1CA 8.5u and MP1CB 11.5u (0.425 by width). The same sweeps then read
1.0445 and 0.5240 MHz, a ratio of 0.5017, and the bias cell bench reads
range_ratio 0.4224 (tt), 0.4205 (slow) and 0.4238 (fast) on the schematic.
At 3.3 V and 27 C code 31 at slow reads 0.5434 MHz and code 0 at fast
0.4603 MHz at rng = 1, 8.7 and 7.9 % beyond 0.500 MHz, so the codes bracket
the range with more to spare than at rng = 0 (5.3 and 5.0 %).
