* func body: the macro filtering two tones at code 16
* The including deck sets .param rng. Frequencies and times scale with the
* range's edge: s = 1 at rng = 0 (1.00 MHz), 2 at rng = 1 (0.500 MHz).
.param s={1+rng}
.param fa={100k/s} fb={3meg/s} va=0.05 vb=0
.csparam s={s}
.csparam fa={fa}
.csparam fb={fb}

* tones, 50 mV differential peak
BSP sp mp v = 0.5*(va*sin(2*pi*fa*time) + vb*sin(2*pi*fb*time))
BSN sn mp v = -0.5*(va*sin(2*pi*fa*time) + vb*sin(2*pi*fb*time))
.options method=gear reltol=1e-4 klu
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save outp outn
* pass tone (100 kHz at s = 1): settle two periods, then two periods
let tstep = 10e-9*s
let tstop = 40e-6*s
let tfrom = 20e-6*s
tran $&tstep $&tstop 0 $&tstep
linearize outp outn
let vo = v(outp) - v(outn)
let win = time ge tfrom
let ca = mean(vo*cos(2*pi*fa*time)*win)
let sa = mean(vo*sin(2*pi*fa*time)*win)
let na = mean(win)
let ampa = 2*sqrt(ca^2 + sa^2)/na
let pass_gain_db = 20*log10(ampa/0.05)
echo "pass_gain_db = $&pass_gain_db"
set pg = $&pass_gain_db
destroy all

* stop tone (3 MHz at s = 1): settle 8 us, then 12 periods
alterparam va=0
alterparam vb=0.05
reset
let tstep = 2e-9*s
let tstop = 12e-6*s
let tfrom = 8e-6*s
tran $&tstep $&tstop 0 $&tstep
linearize outp outn
let vo = v(outp) - v(outn)
let win = time ge tfrom
let cb = mean(vo*cos(2*pi*fb*time)*win)
let sb = mean(vo*sin(2*pi*fb*time)*win)
let nb = mean(win)
let ampb = 2*sqrt(cb^2 + sb^2)/nb
let stop_db = 20*log10(ampb/0.05)
let stop_rejection_db = $pg - stop_db
echo "stop_rejection_db = $&stop_rejection_db"
.endc
.end
