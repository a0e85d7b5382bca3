cmloop_r1: common-mode loop gain at code 16, range 1
.param rng=1
.include benches/cmloop.cir
