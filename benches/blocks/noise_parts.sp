noise_parts: output noise by device at code 16

* source, 1 V differential
VSP sp mp dc 0 ac 0.5
VSN sn mp dc 0 ac -0.5
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
set sqrnoise
* One summary point: noise2 then holds each device's output noise power over
* the band. tools/datasheet_plots.py reads the printed onoise_total_* lines.
noise v(outp,outn) VSP dec 50 1e3 1e6 1
setplot noise1
wrdata noise.txt sqrt(onoise_spectrum)
setplot noise2
print all
.endc
.end
