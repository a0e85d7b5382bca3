supply: current from vdd at code 16

* tone, 100 kHz and 50 mV differential peak
* The current is averaged over a transient because the operating point alone
* is not trusted. The bench's iref hangs from the same vdd, so its 10 uA counts.
BSP sp mp v = 0.025*sin(2*pi*100k*time)
BSN sn mp v = -0.025*sin(2*pi*100k*time)
.options method=gear reltol=1e-4
.param b4=1 b3=0 b2=0 b1=0 b0=0
.include benches/fixture.sp

.control
set num_threads=1
save vdd#branch
tran 20n 40u 0 20n
meas tran idd avg vdd#branch from=20u to=40u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
