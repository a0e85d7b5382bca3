noise_parts: output noise by device at code 16

* source, 1 V differential
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.param b4=1 b3=0 b2=0 b1=0 b0=0 rng=0
.include benches/fixture.sp

.control
set num_threads=1
set sqrnoise
* With a summary every point, noise1 holds each device's output noise
* density. tools/datasheet_plots.py integrates them from parts.raw; the
* integrals that ngspice itself prints for PSP devices do not add up to
* onoise_total.
noise v(outp,outn) VSP dec 50 1e3 1e6 1
setplot noise1
set filetype=ascii
write parts.raw
.endc
.end
