iq: the I/Q pair's responses at code 13, range 0

* supply and the host's reference, each through an ammeter
VDD vdd 0 {vdd}
VDDM vdd vddm 0
XREF irefh vdd 0 hostref
VREF irefh iref 0
.include benches/hostref.sp

* code 13 (the trim's code at tt) and rng = 0, through 10 kOhm
VB4 c4 0 0
VB3 c3 0 {vdd}
VB2 c2 0 {vdd}
VB1 c1 0 0
VB0 c0 0 {vdd}
VRNG cr 0 0
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k
RRNG cr rng 10k

* sources, 1 V differential on I or on Q, 1 kOhm per side about vcm
EMP mp 0 vcm 0 1
VIP sip mp dc 0 ac 0.5
VIN sin mp dc 0 ac -0.5
VQP sqp mp dc 0 ac 0
VQN sqn mp dc 0 ac 0
RIP sip iinp 1k
RIN sin iinn 1k
RQP sqp qinp 1k
RQN sqn qinn 1k

* pair and next stages, 2 pF per side
XDUT iinp iinn qinp qinn ioutp ioutn qoutp qoutn vcm iref d4 d3 d2 d1 d0 rng vddm 0 lectrimladder_iq
XLIP ioutp 0 cap_cmim w=36.46u l=36.46u
XLIN ioutn 0 cap_cmim w=36.46u l=36.46u
XLQP qoutp 0 cap_cmim w=36.46u l=36.46u
XLQN qoutn 0 cap_cmim w=36.46u l=36.46u
.include top/iq.sp

* operating-point guess, as in benches/nodeset.sp, for both ladders
.nodeset v(vcm)={5*vdd/12}
+ v(xdut.in1p)={5*vdd/12} v(xdut.in1n)={5*vdd/12}
+ v(xdut.in2p)={5*vdd/12} v(xdut.in2n)={5*vdd/12}
+ v(xdut.in3p)={5*vdd/12} v(xdut.in3n)={5*vdd/12}
+ v(xdut.in4p)={5*vdd/12} v(xdut.in4n)={5*vdd/12}
+ v(xdut.in5p)={5*vdd/12} v(xdut.in5n)={5*vdd/12}
+ v(xdut.qn1p)={5*vdd/12} v(xdut.qn1n)={5*vdd/12}
+ v(xdut.qn2p)={5*vdd/12} v(xdut.qn2n)={5*vdd/12}
+ v(xdut.qn3p)={5*vdd/12} v(xdut.qn3n)={5*vdd/12}
+ v(xdut.qn4p)={5*vdd/12} v(xdut.qn4n)={5*vdd/12}
+ v(xdut.qn5p)={5*vdd/12} v(xdut.qn5n)={5*vdd/12}
.option keepopinfo
.options klu

.control
set num_threads=1
* input on I: I's response and Q's crosstalk
ac dec 200 1e4 6e6
let hi = v(ioutp) - v(ioutn)
let hx = v(qoutp) - v(qoutn)
wrdata iq_i.txt hi
wrdata iq_x.txt hx
* the pair's supply current, from the operating point of the analysis
setplot previous
let iq_idd_ua = 1e6*(vddm#branch + vref#branch)
echo "iq_idd_ua = $&iq_idd_ua"
* input on Q
alter VIP ac=0
alter VIN ac=0
alter VQP ac=0.5
alter VQN ac=-0.5
ac dec 200 1e4 6e6
let hq = v(qoutp) - v(qoutn)
wrdata iq_q.txt hq
.endc
.end
