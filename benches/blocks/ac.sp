ac: the macro's small-signal response
.param b4=1 b3=0 b2=0 b1=0 b0=0 rng=0

* source, 1 V differential
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.include benches/fixture.sp

.control
set num_threads=1

* operating point
op
print v(vcm) v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n3p) v(xdut.n4p) v(xdut.n5p) v(xdut.n5n) v(xdut.pc2) -i(VDD)

* response
ac dec 200 1e4 1e7
let h = v(outp) - v(outn)
wrdata ac.txt h
.endc
.end
