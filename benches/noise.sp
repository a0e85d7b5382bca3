noise: differential output noise of the macro from 1 kHz to 1 MHz (.noise, code 16)
* Same source, code, reference and loads as func; the 1 kOhm source resistors
* make their own noise too (about 3 uVrms of the total). rppd and the MOS
* models make noise in .noise (checked: a lone rppd of 10 kOhm gives 12.8 uVrms
* over this band, its thermal noise). ngspice has no periodic noise analysis:
* the circuit is time-invariant, so .noise is the whole answer.
*   vn_uvrms = sqrt(onoise_total) over 1 kHz to 1 MHz (sqrnoise: V^2)
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp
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
