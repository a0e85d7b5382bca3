cmfb cell bench: one node's common mode at code 16
.param im=4.545u

* supply and bias, ramped from 0 V
* Supply and currents ramp in 10 us, so a loop that latches or a node left
* dead shows in the figure.
VDD vdd 0 pwl(0 0 10u {vdd})
XREF iref vdd 0 hostref
.include benches/hostref.sp
XBIAS iref nb iu ncas pcas pb vcm vsu 0 vdd 0 bias
XDIU iu iu 0 0 sg13_hv_nmos w=52u l=4u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u
.include cells/bias.sp

* dac lines from its master diodes
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
IPC pc2 0 pwl(0 0 10u {im})
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* node, one ota output stage per side
XSP np pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XSN nn pc2 vdd vdd sg13_hv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XFP np nc2 0 0 sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
XFN nn nc2 0 0 sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
XKP np cmc 0 0 sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
XKN nn cmc 0 0 sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
CNP np 0 4p $ the node's capacitors
CNN nn 0 4p $ the node's capacitors
XDUT np nn vcm cmc pc2 vsu vdd 0 cmfb

.options method=gear
.control
set num_threads=1
save np nn vcm cmc
tran 20n 60u 0 50n
* common-mode error over the last 10 us
let e = 1000*abs((v(np)+v(nn))/2 - v(vcm))
meas tran cm_error_mv avg e from=50u to=60u
.endc
.end
