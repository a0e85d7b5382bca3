* cmloop body: common-mode loop gain at code 16
* The including deck sets .param rng.

* supply, the host's reference and code 16
VDD vdd 0 {vdd}
XREF iref vdd 0 hostref
.include benches/hostref.sp
VB4 c4 0 {vdd}
VB3 c3 0 0
VB2 c2 0 0
VB1 c1 0 0
VB0 c0 0 0
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k

* range pin through 10 kOhm
VRNG cr 0 {rng*vdd}
RRNG cr rng 10k

* source at the macro's vcm
EMP mp 0 vcm 0 1
RSP mp inp 1k
RSN mp inn 1k

* core with its cmc lines open
* A zero-volt source in each opened line keeps the macro's operating point and
* takes the AC injection between the cmfb's low-impedance diode and the sink gates.
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng cf1 co1 cf2 co2 cf3 co3 cf4 co4 cf5 co5 vdd 0 core
VI1 co1 cf1 dc 0 ac 0
VI2 co2 cf2 dc 0 ac 0
VI3 co3 cf3 dc 0 ac 0
VI4 co4 cf4 dc 0 ac 0
VI5 co5 cf5 dc 0 ac 0

* next stage, 2 pF per side
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/core.sp

* operating-point guess, as in benches/nodeset.sp
.nodeset v(vcm)={5*vdd/12}
+ v(xdut.xladder.n1p)={5*vdd/12} v(xdut.xladder.n1n)={5*vdd/12}
+ v(xdut.xladder.n2p)={5*vdd/12} v(xdut.xladder.n2n)={5*vdd/12}
+ v(xdut.xladder.n3p)={5*vdd/12} v(xdut.xladder.n3n)={5*vdd/12}
+ v(xdut.xladder.n4p)={5*vdd/12} v(xdut.xladder.n4n)={5*vdd/12}
+ v(xdut.n5p)={5*vdd/12} v(xdut.n5n)={5*vdd/12}
.options klu
.control
set num_threads=1
let pms = vector(5)
let k = 1
while k le 5
  alter VI1 ac=0
  alter VI2 ac=0
  alter VI3 ac=0
  alter VI4 ac=0
  alter VI5 ac=0
  alter VI$&k ac=1
  ac dec 40 1e3 1e9
  * loop gain and phase margin at unity
  let t = -v(cf$&k)/v(co$&k)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  meas ac t0 find tdb at=1e3
  let pm = 180 + phu
  echo "pm$&k = $&pm"
  echo "cm loop $&k: dc gain $&t0 dB, unity at $&fu Hz"
  let pms[k-1] = pm
  let k = k + 1
end
let pm_min_deg = minimum(pms)
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
