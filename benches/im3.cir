* im3 body: two-tone intermodulation at code 16, then codes 0 and 31
* The including deck sets .param rng and ends: ends = 1 runs codes 0 and 31
* after code 16. Frequencies and times scale with the range's edge: s = 1 at
* rng = 0 (1.00 MHz), 2 at rng = 1 (0.500 MHz).

* tones at 0.30 and 0.33 of the edge, 50 mV differential peak each
* The products (0.27, 0.36 of the edge) fall on the same grid of 0.03 of the
* edge. The record of 60 us at s = 1 ends in one whole period of it, which
* benches/im3_post.py reads after 26.7 us of settling; it also reads the
* period 10 us earlier and refuses a record whose two readings differ
* (doc/notes/run-costs.md).
.param s={1+rng}
.param f1={300k/s} f2={330k/s}
.csparam s={s}
.csparam ends={ends}
BSP sp mp v = 0.025*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
BSN sn mp v = -0.025*(sin(2*pi*f1*time) + sin(2*pi*f2*time))
.options method=gear reltol=1e-5 klu
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save outp outn
let tstep = 20e-9*s
let tstop = 60e-6*s
* code 16
tran $&tstep $&tstop 0 $&tstep
let vo = v(outp) - v(outn)
wrdata im3_c16.txt vo
if ends = 1
* code 0
alterparam b4=0
reset
tran $&tstep $&tstop 0 $&tstep
let vo = v(outp) - v(outn)
wrdata im3_c0.txt vo
* code 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran $&tstep $&tstop 0 $&tstep
let vo = v(outp) - v(outn)
wrdata im3_c31.txt vo
end
.endc
.end
