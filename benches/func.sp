func: the macro filtering two tones at code 16, range 0
.param rng=0
.include benches/func.cir
