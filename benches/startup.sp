startup: the macro from 0 V at codes 0, 16 and 31, range 0
.param rng=0
.include benches/startup.cir
