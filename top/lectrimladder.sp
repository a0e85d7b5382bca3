* lectrimladder: fifth-order elliptic gm-C low-pass

* The leaf cells (cells/*.sp) come from the including deck. The integrating
* nodes n1p..n5n and the common-mode lines cmc1..cmc5 are nets of this cell, so
* a probe names them alike on the schematic and on the drawn macro.
.include top/ladder.sp
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss

* bias and trim dac
Xbias iref nb iu ncas pcas pb vcm vsu rng vdd vss bias
Xdac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss dac

* ladder, each cmfb output on its otas' sinks
Xladder inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n vcm vsu
+ cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 cmc4 cmc4 cmc5 cmc5 nb pc2 nc2 ncas pcas vdd vss ladder

* output buffer
Xbuffer n5p n5n outp outn pb vdd vss buffer
.ends lectrimladder
