supply_r1: current from vdd at code 16, range 1
.param rng=1
.include benches/supply.cir
