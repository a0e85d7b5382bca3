func: the macro filtering two tones at code 16
.param fa=100k fb=3meg va=0.05 vb=0

* tones, 50 mV differential peak
BSP sp mp v = 0.5*(va*sin(2*pi*fa*time) + vb*sin(2*pi*fb*time))
BSN sn mp v = -0.5*(va*sin(2*pi*fa*time) + vb*sin(2*pi*fb*time))
.options method=gear reltol=1e-4 klu
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save outp outn
* 100 kHz: settle 20 us, then two periods
tran 10n 40u 0 10n
linearize outp outn
let vo = v(outp) - v(outn)
let win = time ge 20u
let ca = mean(vo*cos(2*pi*100e3*time)*win)
let sa = mean(vo*sin(2*pi*100e3*time)*win)
let na = mean(win)
let ampa = 2*sqrt(ca^2 + sa^2)/na
let pass_gain_db = 20*log10(ampa/0.05)
echo "pass_gain_db = $&pass_gain_db"
set pg = $&pass_gain_db
destroy all

* 3 MHz: settle 8 us, then 12 periods
alterparam va=0
alterparam vb=0.05
reset
tran 2n 12u 0 2n
linearize outp outn
let vo = v(outp) - v(outn)
let win = time ge 8u
let cb = mean(vo*cos(2*pi*3e6*time)*win)
let sb = mean(vo*sin(2*pi*3e6*time)*win)
let nb = mean(win)
let ampb = 2*sqrt(cb^2 + sb^2)/nb
let stop_db = 20*log10(ampb/0.05)
let stop_rejection_db = $pg - stop_db
echo "stop_rejection_db = $&stop_rejection_db"
.endc
.end
