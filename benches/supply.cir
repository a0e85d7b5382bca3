* supply body: current from vdd at code 16
* The including deck sets .param rng; the tone and the record scale with the
* range's edge: s = 1 at rng = 0 (1.00 MHz), 2 at rng = 1 (0.500 MHz).
.param s={1+rng}
.param fa={100k/s}
.csparam s={s}

* tone, 0.1 of the edge and 50 mV differential peak
* The current is averaged over a transient because the operating point alone
* is not trusted. It is the macro's vdd pin and the iref that the host pushes
* in, not the host mirror's own branch.
BSP sp mp v = 0.025*sin(2*pi*fa*time)
BSN sn mp v = -0.025*sin(2*pi*fa*time)
.options method=gear reltol=1e-4 klu
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save vddm#branch vref#branch
let tstep = 20e-9*s
let tstop = 40e-6*s
let tfrom = 20e-6*s
tran $&tstep $&tstop 0 $&tstep
let imacro = vddm#branch + vref#branch
meas tran idd avg imacro from=$&tfrom to=$&tstop
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
