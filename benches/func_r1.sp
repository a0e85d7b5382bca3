func_r1: the macro filtering two tones at code 16, range 1
.param rng=1
.include benches/func.cir
