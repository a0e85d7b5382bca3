cmfb_cell: the cmfb alone, holding one node's common mode (code 16)
* The cmfb closes its loop around one ota's output stage per side: a PMOS
* copy of pc2 sources I_m, the fixed sink MF (nc2) and the controlled sink MK
* (cmc) take it back, at the ota's sizes; 4 pF per side stands for the node's
* capacitors. The bias cell gives vcm and vsu from its divider; the dac's lines
* are its master diodes fed by I_m.
* Everything starts from 0 V (supply and currents ramp in 10 us), so a loop
* that latches or a node left dead shows; the figure is the common-mode error
* e = |(v(np)+v(nn))/2 - v(vcm)|, averaged over the last 10 us of 60 us.
*   cm_error_mv
.param im=4.545u
VDD vdd 0 pwl(0 0 10u {vdd})
IREF vdd iref pwl(0 0 10u 10u)
XBIAS iref nb iu ncas pcas pb vcm vsu vdd 0 bias
XDIU iu iu 0 0 sg13_hv_nmos w=51.67u l=4u ng=6 as=7.423p ad=5.875p ps=43.68u pd=31.09u
.include cells/bias.sp

* dac lines: its master diodes
XDPC pc2 pc2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
IPC pc2 0 pwl(0 0 10u {im})
XPNC nc2 pc2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDNC nc2 nc2 0 0 sg13_hv_nmos w=7.5u l=4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* the node: one ota's output stage per side
XSP np pc2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XSN nn pc2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XFP np nc2 0 0 sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
XFN nn nc2 0 0 sg13_hv_nmos w=1.875u l=4u ng=1 as=0.6375p ad=0.6375p ps=4.43u pd=4.43u
XKP np cmc 0 0 sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
XKN nn cmc 0 0 sg13_hv_nmos w=13.125u l=4u ng=1 as=4.463p ad=4.463p ps=26.93u pd=26.93u
CNP np 0 4p
CNN nn 0 4p
XDUT np nn vcm cmc pc2 vsu vdd 0 cmfb

.options method=gear
.control
set num_threads=1
save np nn vcm cmc
tran 20n 60u 0 50n
let e = 1000*abs((v(np)+v(nn))/2 - v(vcm))
meas tran cm_error_mv avg e from=50u to=60u
.endc
.end
