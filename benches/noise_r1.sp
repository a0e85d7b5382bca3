noise_r1: output noise at code 16, range 1
.param rng=1
.include benches/noise.cir
