supply: current from vdd at code 16

* tone, 100 kHz and 50 mV differential peak
* The current is averaged over a transient because the operating point alone
* is not trusted. It is the macro's vdd pin and the iref that the host pushes
* in, not the host mirror's own branch.
BSP sp mp v = 0.025*sin(2*pi*100k*time)
BSN sn mp v = -0.025*sin(2*pi*100k*time)
.options method=gear reltol=1e-4 klu
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save vddm#branch vref#branch
tran 20n 40u 0 20n
let imacro = vddm#branch + vref#branch
meas tran idd avg imacro from=20u to=40u
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
