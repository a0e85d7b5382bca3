* nodeset.sp: a starting guess for the DC operating point of the macro XDUT
* (lectrimladder): every integrating node and vcm at 5/12 vdd, where the cmfbs
* hold them. A guess only: Newton starts here, and the operating point found is
* the circuit's own. Without it the operating point at slow and -40 C failed
* now and then (doc/notes/op-convergence.md). The macro's start-up from 0 V is
* shown by benches/startup.sp, which uses no guess.
.nodeset v(vcm)={5*vdd/12}
+ v(xdut.xcore.xladder.n1p)={5*vdd/12} v(xdut.xcore.xladder.n1n)={5*vdd/12}
+ v(xdut.xcore.xladder.n2p)={5*vdd/12} v(xdut.xcore.xladder.n2n)={5*vdd/12}
+ v(xdut.xcore.xladder.n3p)={5*vdd/12} v(xdut.xcore.xladder.n3n)={5*vdd/12}
+ v(xdut.xcore.xladder.n4p)={5*vdd/12} v(xdut.xcore.xladder.n4n)={5*vdd/12}
+ v(xdut.xcore.n5p)={5*vdd/12} v(xdut.xcore.n5n)={5*vdd/12}
