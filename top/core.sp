* core: bias, dac, ladder and buffer of lectrimladder, with each integrating
* node's common-mode loop open: cf_k is the output of node k's cmfb, co_k the
* gates of the controlled sinks of the otas that drive node k. The macro
* (top/lectrimladder.sp) joins each pair; the cmloop bench breaks them.
* Needs the leaf cells (cells/*.sp) and top/ladder.sp.
.include top/ladder.sp
.subckt core inp inn outp outn vcm iref d4 d3 d2 d1 d0
+ cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5 vdd vss
* bias: the one reference; its iref net is the NMOS sink line nb
Xbias iref nb iu ncas pcas pb vcm vsu vdd vss bias
* dac: I_m = I_u (0.7 + code 0.6/31) on pc2 (I_C2 = 2 I_m in each ota), nc2
Xdac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss dac
Xladder inp inn n5p n5n vcm vsu cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5
+ nb pc2 nc2 ncas pcas vdd vss ladder
Xbuffer n5p n5n outp outn pb vdd vss buffer
.ends core
