im3: two-tone intermodulation at codes 16, 0 and 31

* tones at 300 and 330 kHz, 50 mV differential peak each
* The products (270, 360 kHz) fall on the same 30 kHz grid. The 60 us record
* ends in one whole period of it, which benches/im3_post.py reads after
* 26.7 us of settling; it also reads the period 10 us earlier and refuses a
* record whose two readings differ (doc/notes/run-costs.md).
BSP sp mp v = 0.025*(sin(2*pi*300k*time) + sin(2*pi*330k*time))
BSN sn mp v = -0.025*(sin(2*pi*300k*time) + sin(2*pi*330k*time))
.options method=gear reltol=1e-5 klu
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save outp outn
* code 16
tran 20n 60u 0 20n
let vo = v(outp) - v(outn)
wrdata im3_c16.txt vo
* code 0
alterparam b4=0
reset
tran 20n 60u 0 20n
let vo = v(outp) - v(outn)
wrdata im3_c0.txt vo
* code 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 20n 60u 0 20n
let vo = v(outp) - v(outn)
wrdata im3_c31.txt vo
.endc
.end
