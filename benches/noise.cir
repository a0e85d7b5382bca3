* noise body: output noise at code 16
* The including deck sets .param rng; the band ends at the range's edge,
* 1.00 MHz at rng = 0 and 0.500 MHz at rng = 1.
.param s={1+rng}
.csparam s={s}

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
let fstop = 1e6/s
noise v(outp,outn) VSP dec 50 1e3 $&fstop
setplot noise2
let vn_uvrms = sqrt(onoise_total)*1e6
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
wrdata noise.txt sqrt(onoise_spectrum)
.endc
.end
