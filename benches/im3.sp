im3: two-tone intermodulation of the macro at code 16 (transient, coherent)
* Tones at 300 and 330 kHz, 50 mV differential peak each, from a source whose
* common mode is the macro's vcm, through 1 kOhm per side; 2 pF per output.
* Both tones and their third-order products (270, 360 kHz) lie on a 30 kHz
* grid; the record runs 100 us: settling, then two whole periods of the grid
* (33.3 to 100 us). benches/im3_post.py takes the FFT of v(outp)-v(outn) over
* those two periods and prints im3_dbc (the larger product against the smaller
* tone). Devices are silent in a transient: this is the circuit's own IM3.
VDD vdd 0 {vdd}
IREF vdd iref 10u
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
EMP mp 0 vcm 0 1
BSP sp mp v = 0.025*(sin(2*pi*300k*time) + sin(2*pi*330k*time))
BSN sn mp v = -0.025*(sin(2*pi*300k*time) + sin(2*pi*330k*time))
RSP sp inp 1k
RSN sn inn 1k
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 vdd 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
.include benches/nodeset.sp
.options method=gear reltol=1e-5
.control
set num_threads=1
save outp outn
tran 10n 100u 0 10n
let vo = v(outp) - v(outn)
wrdata im3.txt vo
.endc
.end
