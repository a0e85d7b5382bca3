cmloop: common-mode loop gain at code 16, range 0
.param rng=0
.include benches/cmloop.cir
