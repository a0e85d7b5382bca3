* fixture.sp: the macro XDUT as every row's bench drives and loads it.
* The including deck defines .param b4..b0 (the code, 0 or 1 each) and the
* signal source's two sides, sp and sn, about mp (= vcm, through EMP).
*   supply vdd from the corner; iref 10 uA pushed in from vdd;
*   code pins at vdd or 0 through 10 kOhm; the source's common mode is the
*   macro's own vcm pin (EMP copies it without loading it), 1 kOhm per side;
*   2 pF of cap_cmim on each output (the next stage).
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
RSP sp inp 1k
RSN sn inn 1k
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 vdd 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
.include benches/nodeset.sp
