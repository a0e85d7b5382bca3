im3: two-tone intermodulation of the macro at code 16 (transient, coherent)
* Tones at 300 and 330 kHz, 50 mV differential peak each, from a source whose
* common mode is the macro's vcm, through 1 kOhm per side; 2 pF per output.
* Both tones and their third-order products (270, 360 kHz) lie on a 30 kHz
* grid; the record runs 100 us: settling, then two whole periods of the grid
* (33.3 to 100 us). benches/im3_post.py takes the FFT of v(outp)-v(outn) over
* those two periods and prints im3_dbc (the larger product against the smaller
* tone). Devices are silent in a transient: this is the circuit's own IM3.
BSP sp mp v = 0.025*(sin(2*pi*300k*time) + sin(2*pi*330k*time))
BSN sn mp v = -0.025*(sin(2*pi*300k*time) + sin(2*pi*330k*time))
.options method=gear reltol=1e-5
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp
.control
set num_threads=1
save outp outn
tran 10n 100u 0 10n
let vo = v(outp) - v(outn)
wrdata im3.txt vo
.endc
.end
