ac: the macro's small-signal response at one code (design bench)
* Source: common mode from the macro's vcm pin, 1 kOhm per side; code pins
* through 10 kOhm; iref 10 uA from vdd; 2 pF cap_cmim per output side.
.param b4=1 b3=0 b2=0 b1=0 b0=0
VDD vdd 0 {vdd}
IREF vdd iref 10u
VB4 c4 0 {b4*vdd}
VB3 c3 0 {b3*vdd}
VB2 c2 0 {b2*vdd}
VB1 c1 0 {b1*vdd}
VB0 c0 0 {b0*vdd}
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k
EMP mp 0 vcm 0 1
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 vdd 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
.include benches/nodeset.sp
.control
set num_threads=1
op
print v(vcm) v(outp) v(outn) v(xdut.xcore.xladder.n1p) v(xdut.xcore.xladder.n1n) v(xdut.xcore.xladder.n2p) v(xdut.xcore.xladder.n3p) v(xdut.xcore.xladder.n4p) v(xdut.xcore.xladder.n5p) v(xdut.xcore.xladder.n5n) v(xdut.xcore.pc2) v(xdut.cmc1) -i(VDD)
ac dec 200 1e4 1e7
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
.end
