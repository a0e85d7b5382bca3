im3: two-tone intermodulation at codes 16, 0 and 31, range 0
.param rng=0
.include benches/im3.cir
