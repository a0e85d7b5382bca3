* lectrimladder: fifth-order elliptic gm-C low-pass

* The leaf cells (cells/*.sp) come from the including deck.
.include top/core.sp
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss

* core, each cmfb output on its otas' sinks
Xcore inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng
+ cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 cmc4 cmc4 cmc5 cmc5 vdd vss core
.ends lectrimladder
