im3_r1_ends: two-tone intermodulation at codes 16, 0 and 31, range 1
.param rng=1 ends=1
.include benches/im3.cir
