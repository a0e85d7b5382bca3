* nodeset: operating-point guess for the macro
* Without this guess the operating point at slow and -40 C failed now and then
* (doc/notes/op-convergence.md). Newton starts here and finds the circuit's own
* operating point; benches/startup.sp starts the macro from 0 V without it.
.nodeset v(vcm)={5*vdd/12}
+ v(xdut.n1p)={5*vdd/12} v(xdut.n1n)={5*vdd/12}
+ v(xdut.n2p)={5*vdd/12} v(xdut.n2n)={5*vdd/12}
+ v(xdut.n3p)={5*vdd/12} v(xdut.n3n)={5*vdd/12}
+ v(xdut.n4p)={5*vdd/12} v(xdut.n4n)={5*vdd/12}
+ v(xdut.n5p)={5*vdd/12} v(xdut.n5n)={5*vdd/12}
