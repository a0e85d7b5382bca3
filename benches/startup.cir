* startup body: the macro from 0 V at codes 0, 16 and 31
* The including deck sets .param rng.
.param b4=1 b3=0 b2=0 b1=0 b0=0

* supply ramped from 0 V in 10 us, and the host's reference from it
VDD vdd 0 pwl(0 0 10u {vdd})
XREF iref vdd 0 hostref
.include benches/hostref.sp

* code pins, following the ramp
BC4 c4 0 v = {b4}*v(vdd)
BC3 c3 0 v = {b3}*v(vdd)
BC2 c2 0 v = {b2}*v(vdd)
BC1 c1 0 v = {b1}*v(vdd)
BC0 c0 0 v = {b0}*v(vdd)
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k

* range pin through 10 kOhm, following the ramp
BRNG cr 0 v = {rng}*v(vdd)
RRNG cr rng 10k

* source at the macro's vcm
EMP mp 0 vcm 0 1
RSP mp inp 1k
RSN mp inn 1k

* macro and next stage
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vdd 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
* Tolerance 1e-5, a 50 ns step and a 0.1 aF shunt on every node carry the
* transient through the ramp. With the rows' 1e-4 and 100 ns, ngspice stopped
* near 2.0 to 2.2 V of vdd with "timestep too small" at a step of 1e-19 s in
* 9 of 20 mismatch seeds (doc/notes/mismatch-startup.md).
.options method=gear reltol=1e-5 cshunt=1e-16 klu
.control
set num_threads=1
set worst = 0
foreach code 0 16 31
  if $code = 0
    alterparam b4=0
  else
    alterparam b4=1
  end
  if $code = 31
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  reset
  save vcm xdut.n1p xdut.n1n xdut.n2p xdut.n2n
  save xdut.n3p xdut.n3n xdut.n4p xdut.n4n
  save xdut.n5p xdut.n5n
  tran 20n 110u 0 50n
  * worst node's common-mode error against vcm
  let e1 = abs((v(xdut.n1p)+v(xdut.n1n))/2 - v(vcm))
  let e2 = abs((v(xdut.n2p)+v(xdut.n2n))/2 - v(vcm))
  let e3 = abs((v(xdut.n3p)+v(xdut.n3n))/2 - v(vcm))
  let e4 = abs((v(xdut.n4p)+v(xdut.n4n))/2 - v(vcm))
  let e5 = abs((v(xdut.n5p)+v(xdut.n5n))/2 - v(vcm))
  let ea = e1 gt e2
  let em = ea*e1 + (1-ea)*e2
  let ea = em gt e3
  let em = ea*em + (1-ea)*e3
  let ea = em gt e4
  let em = ea*em + (1-ea)*e4
  let ea = em gt e5
  let em = ea*em + (1-ea)*e5
  * last exit from 20 mV, or the whole record if still outside
  let n = length(em)
  let eend = em[n-1]
  let out = em gt 0.02
  let tout = out*time
  let tlast = maximum(tout)
  if eend ge 0.02
    let tlast = 110e-6
  end
  let ts = tlast*1e6
  echo "code $code: worst node common-mode error at 110 us $&eend V, settled at $&ts us"
  if $&ts gt $worst
    set worst = $&ts
  end
  destroy all
end
* worst of the three codes
echo "settle_us = $worst"
.endc
.end
