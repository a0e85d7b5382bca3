* lectrimladder_iq: matched I/Q pair of lectrimladder cores

* Two ladders, each with its own buffer and five cmfbs, on one bias and one
* dac, so one code and one rng set both. Errors of iref, the bias mirrors
* and the dac are common to I and Q; only ladder-to-ladder mismatch is left.
* The leaf cells (cells/*.sp) come from the including deck.
.include top/ladder.sp
.subckt lectrimladder_iq iinp iinn qinp qinn ioutp ioutn qoutp qoutn vcm iref d4 d3 d2 d1 d0 rng vdd vss

* bias and trim dac, shared
Xbias iref nb iu ncas pcas pb vcm vsu rng vdd vss bias
Xdac d4 d3 d2 d1 d0 iu ncas pc2 nc2 vdd vss dac

* I core, each cmfb output on its otas' sinks
XladderI iinp iinn in5p in5n vcm vsu icm1 icm1 icm2 icm2 icm3 icm3 icm4 icm4 icm5 icm5
+ nb pc2 nc2 ncas pcas vdd vss ladder
XbufferI in5p in5n ioutp ioutn pb vdd vss buffer

* Q core
XladderQ qinp qinn qn5p qn5n vcm vsu qcm1 qcm1 qcm2 qcm2 qcm3 qcm3 qcm4 qcm4 qcm5 qcm5
+ nb pc2 nc2 ncas pcas vdd vss ladder
XbufferQ qn5p qn5n qoutp qoutn pb vdd vss buffer
.ends lectrimladder_iq
