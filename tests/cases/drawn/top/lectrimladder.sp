* lectrimladder: the macro's top level, for the tests
.include top/ladder.sp
.subckt lectrimladder inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd vss
Xbias iref nb iu ncas pcas pb vcm vsu rng vdd vss bias
Xdac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss dac
Xladder inp inn n1p n1n n2p n2n n3p n3n n4p n4n n5p n5n vcm vsu
+ cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 cmc4 cmc4 cmc5 cmc5 nb pc2 nc2 ncas pcas vdd vss ladder
Xbuffer n5p n5n outp outn pb vdd vss buffer
.ends lectrimladder
