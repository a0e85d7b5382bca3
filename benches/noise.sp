noise: output noise at code 16

* source, 1 V differential
* The 1 kOhm source resistors add about 3 uVrms of the total. rppd and the MOS
* models are noisy in .noise (a lone 10 kOhm rppd gives 12.8 uVrms over this band).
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
