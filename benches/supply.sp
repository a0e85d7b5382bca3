supply: current from vdd at code 16, from a transient (no trusted op point)
* The macro as in func, with a 100 kHz tone of 50 mV differential peak; the
* bench's iref source hangs from the same vdd, so its 10 uA is counted.
*   idd_ua = mean current out of VDD from 20 to 40 us
VDD vdd 0 {vdd}
IREF vdd iref 10u
VB4 c4 0 {vdd}
VB3 c3 0 0
VB2 c2 0 0
VB1 c1 0 0
VB0 c0 0 0
RD4 c4 d4 10k
RD3 c3 d3 10k
RD2 c2 d2 10k
RD1 c1 d1 10k
RD0 c0 d0 10k
EMP mp 0 vcm 0 1
BSP sp mp v = 0.025*sin(2*pi*100k*time)
BSN sn mp v = -0.025*sin(2*pi*100k*time)
RSP sp inp 1k
RSN sn inn 1k
XDUT inp inn outp outn vcm iref d4 d3 d2 d1 d0 vdd 0 lectrimladder
XLP outp 0 cap_cmim w=36.46u l=36.46u
XLN outn 0 cap_cmim w=36.46u l=36.46u
.include top/lectrimladder.sp
.include benches/nodeset.sp
.options method=gear reltol=1e-4
.control
set num_threads=1
save vdd#branch
tran 20n 40u 0 20n
meas tran idd avg vdd#branch from=20u to=40u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
