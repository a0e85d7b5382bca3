im3: two-tone intermodulation at codes 16, 0 and 31, range 0
.param rng=0 ends=1
.include benches/im3.cir
