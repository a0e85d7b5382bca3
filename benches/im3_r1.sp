im3_r1: two-tone intermodulation at code 16, range 1
.param rng=1 ends=0
.include benches/im3.cir
