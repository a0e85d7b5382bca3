noise: output noise at code 16, range 0
.param rng=0
.include benches/noise.cir
