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
XladderI iinp iinn in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n vcm vsu
+ icmc1 icmc1 icmc2 icmc2 icmc3 icmc3 icmc4 icmc4 icmc5 icmc5
+ nb pc2 nc2 ncas pcas vdd vss ladder
XbufferI in5p in5n ioutp ioutn pb vdd vss buffer

* Q core
XladderQ qinp qinn qn1p qn1n qn2p qn2n qn3p qn3n qn4p qn4n qn5p qn5n vcm vsu
+ qcmc1 qcmc1 qcmc2 qcmc2 qcmc3 qcmc3 qcmc4 qcmc4 qcmc5 qcmc5
+ nb pc2 nc2 ncas pcas vdd vss ladder
XbufferQ qn5p qn5n qoutp qoutn pb vdd vss buffer
.ends lectrimladder_iq
