modechange: the macro's pins changing under a 50 kHz tone
* From the operating point at range 0, code 0: rng 0 to 1 at t1, back to 0
* at t2, then all five code pins 0 to 31 at t3, each pin through its 10 kOhm
* from a 10 ns ramp between vss and vdd. Each change has tseg before the next
* or the record's end; benches/modechange_post.py reads the common modes and
* the tone after each change from modechange.txt and holds the same plan.
.param t1=20u tseg=120u tr=10n
.param t2={t1+tseg} t3={t2+tseg} tstop={t3+tseg}
.csparam tstop={tstop}

* supply and the host's reference, each through an ammeter
VDD vdd 0 {vdd}
VDDM vdd vddm 0
XREF irefh vdd 0 hostref
VREF irefh iref 0
.include benches/hostref.sp

* code pins through 10 kOhm: code 0, then 31 at t3
VB4 c4 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
VB3 c3 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
VB2 c2 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
VB1 c1 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
VB0 c0 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k

* range pin through 10 kOhm: 0, 1 at t1, 0 at t2
VRNG cr 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
RRNG cr rng 10k

* tone, 50 kHz (0.05 and 0.10 of the edges), 50 mV differential peak,
* 1 kOhm per side about a copy of vcm
.param ft=50k va=0.05
EMP mp 0 vcm 0 1 $ copies vcm without loading it
BSP sp mp v = 0.5*va*sin(2*pi*ft*time)
BSN sn mp v = -0.5*va*sin(2*pi*ft*time)
RSP sp inp 1k
RSN sn inn 1k

* macro and next stage, 2 pF per side
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 rng vddm 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
.include benches/nodeset.sp
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save outp outn vcm rng d0
save xdut.n1p xdut.n1n xdut.n2p xdut.n2n
save xdut.n3p xdut.n3n xdut.n4p xdut.n4n
save xdut.n5p xdut.n5n
tran 50n $&tstop 0 50n
* record: time, tone, each integrating node's common mode less vcm, the pins
let vo = v(outp) - v(outn)
let e1 = (v(xdut.n1p) + v(xdut.n1n))/2 - v(vcm)
let e2 = (v(xdut.n2p) + v(xdut.n2n))/2 - v(vcm)
let e3 = (v(xdut.n3p) + v(xdut.n3n))/2 - v(vcm)
let e4 = (v(xdut.n4p) + v(xdut.n4n))/2 - v(vcm)
let e5 = (v(xdut.n5p) + v(xdut.n5n))/2 - v(vcm)
let prng = v(rng)
let pd0 = v(d0)
set wr_singlescale
wrdata modechange.txt vo e1 e2 e3 e4 e5 prng pd0
.endc
.end
