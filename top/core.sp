* core: lectrimladder with its common-mode loops open

* The leaf cells (cells/*.sp) come from the including deck.
.include top/ladder.sp
.subckt core inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng
+ cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5 vdd vss

* bias and trim dac
Xbias iref nb iu ncas pcas pb vcm vsu rng vdd vss bias
Xdac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss dac

* ladder and output buffer
Xladder inp inn n5p n5n vcm vsu cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5
+ nb pc2 nc2 ncas pcas vdd vss ladder
Xbuffer n5p n5n outp outn pb vdd vss buffer
.ends core
