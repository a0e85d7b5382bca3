startup_r1: the macro from 0 V at codes 0, 16 and 31, range 1
.param rng=1
.include benches/startup.cir
