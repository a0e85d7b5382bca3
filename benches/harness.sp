* harness: the macro's pins as the row benches drive them
* The including deck defines .param b4..b0 and rng (0 or 1 each) and the
* source's two sides, sp and sn, about mp, and brings in lectrimladder: plain
* decks through benches/fixture.sp, the command benches from $SIGNOFF_NETLIST.

* supply and the host's reference, each through an ammeter
VDD vdd 0 {vdd}
VDDM vdd vddm 0
XREF irefh vdd 0 hostref
VREF irefh iref 0
.include benches/hostref.sp

* code pins through 10 kOhm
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

* range pin through 10 kOhm
VRNG cr 0 {rng*vdd}
RRNG cr rng 10k

* source, 1 kOhm per side
EMP mp 0 vcm 0 1 $ copies vcm without loading it
RSP sp inp 1k
RSN sn inn 1k

* macro and next stage, 2 pF per side
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vddm 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
