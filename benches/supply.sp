supply: current from vdd at code 16, range 0
.param rng=0
.include benches/supply.cir
