noise: differential output noise of the macro from 1 kHz to 1 MHz (.noise, code 16)
* Same source, code, reference and loads as func; the 1 kOhm source resistors
* make their own noise too (about 3 uVrms of the total). rppd and the MOS
* models make noise in .noise (checked: a lone rppd of 10 kOhm gives 12.8 uVrms
* over this band, its thermal noise). ngspice has no periodic noise analysis:
* the circuit is time-invariant, so .noise is the whole answer.
*   vn_uvrms = sqrt(onoise_total) over 1 kHz to 1 MHz (sqrnoise: V^2)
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
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 vdd 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
.include benches/nodeset.sp
.control
set num_threads=1
set sqrnoise
noise v(outp,outn) VSP dec 50 1e3 1e6
setplot noise2
let vn_uvrms = sqrt(onoise_total)*1e6
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
wrdata noise.txt sqrt(onoise_spectrum)
.endc
.end
